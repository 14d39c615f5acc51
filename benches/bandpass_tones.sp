* Band-pass biquad, frequency-response (and THD) run: one condition (library section,
* temperature, supply) or, with mismatch, one Monte Carlo sample per seed of the list.
* The input is the signal of the bench (several tones, or the one THD tone). After the
* transient, printed per condition (per seed with mismatch):
*   one record per clock period k of the record (k = 0 .. N-1, period SETTLE + k):
*     vd   V(OUTP) - V(OUTN) at the end of that period's az window (stage 2's integrate window)
*     v1   stage 1's output (V(o1p) - V(o1n) inside the block) at the end of its int window
*   once: iper   average current from VDD over the last period of the record
*         i1az, i1int  OTA 1's supply current averaged over its az / int windows of that period
*         i2az, i2int  OTA 2's over its own az window (the clock's int window) and its own int
*                      window (the clock's az window)
*         steps, tend  time points of the transient and the time it reached
* Filled in by cuquad.benches.bandpass (the fields in double braces).
{{LIBRARY}}
.include {{NETLIST}}

{{BENCH}}
.option temp={{TEMP}}

.control
set num_threads=1
foreach seed {{SEEDS}}
  {{MC}}
  tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
  let vd = v(outp) - v(outn)
  let v1 = v(xdut.o1p) - v(xdut.o1n)
  let k = 0
  while k < {{N}}
    let ta = {{T_OUT}} + k * {{PERIOD_S}}
    let tb = {{T_ONE}} + k * {{PERIOD_S}}
    meas tran vdk find vd at=$&ta
    meas tran v1k find v1 at=$&tb
    echo "CUQ {{TAG}} seed=$seed k=$&k vd=$&vdk v1=$&v1k"
    let k = k + 1
  end
  meas tran iper avg i(vvdd) from={{PER_FROM}} to={{PER_TO}}
  meas tran i1az avg i(v.xdut.vmo1) from={{AZ_FROM}} to={{AZ_TO}}
  meas tran i1int avg i(v.xdut.vmo1) from={{INT_FROM}} to={{INT_TO}}
  meas tran i2az avg i(v.xdut.vmo2) from={{INT_FROM}} to={{INT_TO}}
  meas tran i2int avg i(v.xdut.vmo2) from={{AZ_FROM}} to={{AZ_TO}}
  let steps = length(time)
  let tend = time[steps - 1]
  echo "CUQ {{TAG}}_sum seed=$seed iper=$&iper i1az=$&i1az i1int=$&i1int i2az=$&i2az i2int=$&i2int steps=$&steps tend=$&tend"
  destroy all
end
echo "CUQ end"
quit
.endc
.end
