## The band-pass biquad's H(z) from its charge equations (report row `bandpass.coefficients`)

`cuquad/cells/bandpass_hz.py` derives the band-pass biquad's transfer function with sympy from
its charge equations and sets it against the Improved AZI paper's equation 5 (section Band-pass
filter design). The three published numbers are read from the table's row
`bandpass.coefficients` (`published`); neither side is edited. Figures below are printed by
`python -m cuquad.cells.bandpass_hz` (and `--cp 0.5` for the Cp = 0.5 pF rows) at commit
afa2739, 2026-12-17. The Q values at A = 23.4 and 30.9 come from `numeric(gain=..., cp=...)`
in the same module. No SPICE run is involved.

### The circuit as read

The paper's Fig. 3 is not in the text copy, so the circuit is read from its equations 1-4, in
the project's phases (`az`, `int`; az first in each period, cuquad.clock):

- Each stage, per side: input capacitor from the stage's input to node x (the OTA's input); Ci
  from node y to the stage's output; switch x-y closed while the stage integrates. While the
  stage auto-zeroes, switch x-output is closed and the OTA's reset switches hold the output at
  VCM (x and the output at VCM; y floats and Ci keeps its charge).
- Stage 1 (OTA1) integrates in `int`, auto-zeroes in `az`: C1 from the filter's input (a
  continuous source) to x1; Ci1; Cf from stage 2's output to x1, crossed between the two sides.
- Stage 2 (OTA2) integrates in `az`, auto-zeroes in `int`: C2 from stage 1's output to x2; Ci2;
  Cc across x2 and stage 2's output, unswitched.
- The filter's output is stage 2's output at the end of its `az` window.

### The equations

One equation per node per phase, at the end of the phase's window of period n (voltages from
VCM; the phase before `int` of period n is `az` of period n, the phase before `az` of period n
is `int` of period n-1, half a period earlier either way):

| node | `az` | `int` |
|---|---|---|
| x1 | V(x1) = 0 (reset) | charge of x1+y1 = its charge at the end of `az` |
| y1 | charge of y1 = its charge at the end of `int` of period n-1 | V(y1) = V(x1) (switch) |
| o1 | V(o1) = 0 (reset) | V(x1) = 0, or A V(x1) + V(o1) = 0 (OTA) |
| x2 | charge of x2+y2 = its charge at the end of `int` of period n-1 | V(x2) = 0 (reset) |
| y2 | V(y2) = V(x2) (switch) | charge of y2 = its charge at the end of `az` |
| o2 | V(x2) = 0, or A V(x2) + V(o2) = 0 (OTA) | V(o2) = 0 (reset) |

The charge on a node is the sum over the plates on it of C (V(node) - V(far plate)), the far
plate of Cf seeing -V(o2) (crossed), and a parasitic Cp from each x node to ground. Each sampled
voltage is z-transformed at its own sampling instant, so a value from the phase before carries
z^-1/2; the continuous input has one transform X for both phases. Cramer's rule (fraction-free
determinants) solves the twelve equations for V(o2 at `az`)/X. With ideal OTAs, V1[n] stage 1's
output at the end of `int` and V2 stage 2's at the end of `az`, they reduce to

    Ci1 V1[n] = Ci1 V1[n-1] + C1 (Vin(end of az, n) - Vin(end of int, n)) - Cf V2(end of az, n)
    (Ci2 + Cc) V2(end of az, n+1) = Ci2 V2(end of az, n) + C2 V1[n]

and

    H(z) = g (z^-1 - z^-1/2) / (1 - a1 z^-1 + a2 z^-2)
    g  = C1 C2 / (Ci1 (Ci2 + Cc))
    a1 = (2 Ci2 + Cc)/(Ci2 + Cc) - Cf C2 / (Ci1 (Ci2 + Cc))
    a2 = Ci2 / (Ci2 + Cc)

Cp drops out with ideal OTAs (x sits at VCM in both phases).

### The numbers, against the published equation 5

Capacitors of the paper (C1 = 0.5, C2 = 2.31, Ci1 = 1.95, Ci2 = 2.15, Cc = 0.3, Cf = 1.92 pF),
ideal OTAs, f_clock = 6 MHz (table):

| coefficient | derived | published (eq. 5) | derived/published | |
|---|---|---|---|---|
| g | 0.241758 | 0.241 | 1.00315 | agrees |
| a1 | 0.949199 | 0.0949 | 10.0021 | disagrees |
| a2 | 0.877551 | 0.877 | 1.00063 | agrees |
| numerator z^-1/2 term | -0.241758 | -0.241 | 1.00315 | agrees (sign and delay) |

("agrees": within one unit of the published number's last digit.) The derived pole pair
(s = f_clock ln p, f0 = |s|/2 pi, Q = |s|/(2 |Re s|)) is at f0 = 0.9946 MHz, Q = 7.974; the
paper states a centre frequency of 1 MHz and Q = 8 (section Band-pass filter design and
Conclusion). Equation 5's denominator as published, 1 - 0.0949 z^-1 + 0.877 z^-2, puts the pole
pair at f0 = 1.4529 MHz, Q = 11.593. The numerator's form, g (z^-1 - z^-1/2), agrees in sign
and delay. The one disagreement is a1, by a factor of ten: the published 0.0949 against the
derived 0.949. The paper's equations 3 and 4 with its own capacitors give 0.949, and so do its
stated f0 and Q, which suggests a misplaced decimal point in equation 5. The table keeps the
published value and the report prints the disagreement.

Finite OTA DC gain A (V(x) = -V(out)/A while a stage integrates, x at VCM while it
auto-zeroes), same capacitors:

| A | Cp (pF) | g | a1 | a2 | f0 (MHz) | Q |
|---|---|---|---|---|---|---|
| 25 | 0 | 0.20587 | 1.01074 | 0.80826 | 0.9355 | 4.602 |
| 30 | 0 | 0.21127 | 1.00187 | 0.81887 | 0.9446 | 4.950 |
| 100 | 0 | 0.23195 | 0.96660 | 0.85888 | 0.9788 | 6.738 |
| 300 | 0 | 0.23842 | 0.95517 | 0.87122 | 0.9893 | 7.515 |
| 1000 | 0 | 0.24075 | 0.95101 | 0.87564 | 0.9930 | 7.830 |
| ideal | | 0.24176 | 0.94920 | 0.87755 | 0.9946 | 7.974 |
| 25 | 0.5 | 0.20242 | 1.00873 | 0.79471 | 0.9322 | 4.248 |
| 100 | 0.5 | 0.23091 | 0.96639 | 0.85502 | 0.9778 | 6.537 |

The leak is each integrator's own pole, and a2 is their product:
stage 1 Ci1 (1 + A) / (Ci1 (1 + A) + C1 + Cf + Cp) (1 when ideal), stage 2
Ci2 (1 + A) / ((Ci2 + Cc)(1 + A) + C2 + Cp) (Ci2/(Ci2 + Cc) when ideal). The OTA as the OTA
issue left it (its design log, attempt 8) measured 27.4-29.8 dB of DC gain (A = 23.4-30.9). At
those two gains this model gives Q = 4.48 and 5.01 with Cp = 0, and 4.12 and 4.66 with
Cp = 0.5 pF, all below the table's `bandpass.q` band (6.5-9.5); Q reaches 6.5 near A = 100. The
OTA was changed for the biquad (its design log, attempts 10 and 11: nMOS output cascodes, about
43-44 dB by its AC bench).

### Why this reading

- Equation 2 (section Improved AZI circuit), the basic AZI block fed by another AZI block:
  C1/Ci2 z^-1/2 / (1 - z^-1), non-inverting with half a period's delay. That is stage 2 here
  with Cc = 0: its input (stage 1's output) is at VCM while stage 2 integrates and carries the
  sample of the half period before.
- Equation 3 (the text's C_11 read as Ci1, V_1 in the C1 terms as the input, (n - 2/3) as
  (n - 3/2), as in equation 1) reads
  V1(n-1) = V1(n-2) + (C1/Ci1)(Vin(n-3/2) - Vin(n-1)) - (Cf/Ci1) V2(n-3/2).
  This is the first equation above, one period earlier. The input enters as the difference of
  its two phase samples, which is the AZI input capacitor. V2 enters only from the half period
  before, with no term from stage 1's own integrating phase, so stage 2's output sits at VCM
  while stage 1 integrates: stage 2 integrates in the other phase. The minus sign on a
  non-inverting AZI coupling needs Cf crossed between the sides.
- Equation 4: V2(n-1/2) = C2/(Cc+Ci2) V1(n-1) + Ci2/(Cc+Ci2) V2(n-3/2). Here Ci2 + Cc takes the
  new charge and only Ci2 carries the old, so Cc is emptied every period. That matches Cc across
  x2 and stage 2's output: both are at VCM in every auto-zero.
- With the paper's own capacitors the reading reproduces two of the three published numbers and
  the stated f0 and Q.
- Readings set apart (tests/test_bandpass_hz.py): stage 2 integrating in `int` as well gives
  H = 0.1254 (1 - z^-1/2) / (1 - 0.9737 z^-1 + 0.4551 z^-2). That has no half-period delay
  between V1 and V2, so it is not equation 4's form. Cf not crossed gives a1 = 2.806, which puts
  a real pole at z = 2.45 (unstable). Swapping both stages' phases gives the same H(z) as the
  reading.

### What the text copy garbles or contradicts

- Section Improved AZI circuit calls phi1 the auto-zero phase ("In phase (phi1) ... the output
  and input of the opamp are connected together"). It calls phi2 the integration phase. It then
  writes "Both C3 and C4 are discharged in phi1 (the integrating phase)". This was already noted
  in docs/design-log-ota.md. It does not bear on the band-pass equations.
- Equations 3 and 4 write (n - 2/3) where equation 1 and the half-period clock give (n - 3/2).
  Equation 6 uses both forms in one line.
- Equation 3 writes V_1 for the input in its C1 terms and C_11 for Ci1. Equations 1 and 4 write
  C_12 where equation 2 writes C_i2.
- Equation 5's 0.0949 against 0.949 from equations 3-4 and the stated f0 and Q (above).

No part of the text contradicts the reading above.
