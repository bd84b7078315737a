# lawfulresidue logic: figures of the routed block, one corner loaded at a time (flow/run.sh)
set results $::env(LR_RESULTS)
set corner  $::env(LR_CORNER)
set lib     $::env(LR_LIB)

read_lef $::env(LR_TLEF)
read_lef $::env(LR_SCLEF)
read_liberty $lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

if {$corner eq "typ"} {
  # power at the rate in use, dclk 6 MHz: vectorless (inputs toggling one cycle in ten), then the activity run
  create_clock -name dclk -period 166.667 [get_ports dclk]
  set_power_activity -input -activity 0.1
  set p [sta::design_power [sta::cmd_scene]]
  puts [format "power_vectorless_mw = %.5f" [expr {1e3 * [lindex $p 3]}]]
  read_vcd -scope logic_power/dut $::env(LR_VCD)
  report_activity_annotation -report_unannotated
  report_power
  set p [sta::design_power [sta::cmd_scene]]
  puts [format "power_mw = %.5f" [expr {1e3 * [lindex $p 3]}]]
} else {
  puts [format "setup_slack_%s_ns = %.3f" $corner [worst_slack -max]]
  puts [format "hold_slack_%s_ns = %.3f" $corner [worst_slack -min]]
  if {$corner eq "slow"} {
    set n [check_antennas]
    puts "antenna_violations = $n"
  }
}
