# Sampled-noise estimate

The reference freezes noise twice in every cycle. When az opens at P2 fall, the charge on X
is frozen with the noise of the op-amp, VCM, the array's switches and the pnp, and it reaches
VREF multiplied by Ctot/C34. When the hold opens at P5 fall, 40 us later, VREF is frozen with
the transfer loop's own noise and the hold switch's. ngspice has no periodic noise analysis
and its devices are silent in transient, so the `noise` bench (`benches/noise.sp`) builds an
estimate from two `.noise` runs, one in each static configuration, through the real bias
block, switches, capacitor array and hold. Every figure here is that estimate, in uV rms at
VREF, from the schematic. It is not a measurement and the datasheet must say so.

## Method

The autozero run closes az, e2, g34 and hi. Its output is not X itself but the charge that
az freezes on X, referred to VREF:

    q = (Ctot/C34) v(X) - (C1 v(E) + C2 v(C2L) + C34 v(C34F)) / C34

A behavioural source only observes this sum. Noise on a bottom plate counts as much as noise
on X, and charge that only moves between X and a plate through a switch's resistance does not
count. The difference is large in practice. The plain noise on X was still rising at 1 GHz
(163 uV on X at tt from 1 Hz to 10 GHz, from the series resistances of the devices on X),
while q was within 0.5 % of its total at 10 MHz. The design review's 137 uV was the noise on
X above 5 kHz, so it is not directly comparable with the terms below.

The transfer run closes g2, o34 and the hold, and its output is VREF. Ctot/C34 is read from
its AC gain from VCM to VREF at 1 kHz and printed as `ratio` (6.28 at tt).

Each spectrum is split by device into three groups: the core (the array's switches, the pnp
and its sources and dump), the hold, and everything else (the op-amp and the bias block with
VCM). The op-amp's and the bias block's noise enters both instants through the same input, so
we combine their two spectra as

    S = S_az + S_tr - 2 sqrt(S_az S_tr) cos(2 pi f T),   T = 40 us

Below both loops' bandwidths, where the two spectra are equal, this is the usual weight 4
sin^2(pi f T) on the spectrum. Well above, it is the plain sum, because the cosine averages
out. The phase difference between the two loops is ignored. A check with the two loops'
complex gains from AC runs in both configurations, for a source at the op-amp's input, moved
the combined figure by under 0.1 % at tt. The core's and the hold's devices are not the same
at the two instants (az, e2 and g34 against g2, o34 and the hold switch), so they add
plainly. The bench also prints the plain sum of both runs.

The band is 1 Hz to 10 GHz at 20 points a decade. The top decade holds under 0.05 % of the
total, and a run from 0.1 Hz to 100 GHz at 80 points a decade moved the total at tt by 0.1 %.
The plain figures include flicker noise from 1 Hz and grow slowly if the band starts lower,
while the weighted total does not.

Figures that no bench prints come from copies of a bench's `run.sp` under `build/run/`,
changed as stated and run with `ngspice -b`.

The kit's `res_high_po` is built from ngspice resistors with a sheet-resistance model, and
they do make thermal noise in `.noise` (the VCM resistor alone gave 156 uV at VREF in the
first autozero run at tt).

The kT/C terms are not the textbook ones added on top. The switches are in both runs, so
their noise arrives as the circuit shapes it. The az switch sits inside the autozero loop,
which holds X below its unity gain, so the core's devices give 119 uV at tt in the autozero
run against sqrt(kT Ctot)/C34 = 164 uV for a plain switch into Ctot. The hold switch gives
19 uV on VREF at tt, against 29 uV for kT/C on the hold capacitor and the 2 pF load alone.

## Figures

| figure | term |
|---|---|
| az_uv | (a) op-amp and bias in autozero, plain |
| transfer_uv | (b) op-amp and bias in transfer, plain |
| cds_uv | (a) and (b) combined as above |
| array_uv | (c) the core's devices, both runs, plain |
| hold_uv | (d) the hold's devices in transfer |
| total_est_uv | root-sum-square of cds_uv, array_uv and hold_uv |
| plain_est_uv | plain sum of both runs |

The circuit as it stands (the supply work's cascoded bias and low-threshold op-amp pair, the
two-unit VCM leg with its 80 um capacitor, the doubled array, and the op-amp's tail at six
units that the crossings note explains), run `make noise` on commit 95e2258, schematic,
estimate:

| corner | az_uv | transfer_uv | cds_uv | array_uv | hold_uv | total_est_uv | plain_est_uv |
|---|---|---|---|---|---|---|---|
| tt | 717 | 453 | 768 | 158 | 20.9 | 784 | 863 |
| ss | 586 | 392 | 624 | 147 | 18.7 | 641 | 721 |
| ff | 851 | 513 | 914 | 170 | 24.3 | 930 | 1008 |

The first circuit read 855, 705 and 988 uV in the same bench, and the circuit before the
six-unit tail 781, 645 and 917 uV.

## What was tried

Each change below was first made on the first circuit, one at a time. The estimate is
total_est_uv at tt, ss and ff after the change, idd_ua the top bench's current at tt, and the
phase margins the loop bench's autozero figure.

| change | estimate tt / ss / ff | idd_ua tt | pm tt / ss / ff |
|---|---|---|---|
| none, first circuit | 855 / 705 / 988 | 6.15 | 69.6 / 70.3 / 70.0 |
| op-amp mirror degenerated, 360 kOhm a side | 649 / 539 / 756 | not rerun | 67.2 / 68.0 / 67.1 |
| VCM capacitor 28 to 56 um square | 567 / 482 / 660 | not rerun | not rerun |
| tail and Cc doubled, pair 40 um wide, mirror resistors halved | 499 / 426 / 577 | 7.14 | 78.8 / 77.4 / 79.9 |
| VCM leg at two units into half the resistor, capacitor 80 um square | 467 / 402 / 539 | 7.40 | 78.9 / 77.4 / 80.0 |

The supply-ripple work needed a low-threshold input pair, because a standard pair left the
tail in triode at ss (see the note on the supply-ripple paths). With that pair the op-amp
changes above no longer fit. The degenerated mirror raises the first stage's output by its
drop, and the low-threshold pair's source sits lower at ff, so the pair ran out of room there.
The op-amp bench read 42 dB of gain at the low end of the output range at ff with 180 kOhm a
side, and 40 dB with the doubled tail and 90 kOhm, against 76 dB without degeneration. A
doubled tail and Cc without degeneration read 719, 591 and 863 uV for 1 uA more at tt and 67
dB at the low end at ff. So the op-amp keeps its first-cut tail, Cc and mirror, and only the
VCM leg was taken: two units, each cascoded from VBPC, into half the resistor, with an 80 um
capacitor (about 13 pF). VCM then settles 28 us after BIAS_EN at ss, inside the 35 us that
the warm-up leaves before the first sample.

The mirror was the largest term because the kit's nfet makes about four times the pfet's
channel noise at the same current (a `.noise` run on single devices at 0.5 uA gave 3.0e-25
A^2/Hz for the w = 8, l = 2 nfet and 0.8e-25 for the pair's pfet). Resizing it to w = 2, l =
8 cut its gm by 40 % but its noise power by less than 20 %. The VCM capacitor is limited by
start-up, because VCM charges from zero through its own source: in a copy of the startup
bench with a tenth of a millivolt as the band, VCM settled 19 us after BIAS_EN at ss with
1.6 pF, 28 us with 6 pF and 59 us with 13 pF on one unit, and 28 us with 13 pF on two units.

## What is left

The estimate is 784 uV rms at tt and 930 uV at ff, about 2.6 and 3.1 times the 0.3 mV
budget. The largest groups on the first circuit's op-amp were the mirror, the second stage
with Rz (which reach X above the autozero loop's unity gain, through az into the array), the
bias core through VBP and the input pair. A 13 pF capacitor from VBP to VDD took the
estimate from 467 to 431 uV at tt on the changed op-amp, but VCM then took 56 us to settle at
ss, so it was not added. Meeting 0.3 mV needs a balanced degenerated op-amp that keeps its
room at ff, or a change of architecture such as an averaging hold after READY, which waits
until the specification is built.
