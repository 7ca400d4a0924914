read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Derates again after the SDC, so that the figures keep them whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report [open $::env(FLOW_REPORT) w]

# PARASITICS
# Only a driver with no net may go without parasitics, such as the clock tree's dummy loads.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {[regexp -all -line {^Found \d+ } $annotation] != 2} {
  error "report_parasitic_annotation gave no counts"
}
foreach line [split $annotation "\n"] {
  if {[regexp {^ (\S+)$} $line -> name]} {
    set pin [get_pins -quiet $name]
    if {$pin == "" || [get_nets -quiet -of_objects $pin] ni {"" NULL}} {
      puts $report "unannotated $name"
    }
  }
}

# POWER
# Every net toggles once in ten clock periods, the inputs included, with the clock at 1.3 MHz.
if {$::env(FLOW_TASK) == "power"} {
  set_power_activity -global -activity 0.1
  set_power_activity -input -activity 0.1
  puts $report "power_w [lindex [sta::design_power [sta::cmd_scene]] 3]"
  puts $report "end"
  close $report
  exit
}

# CONSTRAINTS
sta::redirect_string_begin
check_setup -verbose
set issues [sta::redirect_string_end]
foreach line [split $issues "\n"] {
  if {[string trim $line] != ""} {
    puts $report "check_setup $line"
  }
}

# WORST SLACK
foreach {name delay} {setup_slack max hold_slack min} {
  set worst [lindex [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack] 0]
  if {$worst != ""} {
    puts $report [format "%s %.4f %s" $name [get_property $worst slack] \
                    [get_full_name [get_property $worst endpoint]]]
  }
}

# CLOCK TO OUTPUT
# Arrivals count from the edge that launches each path, read from the clock's waveform.
set clock [get_clocks clk]
set fall_edge [expr {[lindex [$clock waveform] 1] * 1e9}]
set switch_lines [get_ports {dac_bit[*] dac_trk dac_rst cmp_en amp_en sel1 sel2 dump1 dump2 cal_open
                             vg_rst hold_con hold_trk cal_tie tgt_step tgt_neg}]
foreach port $switch_lines {
  set name [get_full_name $port]
  puts $report "switch_line $name"
  foreach {edge launch} [list rise 0.0 fall $fall_edge] {
    foreach delay {max min} {
      foreach path [find_timing_paths -${edge}_from $clock -to $port -path_delay $delay] {
        set arrival [get_property [lindex [get_property $path points] end] arrival]
        puts $report [format "arrival %s %s %s %.4f" $name $edge $delay [expr {$arrival - $launch}]]
      }
    }
  }
}

puts $report "end"
close $report
