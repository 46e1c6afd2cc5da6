# Two misleading readings in the top bench

**C2's plate against E read exactly zero.** `c2l_error_mv` printed 0 at every
corner. ngspice's `meas` keeps seven significant digits, and at the sampling
instant the two node voltages agree to more than that, so their difference was
lost. Fix: the bench takes the difference as one vector and measures that. It
then reads 0.004 uV at tt, -0.014 uV at ff and -0.021 uV at ss (`signoff sim
signoff/meesa.toml top`, schematic), printed in microvolts as `c2l_error_uv`.

**X seemed to drift by 0.7 mV while it held its sample.** The first window ran
from the sampling instant (P2 fall) to P3 fall. At P3 rise e2 and g34 open, and
their channel charge moves X through the floating bottom plates, which changes
X's voltage but not its charge. With the window cut at P3 rise the figure was
still 44 uV at tt. A run that read X at several instants showed that it moves
about 40 uV in the first microsecond after az opens, while az's channel charge
shares out, and less than 1 uV in the four microseconds after. Fix: the window
runs from 1 us after the sampling instant to P3 rise. `x_drift_uv` then reads
0.6 uV at tt, 0.4 uV at ff and under 0.1 uV at ss, inside the 20 uV leakage
budget.
