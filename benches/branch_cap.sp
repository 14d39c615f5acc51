* branch capacitance bench: plate-to-plate capacitance of each side by AC.
* One side at a time: its free plate FRx driven with AC 1 V, its switched plate SWx held at
* AC ground (VCM) through a 0 V source that measures the current; the other side's sources
* have AC 0. C = Im(I)/(2 pi f). Switches off (PHI = 0).
* Filled in by cuquad.benches.decks (the fields in double braces).
{{LIBRARY}}
.include {{NETLIST}}

{{DUT}}
VVCM vcm 0 {{VCM}}
VFRP frp 0 DC {{VCM}} AC 0
VFRN frn 0 DC {{VCM}} AC 0
VSWP swp vcm 0
VSWN swn vcm 0
VVSS vss 0 0
VPHI phi 0 0
.option temp={{TEMP}}

.control
alter @vfrp[acmag] = 1
alter @vfrn[acmag] = 0
ac lin 1 {{FREQ}} {{FREQ}}
let c = imag(i(vswp)) / (2 * pi * frequency)
echo "CUQ cap side=P c=$&c"
destroy all
alter @vfrp[acmag] = 0
alter @vfrn[acmag] = 1
ac lin 1 {{FREQ}} {{FREQ}}
let c = imag(i(vswn)) / (2 * pi * frequency)
echo "CUQ cap side=N c=$&c"
destroy all
echo "CUQ end"
quit
.endc
.end
