* MEESA with its supplies, clock, enable and setting drivers, and the ADC's load
* The fixture drives clks and the deck drives ens.

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* clock and enable through kit buffers on their own supply
XCLKD clks 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
XEND ens 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
.include $ROOT/benches/include/settings.inc

XTOP vdd 0 clk en level quiet trim4 trim3 trim2 trim1 trim0 vref ready meesa_top
CLOAD vref 0 2p
