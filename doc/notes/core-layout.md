# Drawn core

The core is drawn by `layout/meesa_core.py` (`make core`), which writes
`build/layout/meesa_core.gds` from three parts and routes them together. Every figure
below is from the extracted core (Magic, capacitance only) of commit b538d3a, run on
2026-12-25 with `signoff run signoff/core.toml` and `signoff sim signoff/core.toml ratios
--corner tt,ss,ff`, unless it says otherwise.

| part | file | size | contents |
|---|---|---|---|
| capacitor array | `layout/core_caps.py` | 94.3 x 87.3 um | C1 to C4 as 268 MIM units in an 18 x 15 grid, two spare dummies, a ring of dummies |
| switch block | `layout/core_switches.py` | 20.7 x 11.6 um | az, o34, g34, g2, e2 and the steering pair, one nwell |
| source block | `layout/core_sources.py` | 61.5 x 17.0 um | the source row with cascodes, keeper, reference pnp and four dump pnps |

The whole cell is about 10,700 um2. `doc/core-layout.png` is drawn from the GDS by
`make layout-plot`.

## Floorplan

The array sits on top. The switch block and the source block sit under it, left to
right, with a channel of met3 tracks between them and the array that carries C2L, C34F,
E, STEER and DUMP. X leaves the array on met4 at its bottom-left corner and drops
straight into the az switch, which is the top-left device of the switch block. Every
channel track starts right of that drop, so X crosses no other net on its way down.
VSS runs on met1 under the lower row and up the right side to the array's dummy ring.

## Unit counts

`spice/meesa_units.py` holds C1 to C4 (204, 21, 22, 21) and the steered source units (7).
`spice/meesa_caps.py` and `spice/meesa_sources.py` type the schematic from it
(`make caps`), and the layout script reads the same file, so a slip in a count reaches
both. C3 and C4 are separate groups of units in the array with their bottom plates on one
net, C34F, until the second output level needs them apart.

## Capacitor array

Each unit is a 3.2 um square of capm on its own met3 bottom plate. The plates are 1.2 um
apart (capm.2b), which sets the pitch at 4.78 x 5.14 um. Units are paired point
symmetrically about the centre and interleaved, so C1 and C3 have their centroid at the
centre and C2 and C4, whose counts are odd, sit 0.11 um off it. The ring of dummies has
both plates on VSS, and LVS drops them.

Bottom plates are picked up by one via stack a unit and run down on met1 under each
column to met2 buses below the bottom dummy row. X is the top plate of every unit. Each
top plate is a met4 island with one via4, and met5 straps over every row join them. The
gaps between top plates are filled with a VSS met4 mesh, so an X plate sees its own
bottom plate and VSS, and never a neighbour's bottom plate. This is what makes the
array ratio-neutral (note on the array's X straps).

## Couplings to X

Read from the extraction by `python3 layout/couplings.py build/extracted/meesa_core.spice`
(also printed by `make pex`). Magic books about 1.022 fF a unit from an X plate to its own
bottom plate beside the MIM device. It is the same for every unit, so it moves no ratio,
and we count it as part of the unit.

| pair | extracted | beyond 1.0219 fF a unit | bound |
|---|---|---|---|
| X to E (204 units) | 208.5 fF | 0.08 fF | 5 fF |
| X to C2L (21 units) | 21.54 fF | 0.08 fF | 0.5 fF |
| X to C34F (43 units) | 43.98 fF | 0.04 fF | 0.5 fF |
| X to O | 0.081 fF | 0.081 fF | 0.5 fF |
| X to DUMP, STEER, AZ, AZB, VDD | 0.13, 0.025, 0.019, 0.051, 0.16 fF | | |
| X to VSS | 581 fF | | cancels |

X to VSS does not enter the ratio, because X is at the same voltage when it samples and
when it transfers. It does load the loop: the loop bench on the extracted core gives
65.9 to 67.0 deg of margin over the corners, against 68.4 to 69.2 deg on the schematic.

## Effective ratios

The core configuration's own rows read the ratios seen from X, with every switch open,
by driving each bottom-plate net in turn (`benches/ratios.sp`). O's coupling counts with
C3 + C4, because O drives their far plates in the transfer.

| corner | C1/C2 | C2/(C3 + C4) | C1, C2, C3 + C4 |
|---|---|---|---|
| whole units | 9.7143 | 0.48837 | |
| tt | 9.7129 | 0.48839 | 4787, 492.9, 1009 fF |
| ss | 9.7132 | 0.48839 | 5608, 577.3, 1182 fF |
| ff | 9.7127 | 0.48839 | 4056, 417.6, 855.0 fF |

The rows allow a quarter of a millivolt at VREF each (9.705 to 9.724 and 0.48817 to
0.48858). The extracted ratios move VREF by about -0.04 and +0.02 mV at tt.

## Checks

DRC is clean in the kit's KLayout deck and in Magic, and LVS matches (304 devices and 18
ports after the dummies are dropped). The planted layout fault,
`tests/faults/open_c1_unit.patch`, leaves one C1 unit's bottom plate unconnected and is
caught by LVS. The steered-units fault now edits the count in `spice/meesa_units.py` and
its build (`make caps core`) carries it into the schematic and the drawn core.
