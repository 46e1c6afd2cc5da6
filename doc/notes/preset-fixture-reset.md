# Preset fixture cleared by the power-on reset

The first whole sign-off run with the power-on reset in place (`.ci/run` on a fresh clone,
schematic) read tc at 171.6 ppm/C at tt and 239.9 ppm/C at ss, a mismatch sigma of
2.70 mV and a line figure of 1.68 mV at ff. The sign-off tool noted that the tc, mc and
line runs had reached their operating points only through ngspice's transient fallback.

A copy of the tc deck at tt, -40 C, that wrote its waveforms showed VREF at 0 V and VBP at
VDD at the start of the run: the preset running state was gone. The operating point had
failed at -40 C, and ngspice's fallback finds one by ramping the supplies from zero. The
power-on reset saw that ramp as a power-up and reset the sequencer, which cleared VREF and
turned the bias off. The reference then restarted from scratch and the two cycles of the
short benches were not enough, so the figures depended on where each run happened to be.

Fix: the preset fixture sets the power-on reset's output, its delay node and its trigger
as released, by initial conditions beside those of the flops. The operating point then
converges directly at every temperature, and no short bench falls back. With the fix tc
reads 19.9, 19.1 and 22.1 ppm/C and line 0.36, 0.30 and 0.44 mV at tt, ss and ff
(`signoff sim signoff/meesa.toml tc line --corner tt,ss,ff`, schematic).
