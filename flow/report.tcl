# ----------------------------------------------------------------------------
# report.tcl : routed slack and output timing at both corners
# ----------------------------------------------------------------------------

# ---- Routed design -------------------------------------------------------------
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db   $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc  $::env(RICFIR_SDC)
set_propagated_clock [all_clocks]

# ---- Worst slack ---------------------------------------------------------------
# Every endpoint is taken, so recovery and removal on rst_n count as setup
# and hold.
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -scenes $corner -path_delay $delay \
                -group_path_count 100000 -endpoint_path_count 1]
    if {[llength $ends] == 0} {
      error "no timed endpoint for $check at $corner"
    }
    set worst ""
    foreach end $ends {
      set slack [get_property $end slack]
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
    puts [format "slack %s %s %.4f endpoints %d" $corner $check $worst [llength $ends]]
  }
}

# ---- Clock to output -----------------------------------------------------------
# Arrival at each output port from the clk rise at the port, derates included.
foreach {corner delay} {slow max fast min} {
  foreach port [get_ports -filter "direction == output"] {
    set ends [find_timing_paths -scenes $corner -path_delay $delay -to $port]
    if {[llength $ends] != 1} {
      error "[get_full_name $port] has [llength $ends] $delay paths at $corner"
    }
    set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
    puts [format "arrival %s %s %s %.4f" $corner $delay [get_full_name $port] $arrival]
  }
}

# ---- Worst paths ---------------------------------------------------------------
check_setup -verbose
report_checks -scenes slow -path_delay max -fields {slew capacitance fanout} -digits 4
report_checks -scenes fast -path_delay min -fields {slew capacitance fanout} -digits 4
