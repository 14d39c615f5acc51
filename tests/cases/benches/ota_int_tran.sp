* Cross-check deck of tests/test_crosscheck_ota.py, written apart from the project's bench
* templates: the AZI integrator bench of the OTA as the design of record defines it, one
* stage of the band-pass's first integrator, cross-coupled fully differential:
*   input source -> C1 (0.5 pF) -> x (the OTA's input: xp = INP, xn = INN)
*   y -> Ci1 (1.95 pF) -> the OPPOSITE output (yp to OUTN, yn to OUTP)
*   x-y switch, closed while integrating (nfet_01v8_lvt W=40 L=0.35, gate INT, body VSS)
*   x -> opposite output switch, closed while auto-zeroing (W=40 L=0.35, gate AZ, body VSS)
*   2.5 pF from each output to VCM; the bias current drawn out of IBIAS to VSS (10 uA)
* The clocks and inputs are PWL sources written by the test (8 periods of 1/6 MHz, az then int
* window, 78 ns from the start of the rise to the start of the fall, 1 ns edges; the input
* VCM +- A/2 from each az window's rise to the next int window's rise, VCM otherwise; the
* int windows scaled by the run's factor). .ic of x, y and the outputs at VCM.
* Printed (XOTA lines): the measurements the test asks for (MEAS below);
* written (wrdata tran.dat): vd = V(OUTP)-V(OUTN), vc = (V(OUTP)+V(OUTN))/2 - VCM,
* vx = V(xp)-V(xn), and the current drawn from VDD.
* Fields in double braces are filled in by the test.
{{LIBRARY}}
.include {{NETLIST}}
.option temp={{TEMP}}
{{OPTIONS}}

XO ib vdd vss vcm az int intb xp xn outp outn {{NAME}}
VVDD vdd 0 {{VDD}}
VVSS vss 0 0
VVCM vcm 0 {{VCM}}
IBIAS ib vss {{IBIAS}}
VAZ az 0 PWL({{PWL_AZ}})
VINT int 0 PWL({{PWL_INT}})
VINTB intb 0 PWL({{PWL_INTB}})
VIP ip 0 PWL({{PWL_IP}})
VIN in 0 PWL({{PWL_IN}})
C1P ip xp 0.5p
C1N in xn 0.5p
CIP yp outn 1.95p
CIN yn outp 1.95p
XSYP xp int yp vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35
XSYN xn int yn vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35
XSAP xp az outn vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35
XSAN xn az outp vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35
CLP outp vcm 2.5p
CLN outn vcm 2.5p
.ic v(xp)={{VCM}} v(xn)={{VCM}} v(yp)={{VCM}} v(yn)={{VCM}} v(outp)={{VCM}} v(outn)={{VCM}}

.control
set wr_singlescale
tran 0.1n {{TSTOP}} 0 0.2n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2 - v(vcm)
let vx = v(xp) - v(xn)
let idd = -i(vvdd)
{{MEAS}}
wrdata tran.dat vd vc vx idd
echo "XOTA end"
quit
.endc
.end
