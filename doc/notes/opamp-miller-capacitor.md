# Op-amp output short of its final value at the hold's closing, slow corner

The op-amp was first drawn with a 5 pF Miller capacitor, sized for the sampled-noise
estimate of the design review (the op-amp's noise frozen on X when autozero opens).
The top bench at ss (`signoff sim signoff/meesa.toml top --corner ss`, schematic)
then printed O at the hold's closing about 3 mV short of its value at the hold's
opening, and the held output followed it.

Cause: the unity-gain frequency is gm1/Cc, so 5 pF gave about half of the 436 kHz
that the loop bench reads at tt with 2.6 pF, and less at ss, where the first stage's
transconductance is lower. O jumps when o34 closes (about half a volt by the design
review's estimate for the hold case) and then settles with the transfer loop's time
constant; with 5 pF, 20 us was not enough at ss.

Fix: Cc of 2.6 pF (a 36 x 36 um MIM); the loop bench reads a unity gain of 436 kHz in
autozero at tt. The same bench at ss
then printed o_step_mv of -0.32 mV and settling in 17.7 clock periods; the loop bench
read 69.7 deg in autozero and 97.6 deg in transfer at tt, and 70.5 and 97.0 deg at
ss, in runs made before every op-amp device had its junction areas (the CI run now
reads 69.6 deg at tt). The smaller Cc raises the sampled-noise estimate (kT/Cc scaled from the review's
0.6 mV rms at 1.5 pF gives about 0.46 mV rms at 2.6 pF, a hand estimate, not a run);
the `.noise` estimate belongs to the datasheet and is on the open-items list.
