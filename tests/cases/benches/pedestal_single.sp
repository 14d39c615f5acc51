* Cross-check deck of branch.pedestal (tests/test_crosscheck_pedestal.py), written apart from
* the project's bench templates: ONE reset switch and an ideal capacitor, no branch netlist.
* The switch's source sits at VCM, its drain is the plate, its body at 0; the plate's
* capacitor (the side's nominal capacitance) returns to a second VCM source. The plate starts
* at VCM. PHI rises at TD over TEDGE, stays high TFLAT, falls over TEDGE.
* Printed: va = V(plate)-VCM at the start of the fall (TA), vb = the same 20 ns after its end
* (TB), step = vb - va (the single-ended pedestal; negative when the plate is pulled down).
* Fields in double braces are filled in by the test.
{{LIBRARY}}

XSW plate phi src body {{MODEL}} W={{W}} L={{L}} nf=1
CPL plate ret {{C}}
VRET ret 0 {{VCM}}
VSRC src 0 {{VCM}}
VBODY body 0 0
VPHI phi 0 PULSE(0 {{VDD}} {{TD}} {{TEDGE}} {{TEDGE}} {{TFLAT}} 1)
.ic v(plate)={{VCM}}
.option temp={{TEMP}}

.control
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
let vpl = v(plate) - v(ret)
meas tran va find vpl at={{TA}}
meas tran vb find vpl at={{TB}}
let step = vb - va
echo "XPED single va=$&va vb=$&vb step=$&step"
echo "XPED end"
quit
.endc
.end
