* Operating point of one reset switch (the cross-check of the settle time constant):
* drain 1 mV above the source, source at VCM, gate at VDD, body at 0.
* Printed: ron = 1 mV / drain current, gds and cdd (drain capacitance) of the BSIM4 instance.
* Filled in by cuquad.benches.decks (the fields in double braces).
.lib {{LIB}} {{SECTION}}

XSW d g s b {{MODEL}} W={{W}} L={{L}} nf=1
VD d 0 {{VD}}
VS s 0 {{VCM}}
VG g 0 {{VDD}}
VB b 0 0
.option temp={{TEMP}}

.control
op
let ron = (v(d) - v(s)) / (-i(vd))
let gds = @m.xsw.m{{MODEL}}[gds]
let cdd = @m.xsw.m{{MODEL}}[cdd]
echo "CUQ switch ron=$&ron gds=$&gds cdd=$&cdd"
echo "CUQ end"
quit
.endc
.end
