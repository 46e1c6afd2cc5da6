* MEESA whole-circuit fixture
* Clock edges every 5 us from 5 us, EN at 3 us, so P1 of cycle n starts at
* 15 us + (n - 1) x 60 us.

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}
VCLKS clks 0 PULSE(0 {vdd} 5u 2n 2n 5u 10u)
VENS ens 0 PULSE(0 {vdd} 3u 2n 2n 1 2)

* clock and enable through kit buffers on their own supply
XCLKD clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
XEND ens 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

XTOP vdd 0 clk en vref ready meesa_top
CLOAD vref 0 2p

* timestep ticks
* The kit's cell netlists carry no parasitic capacitance, so ngspice can step
* across a flop's transition and settle its latch in the wrong state. These
* unconnected sources put breakpoints 3 to 16 ns after every clock edge, which
* keeps the steps short while the sequencer switches. trtol=1 in the sign-off
* configuration does the rest.
VTICKA ticka 0 PULSE(0 1 5.003u 1n 1n 1n 5u)
RTICKA ticka 0 1meg
VTICKB tickb 0 PULSE(0 1 5.007u 3n 3n 3n 5u)
RTICKB tickb 0 1meg
