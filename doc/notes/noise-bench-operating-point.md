# Noise bench in the bias's zero-current state

After the supply and noise work were merged, the noise bench at ss printed 2.4 uV for the
transfer's term and 8.7 uV for the hold's, against 386 and 17 uV that a hand-run copy of
the same deck gave (`signoff sim signoff/meesa.toml noise --corner ss`, schematic).

Cause: the sign-off run's start-up file selects ngspice's HSPICE-compatible mode, and in
that mode the transfer's operating point at ss landed in the constant-gm loop's state with
no current (VCM at 2 mV, VBP at 1.36 V). The hand-run copy had been run without that file.
The guesses on VBP and the bias block's NA alone did not hold the solution.

Fix: the guesses now cover VBPC and VCM as well, in the noise bench, the loop bench and the
preset fixture, and the noise bench solves the operating point of each configuration
itself, prints VCM and stops with an error when VCM is below 0.2 V. The bench then read
386 uV for the transfer at ss, as the hand run had.
