* branch reset bench with mismatch: differential pedestal per fixed-seed sample.
* Same circuit and timing as branch_reset.sp at one temperature and supply; the library
* section is a mismatch one (*_mm). Per seed: `setseed` then `mc_source` draws the sample.
* Printed per seed: vp0, vn0 (initial condition), vp, vn (residual at TFALL),
* vd1, vd2 (V(SWP)-V(SWN) at TFALL and TPED).
* Filled in by cuquad.benches.decks (the fields in double braces).
{{LIBRARY}}
.include {{NETLIST}}

{{DUT}}
VVCM vcm 0 {{VCM}}
VFRP frp 0 {{VCM}}
VFRN frn 0 {{VCM}}
VVSS vss 0 0
VPHI phi 0 PULSE(0 {{VDD}} {{TD}} {{TEDGE}} {{TEDGE}} {{TFLAT}} 1)
.ic v(swp)={{VSWP0}} v(swn)={{VSWN0}}
.option temp={{TEMP}}

.control
foreach seed {{SEEDS}}
  setseed $seed
  mc_source
  tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
  let vp = v(swp) - v(vcm)
  let vn = v(swn) - v(vcm)
  let vd = v(swp) - v(swn)
  meas tran vp0 find vp at={{T0}}
  meas tran vn0 find vn at={{T0}}
  meas tran vp1 find vp at={{TFALL}}
  meas tran vn1 find vn at={{TFALL}}
  meas tran vd1 find vd at={{TFALL}}
  meas tran vd2 find vd at={{TPED}}
  echo "CUQ reset_mc seed=$seed vp0=$&vp0 vn0=$&vn0 vp=$&vp1 vn=$&vn1 vd1=$&vd1 vd2=$&vd2"
  destroy all
end
echo "CUQ end"
quit
.endc
.end
