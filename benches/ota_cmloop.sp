* OTA common-mode loop transconductance in the int phase (cuquad.benches.ota_ac).
* The OTA is the measurement copy below: the CM detector's reference node cmr held at VCM (its
* reset switch's gate on the port CMRST, at VDD), the capacitive divider on the sense node cmd
* removed and cmd a port, driven by the VCVS ECMD to VCM + alpha (Vocm - VCM), Vocm the held
* outputs' common mode (node ocm). alpha = COUT / (COUT + CVCM + Cgg), COUT the capacitors from
* the outputs to cmd, CVCM from cmd to VCM (the kit's MIM formula, from the netlist), Cgg the
* gate capacitance of the comparator device on cmd read at dv = 0 (where cmd = VCM whatever
* alpha is). Clocks static in the int phase: AZ = 0, INT = VDD, INTB = 0. The outputs are held
* at ocm -+ sw (OUTP below, OUTN above), ocm = VCM + dv, dv = 0, -STEP, +STEP; sw = 0 (the
* state the az phase hands over) and each swing of SWINGS (the end of an integrate phase that
* stepped the differential output by -2 sw). The inputs are set by a servo (the H sources,
* transresistance K) to VCM -+ vx/2 where the two held outputs' currents are equal: the static
* balance of the integrator, whose capacitors carry no DC current.
* Printed for each temperature x supply x swing:
*   CUQ cm  sw, dv (0 for 0, m for -STEP, p for +STEP), idd, ioutp, ioutn (the current each held
*           output's source takes out of the OTA), vx = V(INP) - V(INN), cgg, alpha (at dv = 0
*           the one set; at m and p the one the VCVS gave: (V(cmd) - VCM) / dv)
* Filled in by cuquad.benches.ota_ac (the fields in double braces).
{{LIBRARY}}
.include {{NETLIST}}

{{COPY}}

{{DUT}}
VVDD vdd 0 {{VDD0}}
VVSS vss 0 0
VVCM vcm 0 {{VCM}}
IBIAS ib vss {{IBIAS}}
VAZ az 0 0
VINT int 0 {{VDD0}}
VINTB intb 0 0
VCMRST cmrst 0 {{VDD0}}
VOCM ocm vcm 0
VOUTP outp hop 0
VSWP hop ocm 0
VOUTN outn hon 0
VSWN hon ocm 0
HXP1 xgp hxp VOUTP {{KNEG}}
HXP2 hxp vcm VOUTN {{KPOS}}
HXN1 xgn hxn VOUTP {{KPOS}}
HXN2 hxn vcm VOUTN {{KNEG}}
ECMD cmd vcm ocm vcm 1

.control
foreach tc {{TEMPS}}
  option temp=$tc
  foreach vdd {{VDDS}}
    alter @vvdd[dc] = $vdd
    alter @vcmrst[dc] = $vdd
    alter @vint[dc] = $vdd
    foreach sw {{SWINGS}}
      alter @vswp[dc] = -$sw
      alter @vswn[dc] = $sw
      alter @ecmd[gain] = 1
      alter @vocm[dc] = 0
      op
      let cgg = {{CGG}}
      let alpha = {{COUT}} / ({{COUT}} + {{CVCM}} + cgg)
      let idd = -i(vvdd)
      let iop = i(voutp)
      let ion = i(voutn)
      let vx = v(xgp) - v(xgn)
      echo "CUQ cm sw=$sw dv=0 temp=$tc vdd=$vdd idd=$&idd ioutp=$&iop ioutn=$&ion vx=$&vx cgg=$&cgg alpha=$&alpha"
      alter @ecmd[gain] = alpha
      destroy all
      alter @vocm[dc] = -{{STEP}}
      op
      let idd = -i(vvdd)
      let iop = i(voutp)
      let ion = i(voutn)
      let vx = v(xgp) - v(xgn)
      let cgg = {{CGG}}
      let alpha = (v(cmd) - v(vcm)) / (-{{STEP}})
      echo "CUQ cm sw=$sw dv=m temp=$tc vdd=$vdd idd=$&idd ioutp=$&iop ioutn=$&ion vx=$&vx cgg=$&cgg alpha=$&alpha"
      destroy all
      alter @vocm[dc] = {{STEP}}
      op
      let idd = -i(vvdd)
      let iop = i(voutp)
      let ion = i(voutn)
      let vx = v(xgp) - v(xgn)
      let cgg = {{CGG}}
      let alpha = (v(cmd) - v(vcm)) / {{STEP}}
      echo "CUQ cm sw=$sw dv=p temp=$tc vdd=$vdd idd=$&idd ioutp=$&iop ioutn=$&ion vx=$&vx cgg=$&cgg alpha=$&alpha"
      destroy all
    end
  end
end
echo "CUQ end"
quit
.endc
.end
