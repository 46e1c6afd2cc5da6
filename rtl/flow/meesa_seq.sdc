# Sequencer constraints, for the stock flow and for the corner timing after it

current_design meesa_seq

# clock
# The chip's 100 kHz clock is constrained at 120 kHz, the fastest that the transistor benches
# have been run at. Both edges launch and capture, so the duty cycle is left at one half.
set period 8333.333
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derates on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set switches [get_ports {az az_b e2 e2_b hi hi_b g2 g2_b g4 g4_b o4 o4_b t4 t4_b t3 t3_b t2 t2_b t1 t1_b t0 t0_b hold hold_b samp samp_b share share_b clear bias_en}]
set_load 0.005 $switches
set_load 0.005 [get_ports ready]

# asynchronous inputs
# EN, the power-on reset and the brown-out level have no relation to the clock and reach the
# flops only through their clear pins, and READY through its gate. The input delay is zero
# because the bound below counts from the pin.
set asynchronous [get_ports {en por_n bor_n}]
set_input_delay 0 -clock clk $asynchronous

# Exception: recovery is replaced by a bound. The clear must reach every flop within 50 ns of
# EN or the power-on reset, half of what the pulse_ready_fall row allows READY. While the clear
# releases, every flop's D input equals its cleared value except the synchroniser's first
# stages, which are there to take the hazard, and the flop that marks a whole cycle after a
# brown-out, which may settle either way because both mean a count that starts late.
set_max_delay 50 -ignore_clock_latency -from $asynchronous -to [all_registers -async_pins]
# Exception: no removal check, because the release can fall anywhere in the period.
set_false_path -hold -from $asynchronous

# settings
# LEVEL, QUIET and TRIM4..TRIM0 are static pins with no relation to the clock. Each reaches
# one flop, the first stage of its synchroniser, which is there to take a change that meets
# the edge.
# Exception: the clock relation is replaced by the same 50 ns bound as the clears, so the
# flow still keeps the wires short, and there is no hold check.
set settings [get_ports {level quiet trim4 trim3 trim2 trim1 trim0}]
set_input_delay 0 -clock clk $settings
set_max_delay 50 -ignore_clock_latency -from $settings
set_false_path -hold -from $settings

# switch controls
# We give every switch control 200 ns to settle after the edge that moves it, under 5% of a
# half period. A control can move on either edge, so the budget is set against both.
set settle 200
set_output_delay -max [expr {$period / 2 - $settle}] -clock clk $switches
set_output_delay -max [expr {$period / 2 - $settle}] -clock clk -clock_fall -add_delay $switches
set_output_delay -min 0 -clock clk $switches
set_output_delay -min 0 -clock clk -clock_fall -add_delay $switches

# READY is read by the chip's logic on the rising edge
set_output_delay -max [expr {0.2 * $period}] -clock clk [get_ports ready]
set_output_delay -min 0 -clock clk [get_ports ready]
