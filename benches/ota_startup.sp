* OTA start-up bench: the stage of benches/ota_stage.sp with zero input (both inputs at VCM)
* clocked for N periods from t = 0, at every temperature of one library section and one supply.
* Every node starts at 0 V (tran with uic) but those an .ic line below sets. Two starts:
*   ramp            VDD ramps from 0 to the supply over the ramp time; the clock high levels,
*                   VCM and the bias current follow it in proportion (no .ic)
*   outputs_at_vdd  the supply on from t = 0, OUTP and OUTN starting at VDD (.ic of the
*                   outputs, and of the nodes the sources drive at their values at t = 0)
* Printed per temperature: cm0 .. cm<N-1>, (V(OUTP)+V(OUTN))/2 - V(VCM) at the end of the int
* window of each period; vo0, (V(OUTP)+V(OUTN))/2 at t = 0 (the first time point: the start
* the run was given); steps, tend (time points of the transient, the time it reached).
* Filled in by cuquad.benches.ota (the fields in double braces).
{{LIBRARY}}
.include {{NETLIST}}

{{STAGE}}
{{IC}}

.control
foreach tc {{TEMPS}}
  option temp=$tc
  tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}} uic
  let vc = (v(outp) + v(outn)) / 2 - v(vcm)
  let vo = (v(outp) + v(outn)) / 2
  let vo0 = vo[0]
{{MEASURE}}
  let steps = length(time)
  let tend = time[steps - 1]
  echo "CUQ startup start={{START}} temp=$tc vdd={{VDD}} {{PRINT}} vo0=$&vo0 steps=$&steps tend=$&tend"
  destroy all
end
echo "CUQ end"
quit
.endc
.end
