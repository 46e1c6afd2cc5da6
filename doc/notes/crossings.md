# Crossings of the ranges

Before closing the corners we ran each block's shortest bench once at the crossings that
the specification's ranges allow: slow and cold (ss, 1.62 V, -40 C, res and cap high, the
ss corner itself), fast and hot at the low supply (ff, 1.62 V, 85 C, res and cap low), and
passives against transistors (ss at 1.62 V and -40 C with res and cap low, ff at 1.98 V and
85 C with res and cap high). `make crossings` runs them all. The passive crossings are
corners of their own in `signoff/crossings/meesa-crossings.toml`, which includes the
sign-off configuration and is never run in CI. Every figure is from the schematic, on the
circuit after the supply-ripple and noise changes, with the power-on reset and the warm-up.
No block stopped working and no row was missed, so nothing had to be mended.

| bench | figure | ss cold | ff hot, 1.62 V | ss, passives low | ff, passives high |
|---|---|---|---|---|---|
| switch | e2 / steering / az worst, kOhm | 88.7 / 48.0 / 191 | 17.2 / 8.4 / 31.7 | 88.7 / 48.0 / 191 | 5.8 / 2.8 / 9.9 |
| switch | az where X sits, kOhm | 8.2 | 8.8 | 8.2 | 5.6 |
| opamp | A0, dB (low end of the range) | 81.3 (80.3) | 78.9 (76.1) | 81.3 (80.3) | 79.0 (76.1) |
| opamp | unity gain, MHz; slew, V/us | 0.47; 0.64 | 0.41; 0.44 | 0.56; 0.62 | 0.35; 0.35 |
| loop | phase margin, deg | 68.9 | 67.2 | 67.2 | 70.0 |
| startup | bias start, us | 10.1 | 5.6 | 8.3 | 9.0 |
| pnp | least cascode headroom, V; box over five temperatures, mV | 0.56; 2.53 | 0.54; 2.52 | 0.52; 2.50 | 0.92; 2.55 |
| top | VREF, V | 0.59888 | 0.59709 | 0.59890 | 0.59711 |
| top | ripple, mV; O step at the hold, mV | 0.17; -0.10 | 0.27; -0.01 | 0.20; 0.01 | 0.70; -0.77 |
| top | settling, periods; READY error, mV | 15.2; 0.17 | 15.2; 0.25 | 15.2; 0.20 | 15.2; 0.37 |
| top | supply current, uA | 4.62 | 8.11 | 6.23 | 6.09 |

Runs: `signoff sim signoff/meesa.toml switch opamp loop startup pnp top --corner ss`,
the same with `--corner ff --at vdd=1.62`, and `signoff sim
signoff/crossings/meesa-crossings.toml switch opamp loop startup pnp top --corner
ss_passives_low,ff_passives_high`. The switch bench sweeps 0 to 0.9 V, so az's worst figure
is at the top of that range, far from X. The power-on reset's own bench was run at the same
crossings and at ss, 85 C and ff, -40 C (power-on reset note): it releases between 1.29 and
1.48 V everywhere.

The ff crossing with res and cap high has the largest ripple and O step, because its bias
current is lowest (0.17 uA a unit) and the op-amp's unity gain falls to 0.35 MHz, so O is
0.77 mV short when the hold closes. Both stay well inside their limits.

## Clock

The top bench at ss was also run with the clock at 120 kHz and 200 kHz, to bound the clock
sweep that the model may show. These are hand-edited copies of the ss run's deck with every
time of the clock, EN, the ticks and the readings scaled by the period (10/12 and 1/2), run
with `ngspice -b` and the sign-off run's own start-up file.

| clock | VREF, V | ripple, mV | O step at the hold, mV | READY error, mV | settling, periods |
|---|---|---|---|---|---|
| 100 kHz | 0.59888 | 0.17 | -0.10 | 0.17 | 15.2 |
| 120 kHz | 0.59882 | 0.25 | -0.29 | 0.16 | 15.2 |
| 200 kHz | 0.59802 | 1.66 | -2.21 | 2.25 | 15.2 |

At 120 kHz every figure holds. At 200 kHz the transfer has only 10 us, O is still 2.2 mV
short when the hold closes, and the ripple (1.66 mV) is near its 2 mV limit. The two warm-up
periods are also only 10 us there, less than VCM needs at ss. So the model's clock sweep
stops at 120 kHz, and 200 kHz is shown as outside the transistors' range.
