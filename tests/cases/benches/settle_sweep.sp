* Cross-check deck of branch.settle (tests/test_crosschecks.py), written apart from the
* project's bench templates: ONE reset switch and voltage sources, no branch netlist and no
* capacitor. The switch's source sits at VCM, its drain at VCM + V (VD is the drain-to-source
* source, so its value is V), its body at 0, its gate at VG. The test integrates
* C dV/dt = -I(V, VG(t)) itself from the currents written here.
* Written (wrdata, one row a point: V, VG, i(vd)):
*   sweep2d.dat  V = -0.25 .. 0.25 V in 2 mV steps, for each VG = 0 .. VDD in 10 mV steps:
*                the 1 ns clock rise
*   tail_c.dat, tail_m.dat, tail_f.dat   VG = VDD, V = -0.25 .. 0.25 V (1 mV steps),
*                -20 .. 20 mV (0.1 mV) and -2 .. 2 mV (0.01 mV): the gate high for the rest
*                of the window, finer towards V = 0 where the tail of the decay spends most of it
* i(vd) is the current out of the drain node into VD: minus the current into the switch's
* drain terminal, channel and drain junction together.
* Printed for V = +0.1 mV (the P plate's side of VCM) and -0.1 mV (the N plate's), VG = VDD
* (the end of the window), from a 1 MHz AC analysis with VD carrying the AC:
*   c = -Im(I(VD)) / (2 pi f)   the capacitance of the drain node (junction, overlap and the
*                               channel's share that the model gives the drain terminal)
*   g = -Re(I(VD))              its conductance
* Fields in double braces are filled in by the test.
{{LIBRARY}}

XSW d g s b {{MODEL}} W={{W}} L={{L}} nf=1
VD d s DC 0 AC 1
VS s 0 {{VCM}}
VG g 0 {{VDD}}
VB b 0 0
.option temp={{TEMP}}

.control
set wr_singlescale
set wr_vecnames
dc VD -0.25 0.25 2m VG 0 {{VDD}} 10m
wrdata sweep2d.dat v(g) i(vd)
destroy all
alter VG dc = {{VDD}}
dc VD -0.25 0.25 1m
wrdata tail_c.dat v(g) i(vd)
destroy all
dc VD -20m 20m 0.1m
wrdata tail_m.dat v(g) i(vd)
destroy all
dc VD -2m 2m 0.01m
wrdata tail_f.dat v(g) i(vd)
destroy all
foreach vx 1e-4 -1e-4
  alter VD dc = $vx
  ac lin 1 1meg 1meg
  let c = -imag(i(vd)) / (2 * pi * frequency)
  let g = -real(i(vd))
  echo "XSET cap v=$vx c=$&c g=$&g"
  destroy all
end
echo "XSET end"
quit
.endc
.end
