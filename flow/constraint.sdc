# lawfulresidue logic: dclk at 12 MHz (the stretch rate; 6 MHz in use), 5 % derate
current_design lawfulresidue_logic

set period 83.333
create_clock -name dclk -period $period [get_ports dclk]
set_clock_uncertainty 0.25 [get_clocks dclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# cmp: latched at clk rise (dclk - 6 ns), decided within 4 ns (comparator, ss_cold): 2 ns before dclk
set_input_delay -max [expr {$period - 2.0}] -clock dclk [get_ports {cmp[*]}]
set_input_delay -min 0.0 -clock dclk [get_ports {cmp[*]}]
# start, test_en, hold: quasi-static levels
set_input_delay -max [expr {0.2 * $period}] -clock dclk [get_ports {start test_en}]
set_input_delay -min 0.0 -clock dclk [get_ports {start test_en}]
# reset: asynchronous assertion, released clear of dclk
set_input_delay -max [expr {0.2 * $period}] -clock dclk [get_ports reset]
set_input_delay -min 0.0 -clock dclk [get_ports reset]
# outputs: switch drivers and pins, 20 % of the period
set_output_delay [expr {0.2 * $period}] -clock dclk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
