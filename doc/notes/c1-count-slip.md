# Planted fault: C1's count slipped

The fault `c1_count_slip` (`tests/faults/c1_count_slip.patch`) types C1's count as 240
instead of 204 in `spice/meesa_units.py`, the one source of the unit counts. Its build,
`make caps core`, regenerates the array's schematic and redraws the core, so the extracted
core that every bench simulates carries 240 units. The gain C1/C2 rises from 9.71 to
11.43, which lifts VREF by about k dVBE (26 mV at 27 C) for each unit of gain.

It is declared against the row `function_typical`, the cheapest row that it fails (one
top bench at tt). The top bench's figures come from the faults check (`signoff run
signoff/meesa.toml --only faults -j 3`, its clean copy and the fault's copy). The model's
patched figures come from `signoff sim signoff/meesa.toml model --corner tt` in a patched
copy of this branch built with `make seq caps core`, and its unpatched ones from `make
model CORNER=tt`.

| run | view | unpatched | patched |
|---|---|---|---|
| top bench at tt, vref_v (function_typical) | extracted core | 0.59934 V | 0.64484 V |
| model bench at tt, vref_27c_v | model | 0.59932 V | 0.64484 V |
| the same runs, C1 seen from X | extracted core | 4787 fF | 5632 fF |
| the same runs, error_mv | model against transistors | 0.021 mV | 0.051 mV |

The model's VREF at 27 C moves by 45.5 mV with the fault, as the transistors' does,
because the model reads its capacitances from the extracted core. The model row itself
still passes under the fault, since model and transistors move together, so the fault
is caught by `function_typical` on transistors and shows in the model's figure.
