Inputs of tests/test_benches.py, written for the tests (not captured from a tool run).
The logs follow the layout of ngspice 45 batch output around the benches' tagged `CUQ`
lines; the tests derive the broken variants (missing line, repeated line, garbled number,
NaN, error message) from the good ones.

`pedestal_single.sp` and `pedestal_offset.sp` are decks of `tests/test_crosscheck_pedestal.py`:
an independent single-switch pedestal on an ideal capacitor, and a gate-offset sweep that gives
the pedestal's sensitivity to a threshold shift.

`settle_sweep.sp` is the deck of the settle cross-check in `tests/test_crosschecks.py`: one
`nfet_01v8_lvt` reset switch of the variant's W/L (source at VCM, drain at VCM + V, body at 0,
gate at VG) and voltage sources only, with no branch netlist and no capacitor. It writes the
drain current over V = -0.25 .. 0.25 V and VG = 0 .. VDD (the 1 ns clock rise), the same with
the gate at VDD on V grids refined to 10 uV steps near V = 0, and prints the drain node's
capacitance and conductance from a 1 MHz AC analysis 0.1 mV either side of VCM with the gate
at VDD. The test integrates the plate's C dV/dt = -I(V, VG(t)) from these and sets the
result against the project's reset bench.

`ota_ref_ac.spice` and `ota_int_tran.sp` are inputs of `tests/test_crosscheck_ota.py`: the OTA's
reference netlist (the design of record of attempt 10, 2026-12-17, written by the project, kept fixed here)
and the AZI integrator bench as a transient deck written apart from the project's bench
templates (clocks, inputs and measurements filled in by the test).

The OTA's cases (tests/test_benches_ota.py), written for the tests in the same layout:
`ota_azi_short_good.out` (the integrator bench's short run at 27 C, 1.08 and 1.2 V), `ota_azi_short_truncated.out` (the run stops inside the second
condition), `ota_azi_short_nan.out` (a measurement not a number), `ota_azi_short_missing.out`
(the 1.2 V record absent), `ota_azi_short_extra.out` (a record of a condition the deck did not
run),
`ota_startup_good.out` (a ramp start at 27 C entering the CM window at period index 3, and at
85 C entering, leaving at index 6 and staying from index 7) and `ota_startup_never.out` (at
85 C the CM falls towards the window but ends 44 mV off it). `ota_cell.json` is a cell file of
the OTA as the benches read it; `ota_ref.spice` is the project's reference OTA netlist (subckt
`ota`); `ota_port_missing.spice` lacks OUTN and `ota_ports_reordered.spice` lists the ports in
reverse. `fake_ngspice_ota.py` stands in for ngspice on the OTA's decks (its docstring says
what it prints).

Not written for the tests: `ota_azi_ref_a_good.out` and `ota_azi_ref_b_good.out` are the stdout
of the project's reference runs of the integrator bench (runs `azi_ref_a_tt_27C_1.08V_1.2V` and
`azi_ref_b_tt_27C_1.08V_1.2V`: tt, 27 C, 1.08 and 1.2 V, the steps of periods 3 and 5), and
`ota_mc_short_good.out`, `ota_mc_ref_a_good.out` and `ota_mc_ref_b_good.out` the stdout of the
Monte Carlo short and reference runs at ff_mm 27 C 1.08 V (runs `mc_*_ff_mm_27C_1.08V_seeds1001to1008`)
cut after the record of seed 1002, with the end line and ngspice's last line added. All were
made by `make signoff CELL=ota FORM=short JOBS=4` at commit ccb01dc with the bench of
reference runs per step (2026-12-17 23:06 UTC), on the OTA of attempts 10 and 11 with the mismatch
multiplier written.

The band-pass biquad's case (tests/test_benches_bandpass.py), `bandpass_tones_tt_27C_good.out`, is
not written for the tests: it is the `ngspice.log` of one tones run of the project's band-pass bench
(cuquad.benches.bandpass, run `tones_tt_27C_1p2V`: library section tt, 27 C, 1.2 V, nominal
devices, the default BandpassVariant), ngspice 45, 2026-12-17 17:01-17:02 UTC, copied unchanged
from a scratch run folder outside the repository. The deck kept beside it there was compared with
the deck `tones_job` writes for that condition from the code of commit a5df7a8 with the two bench
fixes committed beside this case (neither changes a deck): identical but for the netlist's path.
The netlist it included was build/bandpass/bandpass.spice of that time, not kept (the file there
at 17:09 that day is the default variant's netlist). The tests derive every broken output from it
(cut inside the records, NaN, missing, extra or repeated records, a missing sum line, currents of
the wrong sign, a transient short of its stop time or over its step budget, relabelled seeds).
