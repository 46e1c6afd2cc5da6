# Power-on reset

The power-on reset block (`spice/meesa_por.sp`) holds POR_N low until VDD is near its
specified range, so that the sequencer starts from reset even when EN is already high at
power-up. The sequencer ANDs POR_N with EN. While POR_N is low, every
flop is reset, BIAS_EN is low and VREF is cleared.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V in operation |
| VSS | supply | ground |
| POR_N | output | low in reset and high once VDD is up, drives one hd gate input |

## How it works

The block compares VDD with the voltage that a sense stack needs to carry a threshold
current. The stack is two long pfet units (diode-connected, 2 x 15 um) on top of two long
lvt nfet units, and a pfet copy of it feeds node B against the threshold current. Once VDD
is high enough for the stack to carry that current, B rises, the comparison inverter pulls
BB low, and a 2 nA source charges the delay node DLY. A Schmitt trigger on DLY drives RST
and the output inverter gives POR_N. Whenever BB is high, DLY is discharged at once, so
reset is asserted without delay and released only after DLY has charged (about 12 us at
tt).

All currents come from a small always-on reference, a 2 to 3 lvt beta multiplier on a 4.5
MOhm res_high_po resistor, which gives about 4.5 nA at tt. A capacitor from VDD to ST
starts it on every ramp and ST is then held at VSS, so the start-up draws nothing.

Two threshold voltages in series fall by about 3 mV/K, which alone would spread the
release level over about 450 mV between ss at -40 C and ff at 85 C. We hold it in the
window in two ways. The stack devices have 30 um channels and run near strong inversion,
where the voltage falls more slowly with temperature. And the threshold current is taken
from standard-Vt devices on the gate of the lvt reference diode, so it rises about seven
times from ss at -40 C to ff at 85 C and lifts the trip at hot. In a DC sweep of VDD, B
crosses VDD/2 on the way up between 1.25 and 1.40 V over the corners and crossings.

Hysteresis comes from xmh2, which adds a third to the threshold current while BB is high.
The same switch makes B regenerate once it crosses, so POR_N switches once on a slow ramp.
In the DC sweep, B falls again 20 to 40 mV below the level at which it rose. The release
level in the table below is higher than the reassert level by 105 to 210 mV, mostly because
of the delay and the slow response of the nA comparator, which lags the 1 ms ramps in both
directions. On a 10 ms ramp, release comes 30 to 85 mV lower than on the 1 ms ramp.

## Figures

The figures come from the schematic, one thread, with the bench `benches/por.sp`. Its slow
run ramps VDD from 0 to 1.62 V in 1 ms, down to 0.8 V in 1 ms and back. The dip run ramps
in 100 us and then drops to 0.9 V for 10 us with 1 us edges. The fast run ramps in 1 us,
and the idle current is read at 1.98 V, 2.4 to 3.4 ms after the ramp. `pulse_us` is the
reset length from VDD at 0.9 V on the 1 us ramp, and `dip_us` (printed as `dip_delay_us`)
the time from the start of the drop to POR_N low.

| corner | release_v | reassert_v | pulse_us | dip_us | idd_na |
|---|---|---|---|---|---|
| tt, 27 C | 1.400 | 1.269 | 11.8 | 4.5 | 17.9 |
| ss, -40 C, res and cap high | 1.484 | 1.277 | 18.5 | 8.9 | 10.3 |
| ff, 85 C, res and cap low | 1.320 | 1.213 | 7.9 | 2.4 | 31.7 |
| ss, -40 C, res and cap low | 1.484 | 1.313 | 14.5 | 7.0 | 13.6 |
| ff, 85 C, res and cap high | 1.294 | 1.176 | 8.9 | 4.1 | 25.0 |
| ss, 85 C, res and cap high | 1.441 | 1.308 | 21.1 | 6.4 | 24.6 |
| ff, -40 C, res and cap low | 1.430 | 1.252 | 9.0 | 3.6 | 13.7 |

The first three rows and the last two are from `signoff sim signoff/meesa.toml por
--corner C [--at temp=T] --out build/run/por-... -j 1`. The two res and cap crossings are
hand-edited copies of the ss and ff run.sp, with the kit's res and cap files swapped, run
by `ngspice -b run.sp` in `build/run/por-ss-x` and `build/run/por-ff-x`.

In every run POR_N switched exactly three times on the slow run (`edges`), stayed below
0.015 x VDD from 0.5 V until release on all three ramps (`low_ratio`, `low_ratio_100us`,
`low_ratio_fast`), above 0.997 x VDD once released (`high_ratio`), and went low during the
0.9 V dip (`dip_ratio`). Every bench run takes about 5 s.

Ten mismatch samples (`--samples 10`) gave a release level of 1.386 to 1.434 V (sigma 15
mV) and 17.5 to 21.5 nA at tt, and 1.302 to 1.362 V (sigma 20 mV) and 31.0 to 36.5 nA at
ff.

Hand-run exploration decks in `build/run/por-explore` (kit corner files included as
signoff does) gave the rest. On a 10 ms ramp, release was at 1.26 to 1.42 V over the
corners and crossings. Between 0.2 and 0.5 V, POR_N stayed below 15 mV on the 1 us and 1
ms ramps. A 20 us power cut followed by a 1 us ramp gave a new reset of 7 to 19 us. A dip
to exactly 1.0 V is the slow case, since it is close to the reassert level at ff. Reset
came 5.6 to 11.2 us after the drop began, the latest at ff with res and cap high.

## Problems met on the way

**A fast drop was not caught.** With VDD falling from 1.62 to 0.9 V in 1 us, POR_N stayed
high through the whole 10 us dip at tt. The drop couples G down through the pfet gates, so
the copy pfets stay on with nearly all of VDD across them and hold B near VDD, while the
starved threshold current needs tens of microseconds to pull it down. Fix: a collapse
detector (xgp, xgn, xbk) pulls B down hard whenever G collapses. The dip is now caught
within 9 us at every corner.

**POR_N pulsed high on the 1 us ramp.** At tt, POR_N went to 1.2 V for under 100 ns when
VDD passed 1.2 V, then dropped again. The start-up pulls VBP to VSS for a moment, so every
mirror conducts hard, and the ramp couples B and BB until they pass for a supply that is
up. The delay source then charged DLY within tens of ns. Fix: DLY is held at VSS while ST
is high (xdst), and the comparison inverter has a current-source load, so that B only
drives an nfet gate.

**POR_N at 0.6 x VDD at ss, -40 C.** On the 1 us ramp, POR_N followed VDD at about 0.3 V
between 0.4 and 0.65 V, because the Schmitt trigger's pfets barely conduct there and RST
could not keep up. Fix: 18 fF from VDD to RST and from POR_N to VSS. POR_N now stays below
0.015 x VDD from 0.5 V.

**Release far above the trip.** With four 20 um units a side, the stack's gate capacitance
and the 100 fF delay capacitor made the 1 ms ramp release 130 to 210 mV above the DC trip
(1.58 V at ss). The delay of a current comparator at a few nA grows with the capacitance
it swings. Fix: two 15 um units (a third of the gate area at twice the current), 18 fF on
DLY and no capacitor on B.

**A kit bin stops ngspice at ss.** `sky130_fd_pr__nfet_01v8` and `pfet_01v8` with w=0.42
and l=20 fail the BSIM parameter check at ss ("Pclm is not positive", bin 41), and the run
is void. The block uses l=15 units.

## Use in the reference

- POR_N is an ordinary CMOS output (pfet w=1 l=0.5, lvt nfet w=0.42 l=0.5) with 18 fF of
  its own on the node. It expects one hd gate input.
- Below 0.5 V POR_N is not driven hard, but it stayed under 15 mV from 0.2 V on every
  ramp we ran.
- The idle current is 18 nA at tt and 32 nA at ff, 85 C, 1.98 V. It flows in the reference
  (two branches), the stack, the threshold device and two small current-source loads.
- The reset is asserted at once when VDD falls below the reassert level (1.18 to 1.31 V)
  and released 7 to 21 us after VDD is back above the release level.
- The reference resistor is 4.5 mm of 0.35 um res_high_po, the largest part of the
  block's area.
- The start-up capacitor kicks the reference on every rising VDD edge. Steps between
  1.62 and 1.98 V in 1 us and in 100 ns, and 20 mV of ripple at 10 kHz, left POR_N above
  0.997 x VDD at the five corners of the table (a hand-run exploration deck, not kept).
