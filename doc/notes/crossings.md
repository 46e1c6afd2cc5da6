# Crossings of the ranges

Each block's shortest bench is run once at the crossings that the specification's ranges
allow: slow and cold (ss, 1.62 V, -40 C, res and cap high, the ss corner itself), fast and
hot at the low supply (ff, 1.62 V, 85 C, res and cap low), and passives against transistors
(ss at 1.62 V and -40 C with res and cap low, ff at 1.98 V and 85 C with res and cap high).
`make crossings` runs them all, outside CI. The passive crossings are corners of their own
in `signoff/crossings/meesa-crossings.toml`, which includes the sign-off configuration and
adds two rows of its own, `passives_high_ripple` and `passives_high_level1_ripple`: the
held-output ripple at ff with res and cap high, at 1.62 and 1.98 V and at both levels, at
most 2 mV. `make crossings` judges every row at these corners.

The figures below are from `make crossings` on commit 95e2258, with the extracted core and
the other blocks as schematics. No block stopped working and every row holds. The ff
crossing with res and cap high missed the ripple rows until the op-amp change described
below.

| bench | figure | ss cold | ff hot, 1.62 V | ss, passives low | ff, passives high |
|---|---|---|---|---|---|
| switch | e2 / steering / az worst, kOhm | 88.7 / 48.0 / 191 | 17.2 / 8.4 / 31.7 | 88.7 / 48.0 / 191 | 5.8 / 2.8 / 9.9 |
| switch | az where X sits, kOhm | 8.2 | 8.8 | 8.2 | 5.6 |
| opamp | A0, dB (low end of the range) | 81.8 (80.8) | 79.1 (75.8) | 81.8 (80.8) | 79.1 (75.8) |
| opamp | unity gain, MHz; slew, V/us | 0.70; 0.77 | 0.58; 0.52 | 0.80; 0.73 | 0.50; 0.43 |
| loop | phase margin, autozero / transfer, deg | 63.1 / 113.2 | 60.4 / 110.6 | 59.2 / 109.8 | 66.0 / 114.0 |
| startup | bias start, us | 9.7 | 7.8 | 8.1 | 9.5 |
| pnp | least cascode headroom, V; box over five temperatures, mV | 0.56; 6.98 | 0.54; 2.52 | 0.52; 6.10 | 0.92; 2.55 |
| top | VREF, V | 0.59851 | 0.59633 | 0.59841 | 0.59629 |
| top | ripple, mV; O step at the hold, mV | 0.17; -0.04 | 0.22; -0.04 | 0.20; 0.00 | 0.90; -1.02 |
| top | settling, periods; READY error, mV | 15.2; 0.17 | 15.2; 0.22 | 15.2; 0.20 | 15.2; 0.60 |
| top | supply current, uA | 6.12 | 10.74 | 8.23 | 8.17 |
| top | level 1: ripple, mV; O step, mV | 0.23; -0.22 | 0.30; -0.01 | 0.12; 0.01 | 0.71; -0.73 |

At ff with res and cap high and 1.62 V, the top bench gives 0.88 mV of ripple at level 0
and 0.81 mV at level 1, with O 1.05 and 0.77 mV short at the hold's closing. The supply
current is a row at tt only, and the fast crossing at 1.62 V draws the most.

Runs: `signoff sim signoff/meesa.toml switch opamp loop startup pnp top --corner ss`, the
same with `--corner ff --at vdd=1.62`, and `signoff sim
signoff/crossings/meesa-crossings.toml switch opamp loop startup pnp top --corner
ss_passives_low,ff_passives_high`, the three commands of `make crossings`. The second
command exits non-zero, because `signoff sim` holds every row at every corner that it
runs, and the supply current, a row at tt alone, reads 10.74 uA at ff and 1.62 V. So
`make crossings` runs all three and then exits non-zero. The switch bench
sweeps 0 to 0.9 V, so az's worst figure is at the top of that range, far from X. The pnp
bench's box is the spread of VBE(8I) + G dVBE at its own zero-TC gain, before the scaling
to 0.60 V. The power-on reset's own bench was run at the same crossings and at ss, 85 C
and ff, -40 C (power-on reset note): it releases between 1.29 and 1.48 V everywhere.

## Ripple with fast transistors and high passives

The first crossings run was made on the schematic before the trim and the second level
doubled the array, and gave 0.70 mV of ripple at ff with res and cap high. Run again on
commit 608e08d with the extracted core, the top bench there gave 2.20 mV at 1.98 V and
2.12 mV at 1.62 V, and 2.64 and 2.78 mV at level 1, against 2 mV. O was 2.54 mV short of
its final value when the hold closed at P4 fall, VREF was pulled down towards it by 1.9 mV,
and it recovered only inside the hold window.

The waveforms of a copy of that run's deck show O, X and E relaxing together, after the
first microsecond of the transfer, with a single time constant of about 4.4 us. E falls
from VBE(8I) to VBE(I) through the pnp at I with C1 on it, and the op-amp follows it through
the transfer loop, so the slow time constant is close to the sum of E's own (C1 times
Ut/I) and the loop's (the loop bench crossed unity at 58 kHz there, 2.7 us). Both terms
scale with the inverse of the bias current, which is lowest at this crossing (fast
transistors with high-resistance res_high_po), and the doubled array doubled C1 and nearly
halved the loop's feedback factor.

We raised the op-amp's tail from four units to six and its second stage from eight to
twelve, at the same mirror density. The loop bench then crosses at 93 kHz at this crossing,
the slow time constant is 3.7 us in the waveforms, and O is 1.02 mV short at the hold's
closing. The autozero phase margin rises as well (58.7 to 66.0 deg here, 56.1 to 62.4 deg
at ff), because the second stage keeps pace with the first. The supply current at tt rose
from 6.82 to 8.28 uA against the 9 uA limit (top bench, extracted core), and the
sampled-noise estimate went from 0.78, 0.65 and 0.92 mV rms at tt, ss and ff to 0.78, 0.64
and 0.93 mV (`make noise`, schematic). Five tail units with ten in the second stage put
the loop's crossing at 75 kHz, which by the same sum leaves O about 1.3 mV short; eight with
sixteen put it at 137 kHz, but the op-amp bench's current suggests about 9.7 uA at tt,
over the limit. Neither was run in the top bench.

## Clock

The top bench was also run with the clock at 120 kHz at ss and at ff with res and cap high,
and at 200 kHz at ss, to bound the clock that the datasheet may give and the model's clock
sweep. These are copies of the `make crossings` decks on commit 95e2258 with every time of
the clock, EN, the ticks and the readings scaled by the period, run with `ngspice -b` and
the sign-off run's own start-up file.

| corner | clock | VREF, V | ripple, mV | O step at the hold, mV | READY error, mV | settling, periods |
|---|---|---|---|---|---|---|
| ss | 100 kHz | 0.59851 | 0.17 | -0.04 | 0.17 | 15.2 |
| ss | 120 kHz | 0.59836 | 0.16 | -0.12 | 0.16 | 15.2 |
| ss | 200 kHz | 0.59419 | 0.71 | -0.88 | 1.28 | 15.2 |
| ff, res and cap high, 1.98 V | 100 kHz | 0.59629 | 0.90 | -1.02 | 0.60 | 15.2 |
| ff, res and cap high, 1.98 V | 120 kHz | 0.59603 | 2.10 | -2.42 | 1.83 | 15.2 |
| ff, res and cap high, 1.62 V | 120 kHz | 0.59590 | 2.06 | -2.46 | 1.89 | 15.2 |

At level 1 and 120 kHz the ripple is 0.64 mV at ss and 1.86 mV at ff with res and cap high.
At ss every row holds even at 200 kHz, though VREF is 4.3 mV lower there than at 100 kHz.
At ff with res and cap high the transfer has only
16.7 us at 120 kHz, about four and a half of its slow time constants, and the ripple misses
its limit at both supplies. So 100 kHz is the highest clock over the whole of the
specification's ranges, and 120 kHz has been shown at ss alone. The model's clock sweep
runs at tt's parameters and labels every point above 120 kHz as outside the transistors'
range.
