current_design majra_logic

set period 125.0
create_clock -name clk -period $period [get_ports clk]

# latch_en is clk & gate, the comparator's clock, so it is a clock at its port and comp
# is timed from it
create_generated_clock -name latch -source [get_ports clk] -combinational [get_ports latch_en]

set static_inputs [get_ports {coef[*] cal_level[*]}]
set host_inputs [get_ports {start cal}]
set analog_outputs [get_ports {sample cal_sample}]
set dac_outputs [get_ports {dac[*]}]
set pin_outputs [get_ports {code[*] valid busy decisions[*]}]

# drivers and loads
# Assumption: a buf_2 drives clk and the host's inputs. rst_n and comp come from the
# always-on synchroniser's dfrtp_1 and the comparator's buf_1. Every output drives one
# isolation cell (1.5 fF) through up to about 100 um of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk start cal coef[*] cal_level[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtp_1 -from_pin CLK -pin Q [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports comp]
set_load 0.01 [all_outputs]

# reset from the always-on synchroniser, clocked at the clk pin with no tree, so its release
# arrives the driving flop's clock-to-output after the rising edge; assertion is asynchronous
set_input_delay -clock clk -max 0.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# comparator decision
# Assumption: at most 6 ns from the rising edge of latch_en at the port, which is the 5 ns
# decision_time limit and 1 ns for the isolation cell and clock buffer ahead of the latch.
# The latch's output stage holds the decision until the next rising edge, so the least
# delay is the fastest decision (0.3 ns).
set_input_delay -clock latch -max 6.0 [get_ports comp]
set_input_delay -clock latch -min 0.3 [get_ports comp]

# host inputs, sampled at the rising edge that begins a conversion
# Assumption: the host launches them from the rising edge of the same clock, within a fifth
# of the period.
set_input_delay -clock clk -max [expr {0.2 * $period}] $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs

# coef and cal_level never change during a conversion that uses them, so they keep a one-period
# bound and no hold check
set_input_delay -clock clk 0.0 $static_inputs
set_max_delay $period -from $static_inputs
set_false_path -hold -from $static_inputs

# dac bits leave falling-edge registers and the DAC must settle by the next rising edge. The
# settling bench allows the DAC 50 ns after its edge, which leaves the logic 12.5 ns.
set_output_delay -clock clk -max 50.0 $dac_outputs
set_output_delay -clock clk -min 0.0 $dac_outputs

# sample and cal_sample must open the switches before the DAC moves at the next falling edge
# Assumption: 10 ns for the buffer and the switch to turn off.
set_output_delay -clock clk -clock_fall -max 10.0 $analog_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $analog_outputs

# pins to the host, through the output isolation
# Assumption: the host captures them at the next rising edge, with a fifth of the period for
# the isolation, wiring and its setup.
set_output_delay -clock clk -max [expr {0.2 * $period}] $pin_outputs
set_output_delay -clock clk -min 0.0 $pin_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
