# lawfulresidue logic: dclk at 12 MHz (the stretch rate; 6 MHz in use), 5 % derate
current_design lawfulresidue_logic

set period 83.333
create_clock -name dclk -period $period [get_ports dclk]
set_clock_uncertainty 0.25 [get_clocks dclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# cmp: valid at clk + t_decide, captured at dclk. ss_cold: dclk 7.39 ns, t_decide 0.99 ns (phases,
# comp_thresholds): 6.4 ns; 5 ns taken, 1.4 ns left for slower decisions near a threshold
set_input_delay -max [expr {$period - 5.0}] -clock dclk [get_ports {cmp[*]}]
# cmp holds its decision until the next clk rise, at least period - 10 ns after dclk (dclk lag <= 10 ns)
set_input_delay -min [expr {$period - 10.0}] -clock dclk [get_ports {cmp[*]}]
# start, test_en, hold: quasi-static levels
set_input_delay -max [expr {0.2 * $period}] -clock dclk [get_ports {start test_en hold}]
set_input_delay -min 0.0 -clock dclk [get_ports {start test_en hold}]
# reset: asynchronous assertion, released clear of dclk
set_input_delay -max [expr {0.2 * $period}] -clock dclk [get_ports reset]
set_input_delay -min 0.0 -clock dclk [get_ports reset]
# switch levels: settled before the swap, at least 6 ns after dclk
set_output_delay [expr {$period - 6.0}] -clock dclk [get_ports {pair_b in_sample zero bzero dacA[*] dacB[*]}]
# code, valid, test port: pins, 20 % of the period
set_output_delay [expr {0.2 * $period}] -clock dclk [get_ports {code[*] valid tdo tframe}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
