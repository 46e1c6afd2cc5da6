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

Run: `signoff sim signoff/meesa.toml noise --corner tt,ss,ff -j 2` (schematic), before the
circuit changes at commit 9d7de96 (`--out build/run/noise-base`) and after them at 4d0ea99
(`--out build/run/noise-vleg`).

| corner | az_uv | transfer_uv | cds_uv | array_uv | hold_uv | total_est_uv | plain_est_uv |
|---|---|---|---|---|---|---|---|
| tt, before | 781 | 454 | 838 | 167 | 19.0 | 855 | 919 |
| ss, before | 650 | 390 | 688 | 154 | 16.8 | 705 | 774 |
| ff, before | 900 | 503 | 971 | 183 | 23.1 | 988 | 1047 |
| tt, after | 400 | 241 | 436 | 167 | 19.4 | 467 | 497 |
| ss, after | 347 | 217 | 371 | 153 | 17.0 | 402 | 437 |
| ff, after | 465 | 267 | 506 | 183 | 23.5 | 539 | 567 |

## Changes

Each change is one commit. The estimate is total_est_uv from the noise bench at tt, ss and
ff after the commit. Currents are the top bench's idd_ua at tt, phase margins the loop bench's
pm_az_deg (autozero is the worse loop throughout), and o_step_mv is the top bench's O at the
hold's closing against its opening, at ss.

| commit | change | estimate tt / ss / ff | idd_ua tt | pm_az_deg tt / ss / ff | o_step_mv ss |
|---|---|---|---|---|---|
| 9d7de96 | none (bench added) | 855 / 705 / 988 | 6.15 | 69.6 / 70.3 / 70.0 | -0.33 |
| 666fcc3 | op-amp mirror degenerated, 360 kOhm a side | 649 / 539 / 756 | not rerun | 67.2 / 68.0 / 67.1 | -0.39 |
| af97cf6 | VCM capacitor 28 to 56 um square | 567 / 482 / 660 | not rerun | not rerun | -0.41 |
| 6046bbd | tail and Cc doubled, pair 40 um wide, mirror resistors halved | 499 / 426 / 577 | 7.14 | 78.8 / 77.4 / 79.9 | -0.49 |
| 4d0ea99 | VCM leg at two units into half the resistor, capacitor 80 um square | 467 / 402 / 539 | 7.40 | 78.9 / 77.4 / 80.0 | -0.51 |

The mirror was the largest term because the kit's nfet makes about four times the pfet's
channel noise at the same current (a `.noise` run on single devices at 0.5 uA gave 3.0e-25
A^2/Hz for the w = 8, l = 2 nfet and 0.8e-25 for the pair's pfet). Resizing it to w = 2, l =
8 cut its gm by 40 % but its noise power by less than 20 %, so it is degenerated instead.
The VCM capacitor is limited by start-up. VCM charges from zero through its own source, so
its start is bound by slewing (C VCM / I). In a copy of the startup bench with a tenth of a
millivolt as the band, VCM settled 19 us after BIAS_EN at ss with 1.6 pF, 28 us with 6 pF
and 59 us with 13 pF on one unit, and 28 us with 13 pF on two units into half the resistor.

Other costs, from the schematic: the bias start-up (`signoff sim signoff/meesa.toml startup
--corner tt,ss,ff`) reads 9.8 us at ss, against 9.5 us before. The startup bench still loads
VBP with 20 units, and with the 24 that the op-amp's larger tail now hangs on VBP a copy of
it reads 11.2 us. The op-amp bench (`signoff sim signoff/meesa.toml opamp --corner
tt,ss,ff`) reads an A0 of 94 dB at tt against 83 dB before, but 77 to 80 dB at the 0.3 V and
1.0 V ends of the output range at tt and ff, against 80 to 85 dB before (about 60 dB at ss,
before and after). The top bench reads 13.2 clock periods of settling at ss (17.8 before), a
ripple of 0.43 mV at ss and 0.48 mV at ff, and 9.95 uA at ff against 8.27 uA before. No row
reads the current at ff, and the 8.27 uA comes from the final ff deck run on the first
circuit's cells. The tc bench reads 16.9, 18.5 and 16.5 ppm/C and the line bench 0.96, 0.97
and 1.05 mV at tt, ss and ff. The mc bench (`signoff sim signoff/meesa.toml mc --corner tt
--samples 30`) reads a sigma of 1.52 mV against 1.36 mV in the last CI run. New devices
change every sample's draws, and the difference is within the spread of a 30-sample sigma
(about 13 %).

## What is left

After the changes the estimate is 467 uV rms at tt and 539 uV at ff, about 1.6 and 1.8 times
the 0.3 mV budget. In the final runs at tt the groups give, plain and referred to VREF:

| group | autozero | transfer |
|---|---|---|
| op-amp second stage and Rz | 213 | 38 |
| bias core through VBP, xmn1 the largest | 212 | 182 |
| input pair | 179 | 89 |
| VCM leg | 147 | 107 |
| mirror and its resistors | 124 | 63 |
| core | 119 | 118 |

The second stage and Rz reach X above the autozero loop's unity gain, through az into the
array, much as a resistor's noise into Ctot would, so more current or Cc does little for them.
A 13 pF capacitor from VBP to VDD brings the estimate to 431 uV at tt, but VCM then takes
56 us to settle at ss, so it was not added. Meeting 0.3 mV needs a change of architecture,
such as an averaging hold after READY, which waits until the specification is built.
