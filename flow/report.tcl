# Coeta sequencer, routed design report

# Load the routed design at three views
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast typical
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(RESULTS_DIR)/6_final.sdc

# Worst slack of each path group at each corner
foreach corner {slow fast} {
  puts "== slack setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "== slack hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# Antenna check of the routed nets
puts "== antenna"
check_antennas

# Power at typical, every input switching at a tenth of the clock rate
set_power_activity -input -activity 0.1 -duty 0.5
puts "== power typical"
report_power -scene typical -digits 4
puts "== end"
