# Noise bench: the two instants disagreed in the bottom decades

The noise bench combines the op-amp's and the bias block's spectra at the two instants,
relying on the fact that the two are equal at low frequencies, where both loops simply
follow VCM. In the first version, built on the loop bench's 1 GOhm from O to X, they were
not. Between 1 and 100 Hz at tt the autozero run gave 163 uV at VREF and the transfer run
45 uV, so the double-sampling sum kept 123 uV in that band, which should cancel almost
entirely.

Cause: in transfer, X is held only by capacitors, and the 1 GOhm path into about 6 pF puts a
pole near 26 Hz. Below it, the transfer's gain from VCM to VREF falls from Ctot/C34 to one.
The same path also read Ctot/C34 at 1 kHz as 6.20 instead of 6.27.

Fix: 1 TOhm with ngspice's gmin lowered to 1 fS in the bench's control section, which puts
the pole near 0.03 Hz, and `noisy=0` on it, because no such resistor is on the chip. At
1 TOhm with the default gmin the op-amp railed (see the note on the loop bench's DC path).
The same band then gave 163 and 167 uV and the sum kept 4 uV. The figures are from a copy of
the noise deck in `build/run/noise-explore`, run with `ngspice -b` at tt.
