# READY on a wrong output at the slow corner

In the top bench at ss (1.62 V, -40 C) READY rose at 135 us while VREF held
0.634 V, 5.7 % high, until the third update at 180 us. The settling row still
passed, because it takes the later of READY and VREF's last entry into 1 %.
(`signoff sim signoff/meesa.toml top --corner ss`, schematic, before the fix.)

A copy of that run that wrote the waveforms showed two causes, one after the other.

**Cycle 1 sampled an unsettled loop.** BIAS_EN rose at P1 of cycle 1 (15 us), and
az only closed at P1's falling edge (20 us), because its falling-edge half is set in
P5 and there was no P5 before the first cycle. At the sampling instant (30 us) the
bias had just started, VCM was still 2 mV off, and O was slewing up from 0 V, so X
sat at 0.539 V against VCM's 0.467 V. The first update held 0.059 V.

**An update that starts far from O does not settle in its window.** The second
update closed the hold with VREF 0.54 V below O. O was pulled away, X with it
through C3 and C4, and the transfer loop (a time constant of about 3 us at ss) had
not recovered when the hold opened 10 us later: VREF held 0.634 V.

The fix is in the sequencer. After EN has passed the synchroniser, BIAS_EN rises and
P1 is held for two extra periods, so az is closed for 30 us and the sample is taken
35 us after BIAS_EN. READY still waits for the second hold update: the first starts
from the cleared output and can end several percent off, the second starts within
that of O and settles. Measured after the fix, in the same bench at ss:

| instant | VREF | from final |
|---|---|---|
| X at the first sample (50 us) | 0.4669 V, VCM 0.4668 V | |
| after update 1 (90 us) | 0.6427 V | +44 mV |
| after update 2 (150 us) | 0.5987 V | 0.0 mV |
| READY | 155 us, 15.2 periods from EN | |

The top bench now prints `ready_error_mv`, the largest |VREF - final| while READY is
asserted, held to 6 mV at every corner by an own row. It read 0.156 mV at ss and
0.323 mV at tt (`signoff sim signoff/meesa.toml top --corner ss` and `--corner tt`,
schematic). The two periods cost two periods of settling: 15.2 periods from EN at
ss, against the limit of 25.
