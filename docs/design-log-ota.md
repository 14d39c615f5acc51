# Design log: ota

Each attempt on the `ota` cell: what changed, what it measured, and the run. Attempts 1 to 9 were
sized from the schematic in scratch ngspice runs of 2026-12-17 (a driver outside the repository,
not kept) on the AZI integrator bench of the specification (section Conditions), before the
project's benches existed; their figures are the scratch bench's. From attempt 9 on, figures come
from the project's benches (`make signoff CELL=ota`, or the command named).

Conventions: `settle` is |vd(end of int) - vd(same bench, int phase ten times longer)| / 0.4 V
(until attempt 12 the reference lengthened every int window; from attempt 12 only the measured
one, after the same history, as the row defines it),
`cm` the output common mode minus VCM at the end of the int phase, `idd` the VDD current over a
clock period; "6 conditions" are tt 27 C 1.2 V, ss -20 C 1.08 V, ff 85 C 1.2 V, ff -20 C 1.08 V,
ss 85 C 1.2 V and ff 85 C 1.08 V.

## Choices made before sizing

- Phases: the project's two phases are `az` (auto-zero: the OTA's outputs reset to VCM by M17/M18,
  the CM detector reset) and `int` (integrate: steering devices on). The Improved AZI paper
  (section Improved AZI circuit) calls its phi1 both the auto-zero and the integrating phase.
- Input pair: pMOS. An nMOS pair at an input common mode of 0.40-0.45 V has no room for a tail:
  nfet_01v8_lvt needs 0.56-0.62 V of VGS for 0.3-1 uA/um at ss -20 C (W=1 L=0.5, scratch DC
  sweep), so its source would sit below 0 V.
- VCM 0.40 V (the branch had 0.45 V): see the README's table. The switch on-resistance at
  ss -20 C 1.08 V falls from 2.2 kOhm (0.45 V) to 0.73 kOhm (0.40 V) for W=40 L=0.35, while the
  input pair's tail keeps a positive Vds - Vdsat (+0.033 V at 0.40 V, -0.004 V at 0.45 V).
- Output stage: the two-level stage of the paper: M5-M8 carry one level, M5B-M8B (W/L x m ten
  times) add ten more while integrating, switched at their sources by M5C-M8C (so no switch
  carries the signal).

## Attempts

1. Symmetrical-mirror OTA, CMFB into the input-stage diodes (scratch v1): CM at the end of int
   -20 to -35 mV at tt 27 C, and -70 mV with the long int phase: the comparator pair M9/M10 sat in
   triode and the CM loop's gain was about 0.1 mS. Changed: topology.
2. CMFB into the diodes of an nMOS-to-pMOS current inverter (v3): output CM imbalance 2.8 to
   20 uA over corners (pMOS L=0.35 mirrors at 0.55 V vs 0.8 V of Vsd: +38 % current). Changed:
   the pMOS sources are set only by the CMFB (v4), then given a wide-swing cascode (v5).
3. v5/v6: imbalance -1.3 to +5.6 uA; ff 85 C failed (settle 0.1-0.4): the x nodes' common mode
   fell below the pMOS pair's range (the drains at the nMOS diode voltage). Changed: input pair
   and comparator bulks to VDD (body effect raises |VGS| most at ff 85 C), a bench initial
   condition (the integrating capacitors' CM charge), an az switch that resets x within the
   window at ss -20 C (W=40).
4. v7, the design of record until attempt 10: settle <= 1.9e-4 and |cm| <= 10.2 mV over all 18
   conditions of the full cross, idd <= 107 uA (scratch grid run). Monte Carlo (8 seeds at
   ss_mm and ff_mm, 27 C, 1.08 V): 4 of 8 and 5 of 8 samples met settle and cm; cm spread -85 to
   +30 mV, settle up to 1.56e-3. Estimated budget (kit mismatch sigmas, weak-inversion
   gm/Id): the CM reference MP against the 44 output units ~28 mV sigma, M12/M13 ~16 mV, the
   tails M11/M0 ~14 mV, the comparator pair ~8 mV: the dynamic detector is reset every az
   phase, so its static gain (about 0.2-0.25 mS) must carry every current mismatch of the two
   output halves.
5. Integrating CM correction, reference sink (v8): M10's current minus a sink mirrored from the
   bias charges a capacitor that steals current from the comparator's diode. cm 22-57 mV: the
   integrator drifted during az and its equilibrium sat far from zero. Rejected.
6. Integrating CM correction as a five-transistor amplifier (v9): cm within +/-14 mV over the
   6 conditions, but Monte Carlo 1 of 16 samples: settle errors 1e-3 to 7e-3 (in seed 1002 at
   ss_mm the differential output stopped at 0.22 V with 80 mV across the OTA's inputs). Rejected.
7. v7 with larger CM-path devices (M12/M13 L=4, M11/M0 L=2, MP twice the units; v7b): settle
   degraded to about 1e-3 at the 6 conditions (slower CM loop) and Monte Carlo 0 of 16.
   Rejected.
8. v7 with the CM detector's reset switches M19/M20 at W=4 (was 1): the project's cross-check
   of the OTA (tests/test_crosscheck_ota.py) found V(cmd) - VCM = -1.1 mV at the end of the az
   window at ss -20 C 1.08 V. Scratch 6-condition run: unchanged figures (settle <= 1.7e-4,
   |cm| <= 10.3 mV). This is the design of record.

The Monte Carlo row (`ota.mc`, at least 38 of 40 per corner) is the open problem; see the README's
unmet list for the figures of the project's full run.

## Runs of the project's benches

9. The design of record of attempt 8 through the project's flow: `make signoff CELL=ota
   FORM=full JOBS=7`, 2026-12-17, benches finished 14:10 UTC (commit 6f57a83 plus README and test
   edits): settle worst 1.85e-4 (tt 85 C 1.2 V), cm -3.6 .. +10.2 mV (ff 85 C 1.08 V), idd worst
   106.7 uA (ff 85 C 1.2 V), start-up worst 6 periods (ramp) and 2 (outputs at VDD); all four
   entered the ledger. `ota.mc`: 20 of 40 (ss_mm) and 22 of 40 (ff_mm): 17 and 18 samples
   outside the CM window (-98 .. +57 mV), 4 samples at ss_mm with settle above 1e-3 (worst
   2.2e-3). Stretch rows: az/int current ratio 0.375-0.395, 0.46 at ff 85 C; DC gain 27.4-29.8 dB.
   Extended corner fs 85 C 1.08 V (printed only): CM +67 mV, settle 1.54e-3, start-up never
   settles in 40 periods.

## Attempt 10: DC gain for the band-pass biquad (issue 7)

The band-pass biquad needs more DC gain than the design of attempt 8 had (27.4-29.8 dB by the
bench's method 1). Scratch runs of 2026-12-17 (a driver in /work/scratch, not kept), all at
tt 27 C 1.2 V unless named. The scratch biquad decks and the operating-point and gds sweeps ran
ngspice without the runner's .spiceinit (the kit's compatibility mode the project's benches set);
the OTA bench and AC figures below came through the project's runner (`python -m cuquad.benches`,
`cuquad.benches.ota_ac.corner_table`):

- The transistor-level biquad (ideal capacitors, nfet_01v8_lvt switches W=10 L=0.35) with the
  OTA of attempt 8: f0 0.941 MHz, Q 5.02 (tones 0.8-1.2 MHz). With ideal opamps (gain 1e5) and
  the same network: f0 0.995 MHz, Q 7.96. A charge-leak model of the AZI stage (each integrate
  phase loses (C_in + C_f + C_p) V_out / A of charge to the x node, which the next auto-zero
  resets) gives Q 4.9 at A = 30, 6.7 at A = 100, 7.5 at A = 300 (docs/design-log-bandpass.md):
  Q >= 6.5 with margin needs A of 150 or more.
- Where the gain went (operating point in the int phase, outputs held at VCM): g_out of the nMOS
  mirrors M7/M7B (V_A 1.6-2.3 V at L = 0.35; a DC sweep of nfet_01v8_lvt at 0.57 uA/um gave V_A
  2.3 V at L = 0.35 and only 4.3 V at L = 2: length is no lever) and of the pMOS side through a
  cascode of intrinsic gain 12.
- 10a, a cross-coupled nMOS pair in the diode loads (8 + 6 units): DC gain 40-44 dB but the UGF
  doubled to 60 MHz with PM 30 deg (the mirror pole fell with the diodes' differential
  conductance). Rejected: at a fixed UGF and output current the gain is set by g_out alone.
- 10b, nMOS cascodes M7K/M8K (W=1 L=0.35 m=88) over M7/M7B, biased by a long diode MB6 (W=1
  L=2) fed 2 uA by MB7: DC gain 39-40 dB; the pMOS side then dominated g_out (5.5 uS of 6.75).
- 10c, pMOS cascodes at L = 1 um (m=31), M5/M5B/MP at L = 1 um, MB5 W=1 L=2 (M5's Vsd from
  0.23 to 0.27 V), tail M0 22 units (UGF back to 23-27 MHz): DC gain 48-51 dB, biquad f0
  0.983 MHz Q 7.50, THD -58.7 dB (tt 27), -49.4 dB (ff 85), -65.6 dB (ss -20) at 0.8 Vpp. The
  project's OTA short form then: settle 1.2e-3 to 1.8e-3 at ss 1.08 V (missed): the pMOS
  cascodes' source nodes k5/k6 (1.6 pF of gate under 23-35 kOhm of M5/M5B) made a 40-60 ns
  tail; with M13 at 8 units the CM sat at -22 to -56 mV (M13 11 units: -8..+17 mV).
- 10d (x1c), the design of record: 10b plus the pMOS cascodes at L = 0.5 um (m=16, W=8), M5/M5B
  and MP back at L = 0.5 um, MB5 W=1 L=2, tail M0 22 units, M13 9 units. Project OTA bench,
  short form (`python -m cuquad.benches ... --form short --rows ota.settle ota.cm ota.startup`
  on the scratch netlist): settle <= 5.6e-4, cm -13.5 .. -0.3 mV, start-up <= 6 periods. AC
  (`corner_table`): DC gain 43.2-44.0 dB, UGF 23.5-27.3 MHz, PM 78-79 deg, loop f_T 17.6-20.4
  MHz. Biquad (scratch, ideal capacitors): f0 0.978-0.981 MHz, Q 7.22-7.28 at tt 27, ss -20,
  ff 85 C.

## Attempt 11: the output resets M17/M18 at W=40 (issue 7)

In the band-pass biquad the OTA's outputs carry about 5 pF while they are reset; at ss_mm 1.08 V
M17/M18 (W=10) left part of the charge from one period to the next and moved f0 below 0.96 MHz in
4 of 34 samples (docs/design-log-bandpass.md, attempts 4 and 5). M17/M18 are W=40 from here on;
the OTA's own rows are re-measured by the project's benches with this design.

## Attempt 12: the kit's mismatch multiplier, `ota.settle` as its row defines it, and the nMOS cascode bias (issue 12)

Two corrections came first; every Monte Carlo figure above this section was made without them.
- The netlist wrote `m=N` without the kit's `mult=N` (commit ccb01dc adds it): the models divide
  each mismatch term by sqrt(area x mult), so a device of N units drew the mismatch of one unit.
  The `ota.mc` figures of attempts 4-9 and of the run of attempt 11 (12 and 19 of 40) were made
  with the large devices' mismatch about sqrt(m) times too large; they no longer stand as evidence
  of anything, and the mismatch budget of attempt 4 was made for that wrong model.
- The bench's reference run lengthened every int window; the row compares against the same
  bench with the measured phase ten times longer after the same history. From commit c91a322
  each step has its own reference run (the periods before it as in the short run, then its int
  window 780 ns long). The README (section on the OTA) relates the two measures.

Run on the design of attempt 11 with both corrections: `make signoff CELL=ota FORM=full JOBS=4`
at commit c91a322, 2026-12-17, benches started 23:17 UTC (6 min 44 s wall):
settle worst 5.70e-4 (ss 85 C 1.08 V), cm -13.1 .. -3.8 mV, idd 121.2 uA, start-up 5 periods.
`ota.mc`: 37 of 40 at ss_mm (samples #18, #19, #32, seeds 1019, 1020, 1033, on ota.settle alone:
1.50e-3, 1.56e-3, 1.02e-3; sample #11, seed 1012, at 9.98e-4) and 39 of 40 at ff_mm (#1 on
ota.cm, -29.6 mV).

What drives the failing samples (scratch runs of 2026-12-17 on the same build, decks copied from
the run's own Monte Carlo decks, driver in /tmp not kept):
- Per step, the error at the end of the int window against the time constant of the tail: in
  seed 1019's up step the output is 24 mV short of its final value at 40 ns and 0.59 mV at 78 ns,
  then settles with a time constant of about 11 ns; the sample spends longer slewing. Over the 40
  ss_mm samples, log(settle error) of each step correlates with the differential output reached
  20 ns into the step (-0.80 and -0.71) and with the peak current the falling side's nMOS output
  path sinks during the slew (-0.63 and -0.59; 68-84 uA over the samples).
- Each sample's threshold shifts, read in ngspice as each device's `delvto` after the sample's
  `mc_source` (the bench deck's own draws), less their mean over the 40 samples: log(settle error)
  correlates most with MB7 (-0.74 down step, -0.64 up step) and MB6 (-0.34, -0.49), the pMOS
  mirror (2 units of bias_p, 2 uA) and the long nMOS diode (W=1 L=2, one unit) that set the nMOS
  cascode bias vcn; then with M5B/M6B (+0.43, +0.38). No other device reaches 0.35. The peak sink
  current itself correlates with M3/M4 (the diode loads, +0.52/+0.58) and with MB7.
- The waveform of vcn (seed 1019): the int clock's edge (M7C/M8C turning the steering devices on)
  pulls vcn down 53 mV, and 5 ns later it is still 41 mV low; at the end of the slew (40 ns) it
  dips 22 mV again. M7K/M8K's sources (k7/k8, the drains of M7/M7B) sit at only 40-70 mV in the
  int phase, so every mV of vcn comes off the output mirror's Vds: the mirror's peak current, the
  slew rate and the settle error follow vcn. vcn is the gate of 2 x 88 cascode units driven by one
  long diode at 2 uA.

Variants (each generated with `python -m cuquad.cells --cell ota --set ...` and run through the
project's benches, `python -m cuquad.benches ... --form full --rows ota.settle ota.cm ota.idd
ota.mc`, 2026-12-17 23:20-23:55 UTC; settle and cm are the nominal full cross, tt/ss/ff):

| variant | change | settle worst | cm (mV) | idd (uA) | ota.mc ss_mm / ff_mm | failing samples |
|---|---|---|---|---|---|---|
| attempt 11 | (the run above) | 5.70e-4 | -13.1 .. -3.8 | 121.2 | 37 / 39 | ss #18 #19 #32 settle; ff #1 cm |
| A | tail M0 26 units | 6.88e-4 | -43.7 .. -18.5 | 131.8 | 19 / 13 | CM moved out |
| B | M7C/M8C W=200 | 5.08e-4 | -15.4 .. -5.8 | 121.8 | 37 / 38 | ss #18 #19 settle 1.36e-3, 1.43e-3 |
| C | M3/M4, M7/M8, M7B/M8B W=1.4 L=0.5 | 4.55e-4 | -20.9 .. -11.1 | 122.4 | 35 / 30 | CM low; ss #18 #19 settle 1.08e-3, 1.2e-3 |
| D | M13 10 units | 4.45e-4 | +1.3 .. +14.6 | 123.2 | 37 / 39 | ss #18 #19 settle; #29 cm +32 mV |
| E | as C at W=2 L=0.7, M13 10 | 5.71e-3 | -7.8 .. +3.2 | 123.1 | 4 / 40 | settle at ss -20 C (mirror pole) |
| F | as C, M13 10 | 4.20e-4 | -4.8 .. +5.8 | 124.6 | 38 / 40 | ss #18 #19 settle 1.07e-3, 1.14e-3 |
| G | F with M7C/M8C W=200 | 4.02e-4 | -6.9 .. +3.3 | 125.2 | 38 / 40 | ss #18 #19 settle 1.04e-3, 1.10e-3 |
| I | as C at W=1.7 L=0.6, M13 10 | 1.23e-3 | -5.9 .. +4.8 | 124.0 | 26 / 40 | settle at ss -20 C |
| N | MB7 4 units, MB6 2 units (4 uA) | 1.75e-4 | -13.2 .. -3.9 | 124.5 | 40 / 39 | ff #1 cm -29.6 mV; settle top 4.4e-4 |
| J | MB7 8 units, MB6 4 units (8 uA) | 1.43e-4 | -13.1 .. -3.9 | 129.3 | 40 / 39 | ff #1 cm -29.5 mV; settle top 2.7e-4 |
| K | J with F's mirrors and M13 10 | 1.95e-4 | -5.0 .. +6.1 | 132.6 | 40 / 40 | none; ss #29 cm +24.9 mV |
| L | J with M12 4, M13 19 units | 4.75e-4 | +6.6 .. +34.3 | 133.2 | 35 / 33 | CM high |

J is the design of record from here (commit f1e4b45): the cascode bias vcn at four times the
current into four times the diode's area, the same current density (2 uA a unit), so vcn's level
is unchanged, its small-signal resistance falls to a quarter (the int edge's dip 36 mV instead of
53, recovered to 12 mV within 5 ns instead of 41; no dip at the end of the slew) and its mismatch
sigma halves (MB7 10.9 mV um / sqrt(16 um^2), MB6 5.46 mV um / sqrt(8 um^2)). It costs 6 uA of
supply. The settle figure improves fourfold at the nominal corners as well: the same vcn tail
was the slow part of the nominal settling. K also meets the row at both corners but leaves its
sample #29 0.1 mV inside the CM window; J keeps the CM as it was (the CM's spread is the
detector's and the CM mirror's, which J does not touch) and fails only ff_mm #1 on CM.
