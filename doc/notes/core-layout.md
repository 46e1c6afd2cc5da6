# Drawn core

The core is drawn by `layout/meesa_core.py` (`make core`), which writes
`build/layout/meesa_core.gds` from three parts and routes them together. Every figure
below is from the extracted core (Magic, capacitance only) of commit 5f7efb8, run on
2026-12-25 with `signoff run signoff/core.toml`
(build/signoff/core) and `signoff sim signoff/core.toml ratios --corner tt,ss,ff --out
build/run/ratios`, unless it says otherwise.

| part | file | size | contents |
|---|---|---|---|
| capacitor array | `layout/core_caps.py` | 134.1 x 123.3 um | C1's fixed part and C2 to C4 as 520 MIM units in a 26 x 20 grid, the trim groups in two rows above it, a ring of dummies |
| switch block | `layout/core_switches.py` | 47.1 x 11.6 um | az, o3, g3, g4, o4, g2, e2, the steering pair and the five trim pairs, one nwell |
| source block | `layout/core_sources.py` | 66.5 x 17.0 um | the source row with cascodes, keeper, reference pnp and four dump pnps |

The whole cell is 134.1 x 157.0 um, about 21,100 um2. `doc/core-layout.png` is drawn from
the GDS by `make layout-plot`.

## Floorplan

The array sits on top. The switch block and the source block sit under it, left to
right, with a channel of met3 tracks between them and the array that carries C2L, C3F,
C4F, E, STEER, DUMP and the five trim nets C1T0 to C1T4. X leaves the array on met4 at
its bottom-left corner and drops straight into the az switch, which is the top-left
device of the switch block. Every channel track starts right of that drop, so X crosses
no other net on its way down. The trim nets leave the array at its bottom-right corner
and run left along the top of the channel to the trim pairs at the right end of the
switch block. VSS runs on met1 under the lower row and up the right side to the array's
dummy ring.

## Unit counts

`spice/meesa_units.py` holds C1's fixed part (392), the trim groups (1, 2, 4, 8 and 16),
C2 (42), C3 and C4 (43 each) and the steered source units (7). `spice/meesa_caps.py` and
`spice/meesa_sources.py` type the schematic from it (`make caps`), and the layout script
reads the same file, so a slip in a count reaches both. The arithmetic of the counts is in
the note on the core capacitor counts.

## Source row

The source row has ten columns: a dummy at each end, the fixed unit (I) in the middle with
a dummy beside it, and the seven steered units four to one side and three to the other
(`row_roles` in `layout/core_sources.py`). A plain row of eight put the fixed unit half a
pitch off the row's centre, and the steered units' centroid 4/7 of a pitch from it, so a
linear gradient along the row entered the 1:7 ratio that sets the difference in VBE. With
the dummy beside the fixed unit the two centroids are 1/7 of a pitch apart. LVS of the
core checks the row's connections against `spice/meesa_sources.sp`. No simulation here
models a gradient, so the placement itself is argued above and not measured.

## Capacitor array

Each unit is a 3.2 um square of capm on its own met3 bottom plate. The plates are 1.3 um
apart, which sets the pitch at 4.78 x 5.14 um. C1's fixed part, C2, C3 and C4 share one
26 x 20 grid, paired point symmetrically about its centre and interleaved, so C1 and C2
have their centroid at the centre and C3 and C4, whose counts are odd, sit 0.08 um off it
on either side. The trim groups only change G at one temperature, so they need no common
centroid and sit in two rows of their own between the grid and the top of the ring: the
16-unit group centred in the lower row, and the others in the upper row, halved on either
side of the single unit. Both rows are filled out with dummies. The ring of dummies has
both plates on VSS, and LVS drops them.

Bottom plates are picked up by one via stack a unit. In the grid, four met1 tracks under
each column (C2L, C3F, C4F and E) run down to met2 buses below the bottom dummy row, as
before the trim. The trim units' tracks run up instead, to five buses under the top ring
row, and down the right ring column to the bottom edge. So the trim adds no track under the
grid's columns, and every trim wire lies under a VSS plate or a met2 shield, out of X's
sight. The right ring column has no bottom-plate via stacks, which leaves its width to
the five trim tracks.

X is the top plate of every unit. Each top plate is a met4 island with one via4, and met5
straps over every row join them. The gaps between top plates are filled with a VSS met4
mesh, so an X plate sees its own bottom plate and VSS, and never a neighbour's bottom
plate (note on the array's X straps).

## Couplings to X

Read from the extraction by `python3 layout/couplings.py build/extracted/meesa_core.spice`
(also printed by `make pex`). Magic books about 1.022 fF a unit from an X plate to its own
bottom plate beside the MIM device. It is the same for every unit, so it moves no ratio,
and we count it as part of the unit.

| pair | extracted | beyond 1.0219 fF a unit | bound |
|---|---|---|---|
| X to E (392 units) | 400.4 fF | -0.18 fF | 5 fF |
| X to C2L (42 units) | 42.94 fF | 0.02 fF | 0.5 fF |
| X to C3F, C4F (43 units each) | 43.97, 43.91 fF | 0.03, -0.03 fF | 0.5 fF |
| X to C1T0 to C1T4 (1 to 16 units) | 1.032, 2.101, 4.173, 8.283, 16.49 fF | 0.01 to 0.14 fF | |
| X to O | 0.123 fF | 0.123 fF | 0.5 fF |
| X to VDD, AZB, AZ | 0.16, 0.051, 0.019 fF | | |
| X to VSS | 1150 fF | | cancels |

X to VSS does not enter the ratio, because X is at the same voltage when it samples and
when it transfers. It does load the loop: the loop bench on the extracted core gives 56.1 to
56.9 deg of margin over the corners at both levels, against 65.9 to 67.0 deg with the first
array (`signoff sim signoff/meesa.toml loop --corner tt,ss,ff --out build/run/loop`; the
row asks for 45 deg). The margin that sets it is the autozero loop's, whose load doubled.

## Effective ratios

The core configuration's own rows read the ratios seen from X, with every array switch
open and the trim at code 16, by driving each bottom-plate net in turn
(`benches/ratios.sp`). C1 is E and the 16-unit group together. O's coupling counts with
C3 + C4 at level 0 and with C3 alone at level 1, because O drives their far plates in the
transfer. Each trim group is given in units of C1's fixed part.

| corner | C1/C2 | C2/(C3 + C4) | C4/C3 | trim groups, units | C1, C2, C3 + C4 |
|---|---|---|---|---|---|
| whole units | 9.7143 | 0.48837 | 1 | 1, 2, 4, 8, 16 | |
| tt | 9.7141 | 0.48835 | 0.99983 | 1.0004, 2.0025, 4.0037, 8.0047, 16.006 | 9575, 985.6, 2018 fF |
| ss | 9.7141 | 0.48836 | 0.99985 | 1.0004, 2.0021, 4.0031, 8.0040, 16.005 | 11215, 1154.5, 2364 fF |
| ff | 9.7140 | 0.48835 | 0.99980 | 1.0005, 2.0029, 4.0044, 8.0056, 16.007 | 8112, 835.0, 1710 fF |

The rows allow a quarter of a millivolt at VREF each for C1/C2 (9.705 to 9.724), C2/(C3 +
C4) (0.48817 to 0.48858) and C4/C3 (0.99958 to 1.00042, at level 1), and a twentieth of a
unit, 0.03 mV, for each trim group. C4/C3 reads 0.0002 low because O's 0.12 fF counts with
C3, which moves the level-1 VREF by about -0.1 mV.

## Checks

DRC is clean in the kit's KLayout deck and in Magic, and LVS matches. The planted layout
fault, `tests/faults/open_c1_unit.patch`, leaves one C1 unit's bottom plate unconnected
and is caught by LVS. The steered-units and count-slip faults edit the counts in
`spice/meesa_units.py`, and their build (`make caps core`) carries them into the schematic
and the drawn core. Both patched copies draw, pass DRC and match LVS, as they should.
