* branch capacitance bench with mismatch: plate-to-plate capacitance of each side by AC,
* per fixed-seed sample (`setseed` then `mc_source`). Same circuit as branch_cap.sp.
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
foreach seed {{SEEDS}}
  setseed $seed
  mc_source
  alter @vfrp[acmag] = 1
  alter @vfrn[acmag] = 0
  ac lin 1 {{FREQ}} {{FREQ}}
  let c = imag(i(vswp)) / (2 * pi * frequency)
  echo "CUQ cap_mc seed=$seed side=P c=$&c"
  destroy all
  alter @vfrp[acmag] = 0
  alter @vfrn[acmag] = 1
  ac lin 1 {{FREQ}} {{FREQ}}
  let c = imag(i(vswn)) / (2 * pi * frequency)
  echo "CUQ cap_mc seed=$seed side=N c=$&c"
  destroy all
end
echo "CUQ end"
quit
.endc
.end
