# The array's X straps

**Seen.** In the first cut of the drawn core, the ratio rows missed on the extraction:
C1/C2 was 9.7323 at tt and 9.7356 at ff against 9.705 to 9.724, and C2/(C3 + C4) was
0.48862 at ff against at most 0.48858. The extraction gave 12.6 fF from X to E beyond
the units, against 5 fF. Per unit, C1 carried 23.504 fF, C2 23.460 fF and C3 and C4
23.451 fF. VREF at tt on the extracted core was 0.60011 V, 0.66 mV above the schematic.

**Cause.** The top plates were joined by met4 straps that landed mostly on C1 plates,
to keep them off C2 to C4. Each strap end adds about 0.026 fF from X to the bottom plate
under it, so C1 units grew and the ratio moved. The fringe from every X plate to the
neighbouring bottom plates had already been stopped by a VSS met4 mesh in the gaps.

**Fix.** Every top plate is now a met4 island with one via4, and met5 straps over every
row join them, so every unit sees the same X wiring. The straps cross the gaps over the
VSS mesh, never over a bottom plate. Per unit the three capacitors now carry 23.467,
23.471 and 23.468 fF, and X to VSS grew from 388 to 581 fF.

**Run.** `make core`, `signoff sim signoff/core.toml ratios --corner tt,ss,ff`, before and
after, on 2026-12-25: C1/C2 9.7129, 9.7132 and 9.7127 and C2/(C3 + C4) 0.48839 at tt, ss
and ff after the fix.
