* OTA operating point per phase, clocks static (cuquad.benches.ota_ac).
* The OTA is the measurement copy below (the gates of the CM detector's reset switches on the
* port CMRST, held at VDD: cmd = cmr = VCM, the state the az phase leaves for the int phase;
* in the az phase AZ is VDD too, so there the copy is the cell). Bias: IBIAS draws the bias
* current out of the pin to VSS. Inputs at VCM; each output held at VCM by a 0 V source from
* the node ocm (= VCM). For each temperature x supply and each phase:
*   az   AZ = VDD, INT = 0, INTB = VDD
*   int  AZ = 0, INT = VDD, INTB = 0
* Printed:
*   CUQ op   idd (current drawn from VDD, the bias sink's included), ioutp and ioutn (the
*            current each held output's source takes out of the OTA: > 0 when the OTA pushes
*            current into the output node), cgg (gate capacitance of the CM detector's
*            comparator device on cmd, for the CM loop's divider)
*   CUQ dev  id of every transistor (ngspice's BSIM4 @device[id])
*   CUQ azfree  the az phase with the outputs NOT held: a second copy (XFREE, own supply and bias
*            sink, AZ = INTB = CMRST = VDD, INT = 0) whose outputs only the reset switches tie to
*            VCM and whose inputs are tied to the opposite outputs, as the integrator's az
*            switches tie them (no DC current flows in those switches): vocm = output CM - VCM
*            (the level the az phase leaves the outputs at), vod = V(OUTP) - V(OUTN), idd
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
VINT int 0 0
VINTB intb 0 0
VCMRST cmrst 0 {{VDD0}}
VINP xgp vcm 0
VINN xgn vcm 0
VOCM ocm vcm 0
VOUTP outp ocm 0
VOUTN outn ocm 0
* the az phase with free outputs
{{FREE}}
VVDDF vddf 0 {{VDD0}}
IBIASF ibf vss {{IBIAS}}

.control
foreach tc {{TEMPS}}
  option temp=$tc
  foreach vdd {{VDDS}}
    alter @vvdd[dc] = $vdd
    alter @vcmrst[dc] = $vdd
    alter @vvddf[dc] = $vdd
    set ph = az
    alter @vaz[dc] = $vdd
    alter @vint[dc] = 0
    alter @vintb[dc] = $vdd
    op
    let idd = -i(vvdd)
    let iop = i(voutp)
    let ion = i(voutn)
    let cgg = {{CGG}}
    echo "CUQ op phase=$ph temp=$tc vdd=$vdd idd=$&idd ioutp=$&iop ioutn=$&ion cgg=$&cgg"
{{DEVICES}}
    let vocm = (v(foutp) + v(foutn)) / 2 - v(vcm)
    let vod = v(foutp) - v(foutn)
    let iddf = -i(vvddf)
    echo "CUQ azfree temp=$tc vdd=$vdd vocm=$&vocm vod=$&vod idd=$&iddf"
    destroy all
    set ph = int
    alter @vaz[dc] = 0
    alter @vint[dc] = $vdd
    alter @vintb[dc] = 0
    op
    let idd = -i(vvdd)
    let iop = i(voutp)
    let ion = i(voutn)
    let cgg = {{CGG}}
    echo "CUQ op phase=$ph temp=$tc vdd=$vdd idd=$&idd ioutp=$&iop ioutn=$&ion cgg=$&cgg"
{{DEVICES}}
    destroy all
  end
end
echo "CUQ end"
quit
.endc
.end
