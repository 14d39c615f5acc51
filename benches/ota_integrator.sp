* OTA AZI integrator bench, nominal devices: every temperature x supply of one library section.
* The stage (benches/ota_stage.sp) is clocked by the run's schedule; in each az window the inputs
* sit at VCM +/- A/2 (A per period from the bench's sequence), in each int window at VCM, so the
* differential output steps 0.4 V in one integrate phase: down in period A, up in period B.
* The short run: 8 periods, every window 78 ns. A reference run (one per step, its own deck):
* the same periods up to the step's period, whose int window alone is ten times longer, and
* nothing after it. .ic of x, y and the outputs at VCM. The `meas` lines and the printed values
* are the run's (cuquad.benches.ota._measures):
*   short run: vda, vdb   V(OUTP)-V(OUTN) at the end of the int windows of periods A and B
*              cma, cmb   (V(OUTP)+V(OUTN))/2 - V(VCM) at the same times
*              vxa, vxb   V(INP)-V(INN) at the same times
*              iper       average current drawn from VDD over period A (its az gap to its int gap)
*              iaz, iint  the same over period A's az window and over its int window
*   reference run: vdr, vxr  V(OUTP)-V(OUTN) and V(INP)-V(INN) at the end of its long int window
*   every run: vos  V(INP)-V(INN) at the end of period 0's az window (the same in every run)
*              steps, tend  time points of the transient and the time it reached
* Filled in by cuquad.benches.ota (the fields in double braces).
{{LIBRARY}}
.include {{NETLIST}}

{{STAGE}}
.ic v(xp)={{VCM}} v(xn)={{VCM}} v(yp)={{VCM}} v(yn)={{VCM}} v(outp)={{VCM}} v(outn)={{VCM}}

.control
foreach tc {{TEMPS}}
  option temp=$tc
  foreach vdd {{VDDS}}
    alter @vset[dc] = $vdd
    tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
    let vd = v(outp) - v(outn)
    let vc = (v(outp) + v(outn)) / 2 - v(vcm)
    let vx = v(xp) - v(xn)
    {{MEASURE}}
    let steps = length(time)
    let tend = time[steps - 1]
    echo "CUQ {{TAG}} temp=$tc vdd=$vdd {{PRINT}}"
    destroy all
  end
end
echo "CUQ end"
quit
.endc
.end
