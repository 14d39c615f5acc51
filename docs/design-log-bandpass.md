# Design log: bandpass

Each attempt on the `bandpass` cell: what changed, what it measured, and the run. Scratch runs
(a driver in /work/scratch/bp, not kept in the repository) came first; from attempt 3 on, figures
come from the project's benches (`make signoff CELL=bandpass`, or the command named). The scratch
decks ran ngspice without the runner's .spiceinit (the kit's compatibility mode, `ngbehavior=hsa`,
which the project's benches always set), so their figures are not the flow's.

Conventions: f0 and Q are those of the fitted pole pair p (s = f_clock ln p, f0 = |s| / 2 pi,
Q = |s| / 2 |Re s|), fitted to the per-tone gains of nine tones 0.80-1.20 MHz (50 kHz apart, each
20 mV differential at the input) sampled at the end of stage 2's integrate window once a clock
period; THD at 0.8 Vpp differential output from harmonics 2-5 at their aliased frequencies.

## Sizing from the schematic, before anything is drawn

- The connections: the project's reading of the Improved AZI paper (sections Improved AZI circuit
  and Band-pass filter design), checked by the sympy derivation (cuquad.cells.bandpass_hz) and by
  an ideal-element model of the same network: ideal opamps (gain 1e5), the project's switches and
  ideal capacitors gave a1 = 0.9490, a2 = 0.8774, f0 0.995 MHz, Q 7.96 (scratch, 2026-12-17),
  against 0.9492, 0.8776 from the charge equations.
- The OTA's DC gain sets Q. Each stage's x node is reset to VCM every auto-zero phase, so the
  charge (C_in + C_f + C_p) V_out / A that the finite gain A leaves on it during the integrate
  phase is lost every period. The charge-leak model (two stages, C_p = 0.1 pF):

  | A | 1e9 | 1000 | 300 | 150 | 100 | 60 | 30 | 25 |
  |---|---|---|---|---|---|---|---|---|
  | f0 (MHz) | 0.993 | 0.991 | 0.987 | 0.981 | 0.976 | 0.965 | 0.939 | 0.929 |
  | Q | 7.97 | 7.83 | 7.50 | 7.08 | 6.70 | 6.05 | 4.88 | 4.53 |

  (f0 from the pole's angle here; the fitted f0 above is |s| / 2 pi, about 0.2 % higher.)
  The OTA of the OTA issue (27.4-29.8 dB) would give Q about 4.9 and f0 about 0.94 MHz: the
  biquad needs A >= 150 (43.5 dB) at every corner. The OTA was changed for it: attempt 10 of
  docs/design-log-ota.md.
- Capacitor unit: 25.0 fF (cap_mim_m3_1, side 3.385 um): counts 20, 92, 78, 86, 12, 77 for C1,
  C2, Ci1, Ci2, Cc, Cf (C2 -0.46 %, Cf +0.23 %, the rest -0.03 %); the f0-setting ratio
  C2 Cf / (Ci1 (Ci2 + Cc)) is -0.17 % off the paper's set and Ci2 / (Ci2 + Cc), which sets Q, is
  exact. A 50 fF unit (counts 10, 46, 39, 43, 6, 38) would put that ratio 1.5 % low (f0 -0.75 %).
- Switches: nfet_01v8_lvt W=10 L=0.35, both terminals at VCM when on.
- Records: the resonance's time constant Q / (pi f0) is about 2.4 us (15 periods); 120 periods
  of start leave e^-8 of it. The tones run's record is 120 periods (50 kHz bins, tones on bins
  16-24); the THD run's 240 periods (25 kHz bins), its tone on the bin nearest the fitted f0
  whose harmonics 2-5 all land on their own bins (0.975 MHz: bins 78, 117, 84, 45).

## Attempts

1. The OTA of attempt 8 (OTA design log), ideal capacitors (scratch, tt 27 C 1.2 V): f0 0.941
   MHz, Q 5.02, peak gain 0.62; THD -78 dB at 0.49 Vpp (the input level of 0.8 Vpp at Q 8).
   Missed f0 and Q: the OTA's gain. Changed: the OTA (its attempt 10).
2. The OTA of attempt 10d, ideal capacitors (scratch): f0 0.978-0.981 MHz, Q 7.22-7.28 (tt 27,
   ss -20, ff 85 C; 1.2 V); with 10c: THD -58.7 dB (tt 27), -49.4 (ff 85), -65.6 (ss -20) at
   0.76-0.80 Vpp.
3. The project's netlist (MIM units) and benches, short form at the CI corners, first runs
   (commit 007cc58, 2026-12-17 17:00 UTC): with the resonance model's three-term numerator the
   fit missed by 1.1-1.4 % rms and Q read 7.24-7.31; with four terms (z^-3/2 added) the misfit
   fell to 0.02-0.03 % and f0 0.978-0.983 MHz, Q 7.10-7.19, idd 187-246 uA, az/int current ratio
   0.39-0.46.
4. The full form's Monte Carlo samples, first pass (switches W=10, the OTA's output resets
   M17/M18 W=10; `make signoff CELL=bandpass FORM=full`, stopped after 43 ss_mm and 15 ff_mm
   samples, 2026-12-17 17:30 UTC): ff_mm f0 0.968-0.981 MHz, Q 6.90-7.36, all met; ss_mm f0
   0.953-0.980 MHz, 4 of 34 samples below 0.96 MHz, Q 6.66-7.65. The low-f0 samples had the
   higher Q and a numerator spread over the half periods (seed 1009: a1 1.017, a2 0.874, against
   0.966, 0.866 nominal): part of the x nodes' and outputs' charge survived the auto-zero window.
   At ss 1.08 V the switches see VGS = 0.68 V; the output reset M17 (W=10) drives stage 1's
   output with C2, Ci1 and the x-out switch's C1 + Cf (about 5 pF). Seed 1009 again (scratch,
   the same deck and seed, but run without the runner's .spiceinit, so not in the kit's
   compatibility mode the flow uses: these three figures are not the flow's): M17/M18 W=40: f0
   0.972 MHz, Q 6.56; switches W=40: 0.974, 7.41; both: 0.973, 6.93. The flow's own figure for
   seed 1009 with both at W=40 is in attempt 6.
5. Both at W=40 (the biquad's switches `sw_w` and the OTA's `reset_w`, attempt 11 of the OTA),
   the short form's 8 + 8 Monte Carlo samples (`python -m cuquad.benches ... --rows bandpass.mc
   --form short` on a scratch build, 17:40 UTC): ss_mm f0 0.970-0.979 MHz, Q 6.75-7.09; ff_mm f0
   0.974-0.981 MHz, Q 6.83-7.08: all 16 met. This is the design of record.
6. The design of record through the project's flow, full form: `make signoff CELL=bandpass
   FORM=full JOBS=5`, 2026-12-17, started 17:53 UTC at commit 40b52ac, benches finished 18:24
   UTC. f0 0.9781-0.9827 MHz, Q 6.977-7.136, THD -54.6 to -65.2 dB at 0.815-0.831 Vpp, idd
   189.5-248.1 uA over the nine conditions at 1.2 V; Monte Carlo 40 of 40 at ss_mm (f0
   0.9609-0.9800 MHz, Q 6.564-7.227) and at ff_mm (f0 0.9656-0.9820 MHz, Q 6.827-7.188); the
   five binding rows entered the ledger. The thinnest margins: seed 1009 at ss_mm, f0 0.9609 MHz,
   and seed 1019 at ss_mm, Q 6.564. Stretch: az/int current ratio 0.391-0.460 (over 0.40 at 4 of
   9 conditions).
7. The kit's mismatch multiplier (issue 12). The Monte Carlo figures of entries 4 to 6 were made
   with every capacitor and OTA device of m units drawing the mismatch of one unit: the netlist
   wrote `m=N` without `mult=N` (commit ccb01dc adds it). Those figures are not the design's; in
   particular the W=10 to W=40 decision of entries 4 and 5 rested on samples whose capacitor
   ratios were about sqrt(m) times too spread, and it was not re-examined.
8. The design of record with attempt 12's OTA (vcn at 8 uA) and the multiplier: `make signoff
   CELL=bandpass FORM=full JOBS=5` at commit f1e4b45, 2026-12-18, benches started 00:05 UTC (495 s
   tones, 79 s THD): f0 0.9797-0.9830 MHz, Q 7.002-7.143, THD -55.1 to -66.2 dB at 0.818-0.831
   Vpp, idd 202.3-263.1 uA over the nine conditions at 1.2 V; Monte Carlo 40 of 40 at ss_mm (f0
   0.9758-0.9795 MHz, Q 6.952-7.113) and at ff_mm (f0 0.9786-0.9809 MHz, Q 6.958-7.112). The five
   ledger entries were re-recorded from this run. The nominal figures moved by at most 1.6 kHz in
   f0 and 0.03 in Q from entry 6's: the OTA's small-signal figures did not change with attempt 12
   (the README's AC table), its currents rose by 6 uA each.
