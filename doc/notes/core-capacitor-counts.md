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

The first array had C1 = 204, C2 = 21 and C3 + C4 = 43 units. The second output level
needs C3 = C4, and the trim needs a C1 unit small enough to be one code, so every count
doubled. With the 3.2 um MIM unit (about 22.4 fF):

- C2 = 42 units.
- C1 at code 16 = G x C2 = 9.722 x 42 = 408.3, so 408 units (G = 408/42 = 9.714, the same
  ratio as 204/21). C1 is a fixed part of 392 units and five trim groups of 1, 2, 4, 8 and
  16 units, each switched to E when its bit is set and to VSS when it is clear. Code 16
  puts the 16-unit group on E, so C1 = 392 + 16 = 408.
- C3 + C4 = C2 / k = 42 / 0.489 = 85.9, so 86 units and C3 = C4 = 43 (k = 42/86 = 0.4884,
  VREF = 0.4884 x 1.227 V = 0.5993 V at code 16, as before).
- One code adds or removes one unit of C1, which moves VREF by dVBE / (C3 + C4) in units,
  54.45 mV / 86 = 0.633 mV at 27 C. Codes 0 and 31 sit 16 units below and 15 above code 16,
  about -10.1 and +9.5 mV.
- At level 1 only C3 takes the charge, so VREF doubles (1.199 V) when C4 equals C3.

551 units in all (392 + 31 + 42 + 86), about 12.3 pF. The counts live in
`spice/meesa_units.py`, from which `spice/meesa_caps.py` writes `spice/meesa_caps.sp`
(`make caps`) and the layout script draws the array. The schematic carries no wire or
bottom-plate estimates; the benches simulate the extracted core, which has them.
