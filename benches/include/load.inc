* ADC-like load on VREF, for a deck that sets load, load_ff, load_at and cycle
* Once a cycle, from load_at, a transmission gate of near-minimum kit devices joins VREF
* to load_ff for 2 us; 10 us later an nfet clears the capacitor to VSS for 2 us. VMLOAD
* carries the charge drawn from VREF. With load = 0 the join is 1e18 Ohm, so the load
* stays off VREF and the deck's other figures stay as they were.
VLOADDRV load_vdd 0 {vdd}

VLOADS loads 0 PULSE(0 {vdd} {load_at} 2n 2n 2u {cycle})
XLOADD loads 0 0 load_vdd load_vdd load_on sky130_fd_sc_hd__buf_2
XLOADI load_on 0 0 load_vdd load_vdd load_onb sky130_fd_sc_hd__clkinv_1
VCLEARS load_clears 0 PULSE(0 {vdd} {load_at + 10u} 2n 2n 2u {cycle})
XCLEARLD load_clears 0 0 load_vdd load_vdd load_clear sky130_fd_sc_hd__buf_2

VMLOAD vref load_join 0
RLOADJOIN load_join load_in {load > 0.5 ? 1 : 1e18}
XLOADSW load_in load_cap load_on load_onb load_vdd 0 meesa_tg nw=0.42 nl=0.15 pw=0.42 pl=0.35
XLOADCL load_cap load_clear 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
CLOADADC load_cap 0 {load_ff*1f}
