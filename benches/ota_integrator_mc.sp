* OTA AZI integrator bench with mismatch: the deck of benches/ota_integrator.sp at one
* temperature and supply, per fixed-seed sample (`setseed` then `mc_source` draws it) in the
* library's mismatch section. The short run and the reference runs are separate decks with the
* same circuit, so the same seed draws the same sample in each. Printed per seed: the run's
* values of benches/ota_integrator.sp.
* Filled in by cuquad.benches.ota (the fields in double braces).
{{LIBRARY}}
.include {{NETLIST}}

{{STAGE}}
.ic v(xp)={{VCM}} v(xn)={{VCM}} v(yp)={{VCM}} v(yn)={{VCM}} v(outp)={{VCM}} v(outn)={{VCM}}
.option temp={{TEMP}}

.control
foreach seed {{SEEDS}}
  setseed $seed
  mc_source
  tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn)) / 2 - v(vcm)
  let vx = v(xp) - v(xn)
  {{MEASURE}}
  let steps = length(time)
  let tend = time[steps - 1]
  echo "CUQ {{TAG}} seed=$seed {{PRINT}}"
  destroy all
end
echo "CUQ end"
quit
.endc
.end
