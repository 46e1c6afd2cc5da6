# Core capacitor counts from the pnp bench

Design review R3 asks for the unit counts of C1 to C4 to come from the pnp as it is biased
in the core, not from a textbook VBE. Figures below are from the schematic, run
`signoff sim signoff/meesa.toml pnp --corner tt` (bench pnp, typical corner, 1.8 V),
2026-12-24.

The bench biases one W3p40L3p40 pnp with eight cascoded 0.25 uA source units (8I) and a
second with one (I), and prints at -40, 0, 27, 55 and 85 C:

| temp C | VBE(8I) mV | dVBE mV | unit uA |
|---|---|---|---|
| -40 | 813.78 | 42.25 | 0.201 |
| 0 | 745.31 | 49.52 | 0.230 |
| 27 | 697.71 | 54.45 | 0.250 |
| 55 | 647.26 | 59.56 | 0.269 |
| 85 | 592.06 | 65.06 | 0.289 |

The unit current follows the constant-gm bias (it rises with temperature); dVBE still holds
close to (kT/q) ln 8 because the ratio of 8 is set by unit count alone.

The bench searches the gain G that gives the least box spread of VBE(8I) + G dVBE over the
five temperatures: G = 9.722, sum 1.227 V at 27 C, spread 2.5 mV (16 ppm/C before any
switching error). The scale is k = 0.600 / 1.227 = 0.489.

With the 3.2 um MIM unit (about 22.4 fF):

- C2 = 21 units, a ratio step of 1/21 in G is about 0.46, or 25 mV in the sum at 27 C, so
  C2 can't be smaller if G is to land within one C1 unit of the zero-TC value.
- C1 = G x C2 = 9.722 x 21 = 204.2, so 204 units (G = 9.714, 0.008 below the best, which
  moves the slope by 0.4 uV/C).
- C3 + C4 = C2 / k = 21 / 0.489 = 42.9, so 43 units (k = 0.4884, VREF = 0.4884 x 1.227 V =
  0.5993 V, 0.7 mV under 0.600 V before switching errors).

268 units, about 6.0 pF. The counts live in `spice/meesa_caps.py` (make caps writes
`spice/meesa_caps.sp`). Bottom-plate loads (1.1 fF a unit) and wire estimates on E, C2's
left plate, C3 and C4's far plates and X are in the generated netlist; the charge on X is
the same at sampling and at the end of transfer, so the load on X drops out to first order.
