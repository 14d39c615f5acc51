* The band-pass biquad's bench (shared by its decks; filled in by cuquad.benches.bandpass and
* inlined into them). Ideal sources drive the block:
*   VDD, VCM: ideal supplies; the current drawn from VDD flows through VVDD
*   IBIAS1, IBIAS2: each OTA's bias current, drawn out of its pin to VSS
*   AZ, INT: the project's two-phase clock (cuquad.clock) at the variant's f_clock, high level
*   VDD, 1 ns edges, 78 ns windows; AZB and INTB their complements
*   INP, INN: VCM +/- half the differential input signal (a sum of sines, given per deck)
* The block is the measurement copy of the biquad (MEAS: its two OTAs' VDD pins each through
* a 0 V source, so each OTA's supply current can be read; nothing else is changed).
VVDD vdd 0 {{VDD}}
VVSS vss 0 0
VVCM vcm 0 {{VCM}}
IB1 ibias1 vss {{IBIAS}}
IB2 ibias2 vss {{IBIAS}}
VAZ az 0 PULSE(0 {{VDD}} {{AZ_DELAY}} {{EDGE}} {{EDGE}} {{HIGH}} {{PERIOD}})
VAZB azb 0 PULSE({{VDD}} 0 {{AZ_DELAY}} {{EDGE}} {{EDGE}} {{HIGH}} {{PERIOD}})
VINT int 0 PULSE(0 {{VDD}} {{INT_DELAY}} {{EDGE}} {{EDGE}} {{HIGH}} {{PERIOD}})
VINTB intb 0 PULSE({{VDD}} 0 {{INT_DELAY}} {{EDGE}} {{EDGE}} {{HIGH}} {{PERIOD}})
BINP inp 0 V = {{VCM}} + 0.5 * ({{SIGNAL}})
BINN inn 0 V = {{VCM}} - 0.5 * ({{SIGNAL}})

{{MEAS}}
{{DUT}}
