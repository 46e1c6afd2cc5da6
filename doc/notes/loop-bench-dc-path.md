# Loop bench railed in transfer

The loop bench breaks the op-amp's loop at its output and needs a DC path from O to X
for the transfer's operating point, since X is otherwise set only by capacitors. The
first bench used 1 TOhm, to keep the path's pole far below 1 Hz. The transfer's
operating point then had the op-amp railed and the phase margin read nonsense.

Cause: 1 TOhm is 1 pS, no stronger than ngspice's default gmin of 1 pS from every
junction to ground, so X was pulled towards ground as much as towards O.

Fix: 1 GOhm. Into about 6 pF on X its pole sits near 26 Hz, four decades under the
unity-gain frequency, and the operating point is the running one. The bench
(`signoff sim signoff/meesa.toml loop`, schematic) then read 69.7 deg (autozero) and
97.6 deg (transfer) at tt, before every op-amp device had its junction areas.
