* MEESA whole-circuit fixture
* Clock edges every 5 us from 5 us; the deck drives ens.

VCLKS clks 0 PULSE(0 {vdd} 5u 2n 2n 5u 10u)

* timestep ticks
* The kit's cell netlists carry no parasitic capacitance, so ngspice can step
* across a flop's transition and settle its latch in the wrong state. These
* unconnected sources put breakpoints 0.5 to 16 ns after every clock edge, which
* keeps the steps short while the sequencer switches; without the first, at ff the
* hold flop took its input at rising edges. trtol=1 in the sign-off configuration
* does the rest.
VTICKC tickc 0 PULSE(0 1 5.0005u 0.5n 0.5n 0.5n 5u)
RTICKC tickc 0 1meg
VTICKA ticka 0 PULSE(0 1 5.003u 1n 1n 1n 5u)
RTICKA ticka 0 1meg
VTICKB tickb 0 PULSE(0 1 5.007u 3n 3n 3n 5u)
RTICKB tickb 0 1meg
