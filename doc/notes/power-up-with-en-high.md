# Power-up with EN already high

EN was the sequencer's only reset, so a supply ramp with EN high left every flop in
whatever state its latches found. We ran the new ramp bench before the power-on reset
existed, with POR_N tied to VDD through a pfet in place of the block (a copy that was
never committed), at ss (`signoff sim signoff/meesa.toml ramp --corner ss --at
forced=0,1`, schematic).

| start | READY | VREF at 400 us | ready_error_mv |
|---|---|---|---|
| all nodes at zero | rose at 205 us, honest | 0.5987 V | 0.16 |
| forced flop states at 0.6 V | high from 29 us on | 0.121 V | 165.9 |

From forced states READY stood high with VREF at 0 V, and the bias never started,
because BIAS_EN came up high and the start-up node S is only precharged while BIAS_EN
is low. The constant-gm loop sat in its zero-current state for the whole run. The
start from zero passed, but only because ngspice settles each latch the same way
from an all-zero operating point, so it proves nothing about silicon.

The fix is the power-on reset block (`spice/meesa_por.sp`, see the power-on reset
note), whose POR_N is ANDed with EN inside the sequencer. Every flop is held reset,
BIAS_EN low and CLEAR on VREF, until the supply passes 1.29 to 1.48 V and the
block's delay has run out. S is then always precharged before BIAS_EN rises, so the
bias starts whatever the flops held. With the block in place (`signoff sim
signoff/meesa.toml ramp --corner ss,ff --at forced=0,1`, schematic):

| corner | start | POR release | READY | VREF at 400 us | ready_error_mv |
|---|---|---|---|---|---|
| ss | zero | 125.3 us | 285 us | 0.59879 V | 0.26 |
| ss | forced | 128.2 us | 285 us | 0.59879 V | 0.26 |
| ff | zero | 76.4 us | 235 us | 0.59868 V | 0.48 |
| ff | forced | 61.6 us | 215 us | 0.59869 V | 0.47 |

The ramp bench counts READY as asserted above half the supply once the supply is
above 1 V. Below about 0.6 V every logic output, READY included, sits near 0.6 VDD
whatever its state, and no logic on the chip reads levels there. Two own rows hold
the bench at ss and ff: the READY error (at most 6 mV) and the output after the ramp
(0.588 to 0.612 V).
