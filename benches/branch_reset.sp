* branch reset bench: settle residual and differential pedestal of the VCM reset switches.
* Plates start 0.2 V either side of VCM (.ic, switches off at t=0); PHI rises at TD over
* TEDGE, stays flat TFLAT, falls over TEDGE. Printed for each temperature x supply:
*   vp0, vn0  V(SWP)-V(VCM), V(SWN)-V(VCM) at T0 (before the rise: the initial condition)
*   vp, vn    the same at TFALL (start of the fall: the settle residual)
*   vd1, vd2  V(SWP)-V(SWN) at TFALL and at TPED (pedestal = vd2 - vd1)
* Filled in by cuquad.benches.decks (the fields in double braces).
{{LIBRARY}}
.include {{NETLIST}}

{{DUT}}
VVCM vcm 0 {{VCM}}
VFRP frp 0 {{VCM}}
VFRN frn 0 {{VCM}}
VVSS vss 0 0
VPHI phi 0 PULSE(0 {{VDD0}} {{TD}} {{TEDGE}} {{TEDGE}} {{TFLAT}} 1)
.ic v(swp)={{VSWP0}} v(swn)={{VSWN0}}

.control
foreach tc {{TEMPS}}
  option temp=$tc
  foreach vdd {{VDDS}}
    alter @vphi[pulse] = [ 0 $vdd {{TD}} {{TEDGE}} {{TEDGE}} {{TFLAT}} 1 ]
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
    echo "CUQ reset temp=$tc vdd=$vdd vp0=$&vp0 vn0=$&vn0 vp=$&vp1 vn=$&vn1 vd1=$&vd1 vd2=$&vd2"
    {{WRDATA}}
    destroy all
  end
end
echo "CUQ end"
quit
.endc
.end
