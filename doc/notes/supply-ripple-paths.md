# Supply ripple on the held output

Each cycle's charge goes to O in one transfer. Whatever moves with VDD between the sampling instant (az opens at P2 fall) and the hold's opening (P5 fall, 40 us later) and is not sampled reaches VREF multiplied by about Ctot/C34 = 6.2. For the pnp's current the factor is C1/C34 = 4.7, because C1 sees VBE(8I) at sampling and VBE(I) at the end. A slow change of VDD cancels, as the line bench shows, but ripple does not. The supply bench (`benches/supply.sp`) puts 20 mV peak on VDD at 10 and 12.5 kHz, starts from the preset fixture and prints the peak-to-peak of the held output over the five updates after the first (`held_ptp_mv`, read 4 us after each hold opening). VDRV stays clean, because the clock and enable come from the chip's logic.

| corner | 10 kHz before | 12.5 kHz before | 10 kHz after | 12.5 kHz after |
|---|---|---|---|---|
| tt | 2.35 mV | 2.38 mV | 0.077 mV | 0.093 mV |
| ss | 1.71 mV | 2.39 mV | 0.137 mV | 0.161 mV |
| ff | 2.20 mV | 2.24 mV | 0.054 mV | 0.086 mV |

Runs: `signoff sim signoff/meesa.toml supply --corner tt,ss,ff --at ripple_hz=10e3,12.5e3 -j 2`, schematic, on the old circuits (before) and on the circuits of this change (after).

## Finding the paths

We ran hand copies of the supply deck with the ripple on one block's supply only (through the 0 V ammeters in `meesa_top`), and a copy without ripple. For every update we split the change of O at the hold's opening into a VCM term, an op-amp term (X minus VCM), the two pnp terms (E at sampling and at the end) and a rest, from the charge balance on X. The rest is what the balance does not hold, such as switch charge that depends on VDD. AC runs of the loop deck with the AC source on VDD gave each node's supply gain.

| ripple on (tt, 10 kHz, before) | held peak-to-peak |
|---|---|
| every supply | 2.35 mV |
| bias, op-amp and core | 2.41 mV |
| sequencer only | 0.06 mV |
| hold only | under 1 uV |

The bias, op-amp and core share VBP and VBPC, which are referred to VDD, so they were not split further by supply. The terms over the updates at tt and 10 kHz were 3.8 mV peak-to-peak from VCM, 1.2 mV from the pnp's two terms together (of opposite sign to VCM's), 0.14 mV from the op-amp and 0.13 mV of rest.

## Bias current following VDD

The constant-gm pair (`nfet_01v8`, L = 2 um, weak inversion) has an Early voltage of only about 5.5 V, and the drain of xmn2 sat on VBP, which follows VDD. The bias current moved by about 13 %/V. VDD minus VBP moved by 1.0e-2 V/V and VCM by 8.3e-3 V/V at tt from 1 kHz up, and the core's sources moved with them (0.26 % of current for 20 mV).

Fix: low-threshold NMOS cascodes (xmc1, xmc2) hold both drains of the pair at about 0.14 V. Their gate is NA2, which sits I x 400 kOhm above NA. That is about 0.1 V, PTAT and independent of the resistor corner, so xmn2 stays out of triode and xmc2 still has 0.2 V at ss. The VCM leg's source is cascoded from VBPC like a core unit. A level shift from NA alone (no resistor) left xmn2 at 0.06 to 0.08 V, in triode, and removed only 90 % of the path. At tt, VDD minus VBP now moves by 4.2e-4 V/V at 1 kHz and 7.4e-4 V/V at 10 kHz, and VCM by 6.5e-4 V/V at 10 kHz. The rise with frequency is capacitance from VBP to ground against the diode's 1/gm. The VCM term fell to 0.27 mV peak-to-peak at tt.

The bias current is 3 % lower at tt (0.2426 against 0.2508 uA), because xmn1 and xmn2 no longer have unequal drain voltages. VREF at tt moved from 0.59986 to 0.59946 V, and the average supply current from 6.15 to 5.99 uA.

The current also rises less with temperature, 1.391 times from -40 to 85 C against 1.433 before (bias block alone at tt, hand run), and VBE(8I) follows it. Hand-run copies of the tc deck at tt with only the bias changed moved VREF by -0.10 mV at -40 C and -0.65 mV at 85 C, which is k x VT x ln of the current ratio at each temperature. The tc bench now reads 19.95, 19.13 and 22.10 ppm/C at tt, ss and ff (16.7, 17.6 and 16.3 before), inside both tc rows. The op-amp change alone moved tc by less than 0.2 ppm/C. We think the old current's extra rise came from xmn2's drain sitting 0.12 V above xmn1's, the same mismatch that followed VDD, because the cascoded variants tried with less drain voltage on xmn2 rose less (1.334 to 1.393 times). The pnp bench (`signoff sim signoff/meesa.toml pnp --corner tt`) now puts the zero-TC gain at 9.771 instead of 9.722, so C1 of 205 units rather than 204 would suit the new bias (21 x 9.771 = 205.2) and raise VREF by about 1.3 mV. The counts are left as they are in this change.

## Op-amp tail in triode at ss

With the bias fixed, the supply bench at ss got worse (3.97 and 4.20 mV). The standard-threshold input pair needed 1.10 V of gate-source voltage at ss and -40 C, so TAIL sat at 1.565 V with VCM at 0.467 V, leaving 55 mV across the tail source at 1.62 V. In triode the tail current follows VDD, so the op-amp's offset moved by 2.6e-3 V/V of VDD at 1 kHz in autozero. The tail's gate capacitance to TAIL also coupled VDD into VBP (7.9e-3 V/V at 10 kHz). Before the bias fix this path and the VCM path partly cancelled at ss, which is why ss read lower than tt. The same fault cost the op-amp its gain at the low end of its output range at ss (58.6 dB in the op-amp bench).

Fix: a low-threshold input pair (`pfet_01v8_lvt`), which leaves 0.47 V across the tail at ss. With W/L of 20/2 it lost 6 to 8 dB of gain at tt and ff, because the pair's own output resistance is lower, so the pair is 40/8. The op-amp bench (VCM at 0.45 V) now reads A0 of 80.7, 81.3 and 79.0 dB at tt, ss and ff (82.6, 83.0 and 81.8 dB before). The op-amp term of the supply split is 6 uV peak-to-peak at ss. The top bench at ss now reads 13.2 periods of settling (17.8 before), which is READY's own time. We have not checked which update first lands within 1 %, but the op-amp no longer starts from a starved tail.

## Sampled noise

The op-amp's noise on X in autozero, `.noise` from 5 kHz up on the loop deck's autozero state, was 153.0 uV rms at tt and 124.3 uV at ss before. The new input pair raised it at ss, so VCM's capacitor grew from 28 x 28 to 44 x 44 um (about 3.9 pF). With both changes it reads 146.8 uV at tt and 120.9 uV at ss. This is a hand run, not a bench, and gives no sampled-noise estimate by itself. The design as merged takes the noise work's VCM leg instead, two units each cascoded from VBPC as here, into half the resistor, with an 80 um capacitor (note on the sampled-noise estimate). The supply bench then read 0.069 and 0.087 mV at tt, 0.133 and 0.181 mV at ss and 0.043 and 0.066 mV at ff (`signoff sim signoff/meesa.toml supply --corner tt,ss,ff`, schematic).

## What is left

| term, peak-to-peak over updates 2 to 6, 10 kHz | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| VCM | 3.78 mV | 0.27 mV | 5.57 mV | 0.36 mV |
| pnp current, both terms | 1.24 mV | 0.09 mV | 1.77 mV | 0.12 mV |
| op-amp (X minus VCM) | 0.14 mV | 0.01 mV | 0.92 mV | 0.01 mV |
| rest of the charge balance | 0.13 mV | 0.10 mV | 3.09 mV | 0.11 mV |
| held output | 2.35 mV | 0.077 mV | 1.71 mV | 0.135 mV |

The terms partly cancel, so the held output moves less than the VCM term alone. The sequencer's supply (switch drive levels, so az's channel charge at the sampling instant) gives 0.06 mV of the rest at tt, and the hold's supply nothing. Rippling VDRV as well changes the tt figure by 1 uV. These are hand-run copies of the supply deck, 20 mV peak at 10 kHz, schematic.

`make ripple-sweep` records the held output from 1 to 100 kHz at tt (`doc/ripple-sweep.csv`, made again on the extracted core once the core was drawn). It stays at 0.11 mV or less up to 12.5 kHz and grows with frequency to 0.18 mV at 15 kHz, 0.35 mV at 40 kHz and 0.44 mV at 90 kHz (on the schematic before the core was drawn: under 0.1, 0.14, 0.29 and 0.38 mV), where VBP's capacitance to ground takes over from the bias current's own supply gain. At 40 kHz, before the merge and outside CI, ss read 0.47 mV and ff 0.22 mV (`signoff sim signoff/meesa.toml supply --corner ss,ff --at ripple_hz=40e3`). At the multiples of 16.67 kHz every update sees the same ripple phase and the held output does not move, so those points are labelled synchronous. At 8.33, 25 and 75 kHz the updates alternate between two phases, and the figure depends on where they fall.

The loop bench solves a fresh operating point for each AC analysis. With the new input pair, its transfer case at ss landed in the bias's state with almost no current (VBP at 0.98 V) and printed 64 deg from a crossing at 1.6 Hz. It now has the same operating-point guesses on VBP and NA as the preset fixture.
