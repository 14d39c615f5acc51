* OTA small signal in the int phase, loaded as in the AZI integrator bench's int phase, the
* loop broken at the OTA's inputs (cuquad.benches.ota_ac).
* The OTA is the measurement copy below (the gates of the CM detector's reset switches on the
* port CMRST, held at VDD: cmd = cmr = VCM, the start of the int phase). Clocks static:
* AZ = 0, INT = VDD, INTB = 0. Per side (P shown; N mirrors it):
*   C1P  xp -> vcm (the input source is at VCM in the int phase: AC ground)
*   XSYP the x-y switch, on (gate at INT); CIP  yp -> outn (Ci1 to the opposite output)
*   XSAP the az switch, off (gate at AZ = 0), xp -> outn
*   CLP  outp -> vcm
*   VZP  xgp (the OTA's input) -> xp (the network's x node): the break, 0 V in DC
*   IZP  into xgp: the current injection
*   LXP, LOP: DC holds of x and the output at VCM, open in AC (the operating point is the
*        operating-point bench's int phase)
* Run V (voltage injection, VZP +0.5 and VZN -0.5 in the gates' sense) prints per frequency
*   tv = -vf/vg, a = vod/vg, y = ig/vg   (vg = V(xgp)-V(xgn), vf = V(xp)-V(xn),
*   vod = V(outp)-V(outn), ig the differential current into the gates: per side admittance)
* Run I (current injection, +1 into xgp, -1 into xgn) prints
*   ti = if/ig  (if the differential current into the x side, ig into the gate side)
* Also printed per condition: the operating point (idd and the DC node voltages).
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
* the break and the injections (N side written the other way round: the opposite sense)
VZP xgp xp DC 0 AC 0
VZN xn xgn DC 0 AC 0
IZP 0 xgp DC 0 AC 0
IZN xgn 0 DC 0 AC 0
* the integrator's int phase
C1P xp vcm {{C1}}
C1N xn vcm {{C1}}
XSYP xp int yp vss {{SWITCH}}
XSYN xn int yn vss {{SWITCH}}
CIP yp outn {{CI1}}
CIN yn outp {{CI1}}
XSAP xp az outn vss {{SWITCH}}
XSAN xn az outp vss {{SWITCH}}
CLP outp vcm {{CLOAD}}
CLN outn vcm {{CLOAD}}
* DC holds, open in AC
LXP xp vcm {{LDC}}
LXN xn vcm {{LDC}}
LOP outp vcm {{LDC}}
LON outn vcm {{LDC}}

.control
foreach tc {{TEMPS}}
  option temp=$tc
  foreach vdd {{VDDS}}
    alter @vvdd[dc] = $vdd
    alter @vcmrst[dc] = $vdd
    alter @vint[dc] = $vdd
    op
    let idd = -i(vvdd)
    let vop = v(outp) - v(vcm)
    let von = v(outn) - v(vcm)
    let vxp = v(xgp) - v(vcm)
    let vxn = v(xgn) - v(vcm)
    echo "CUQ acop temp=$tc vdd=$vdd idd=$&idd vop=$&vop von=$&von vxp=$&vxp vxn=$&vxn"
    destroy all
    alter @vzp[acmag] = 0.5
    alter @vzn[acmag] = 0.5
    alter @izp[acmag] = 0
    alter @izn[acmag] = 0
    ac dec {{PER_DECADE}} {{FSTART}} {{FSTOP}}
    let vg = v(xgp) - v(xgn)
    let tv = -(v(xp) - v(xn)) / vg
    let a = (v(outp) - v(outn)) / vg
    let y = -(i(vzp) + i(vzn)) / vg
    let n = length(frequency)
    let k = 0
    while k < n
      let fk = real(frequency[k])
      let tvr = real(tv[k])
      let tvi = imag(tv[k])
      let ar = real(a[k])
      let ai = imag(a[k])
      let yr = real(y[k])
      let yi = imag(y[k])
      echo "CUQ acv temp=$tc vdd=$vdd k=$&k f=$&fk tvr=$&tvr tvi=$&tvi ar=$&ar ai=$&ai yr=$&yr yi=$&yi"
      let k = k + 1
    end
    destroy all
    alter @vzp[acmag] = 0
    alter @vzn[acmag] = 0
    alter @izp[acmag] = 1
    alter @izn[acmag] = 1
    ac dec {{PER_DECADE}} {{FSTART}} {{FSTOP}}
    let ifd = i(vzp) + i(vzn)
    let ti = ifd / (2 - ifd)
    let n = length(frequency)
    let k = 0
    while k < n
      let fk = real(frequency[k])
      let tir = real(ti[k])
      let tii = imag(ti[k])
      echo "CUQ aci temp=$tc vdd=$vdd k=$&k f=$&fk tir=$&tir tii=$&tii"
      let k = k + 1
    end
    destroy all
  end
end
echo "CUQ end"
quit
.endc
.end
