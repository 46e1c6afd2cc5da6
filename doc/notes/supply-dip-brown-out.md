# Supply dips above the reset level

## What was seen

The review's dip case (VDD from its corner value to 1.35 V for 20 us, EN high) moved VREF
by 6.4 mV at ss with READY high, because the power-on reset does not fire there. We swept
the depth with the dip bench at ss (-40 C), schematic view, with BOR_N still tied to
POR_N, and read the largest change of VREF after the dip with READY high:

| depth (V) | 1.58 to 1.45 | 1.42 | 1.39 | 1.36 | 1.33 | 1.30 |
|---|---|---|---|---|---|---|
| level 0, mV | 0.43 | 0.76 | 1.77 | 4.40 | 10.8 | 23.4 |
| level 1, mV | 4.1 | 4.5 | 6.9 | 11.0 | 17.5 | 29.3 |

The level-0 floor of 0.43 mV and the level-1 floor of 4.1 mV are the settling from the
preset state, the same at every depth. The power-on reset did not fire at any of these
depths at ss. At ff (1.98 V, 85 C) VREF held within 1 mV down to 1.35 V, and from 1.25 V
the reset fired on the supply's return.

## Cause

The leg that sets the cascode gate VBPC (a diode-connected pfet, w = 0.5, l = 20 um, at
the unit current) needs about 1.45 V at every corner, the most of any leg in the
reference. Below that VBPC sits at VSS, the leg's nfet leaves saturation and the source
cascodes lose their headroom, so the 8I and I currents and VBE(8I) move. In the 1.33 V run
VBPC fell to 16 mV and the sampled VBE(8I) was 1.7 mV low. The bias start-up was also
one-shot, so a dip deep enough to stop the constant-gm loop would have left it stopped
with BIAS_EN high.

## Fix

A brown-out detector (`spice/meesa_bor.sp`) copies the VBPC leg's current with an
identical pfet on the same gate and compares it with one source unit on VBP. It pulls
BOR_N low once the leg carries less than three quarters of the unit current, and releases
it above six sevenths. The sequencer clears the count of complete updates while BOR_N is
low, and READY falls with it. On a slow ramp of the bias block alone (bor bench,
schematic) BOR_N falls at 1.405 to 1.415 V and rises at 1.458 to 1.461 V over tt, ss and
ff, so it trips about 60 mV above the 1 % point at ss and releases 140 mV below the
smallest specified supply.

The bias start-up is re-armed by a weak pull-up on S (16 long pfets in series, about
45 nA at tt) that the running loop's xsd overpowers. The startup bench stops a second
bias copy for 2 us with BIAS_EN high. It restarts at every corner (restart_ratio 1.000).

## Runs

The dip bench at ss and ff, 20 us at 1.35 V and at 1.0 V (`make dip`, schematic), now
keeps READY low through every dip. The largest VREF error with READY high is 0.31 to
0.44 mV, VREF is back within 0.1 mV of its value before the dip, and the bias current after
the dip is within 0.01 % of before. At ss and 1.35 V VREF still moves 6.5 mV, with READY
low, and READY returns after two complete updates, 153 us after the supply.

## Two simulation traps on the way

A pfet on N gated by BIAS_EN, the first way of holding N high with the bias off, cut
ngspice's step to about 0.2 ns from the first clock edge on. A 25 us run took longer than
a whole 475 us run without the detector, and every dip run hit the 30-minute limit. Any
device in the detector on BIAS_EN did the same, while the bias block's own enable
inverter does not. We did not find the cause in the solver, and the leaker with its gate
on VDD runs at the usual speed.

The ramp bench from zero at ss then read a READY error of 600 mV. As the bias started,
BOR_N went low for about 2 us and rose again within one step, and the count flop that
it had just cleared came out of reset set, so READY rose with VREF at 0 V. This is the
kit-cell trap of the ngspice notes on an asynchronous clear. A 20 fF load on BOR_N, of the
order of its wire to the sequencer, gives the edge a slope that the solver follows, and
the same run then reads 0.21 mV.
