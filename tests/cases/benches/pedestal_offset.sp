* Cross-check deck of branch.pedestal_mc (tests/test_crosscheck_pedestal.py), written apart
* from the project's bench templates: two reset switches (nominal devices, no mismatch
* section) on ideal capacitors of the side's nominal capacitance, plates starting at VCM.
* The P switch's gate is driven through a DC source VOFF of value delta above PHI: a gate
* offset of +delta is a threshold shift of -delta as far as VGS - Vth goes. For each delta the
* differential pedestal dp = change of V(P)-V(N) from the start of the PHI fall (TA) to 20 ns
* after its end (TB) is printed; its slope against delta is the sensitivity to a threshold
* difference between the two switches.
* Fields in double braces are filled in by the test.
{{LIBRARY}}

XSP platep gatep src body {{MODEL}} W={{W}} L={{L}} nf=1
XSN platen phi src body {{MODEL}} W={{W}} L={{L}} nf=1
VOFF gatep phi DC 0
CPP platep ret {{C}}
CPN platen ret {{C}}
VRET ret 0 {{VCM}}
VSRC src 0 {{VCM}}
VBODY body 0 0
VPHI phi 0 PULSE(0 {{VDD}} {{TD}} {{TEDGE}} {{TEDGE}} {{TFLAT}} 1)
.ic v(platep)={{VCM}} v(platen)={{VCM}}
.option temp={{TEMP}}

.control
foreach d {{DELTAS}}
  alter voff dc = $d
  tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
  let vd = v(platep) - v(platen)
  let vpl = v(platep) - v(ret)
  meas tran da find vd at={{TA}}
  meas tran db find vd at={{TB}}
  meas tran pa find vpl at={{TA}}
  meas tran pb find vpl at={{TB}}
  let dp = db - da
  let sp = pb - pa
  echo "XPED offset delta=$d dp=$&dp sp=$&sp"
  destroy all
end
echo "XPED end"
quit
.endc
.end
