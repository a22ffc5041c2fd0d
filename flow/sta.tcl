# ==============================================================================
#  sta.tcl
#  Static timing of the synthesised control logic
# ==============================================================================

# ---- design -------------------------------------------------------------------
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_verilog $::env(NETLIST)
link_design $::env(DESIGN_NAME)
read_sdc $::env(SDC_FILE)

# ---- worst paths --------------------------------------------------------------
report_units
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set ends [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack]
        if {[llength $ends] == 0} {
            puts "worst $corner $check none"
            continue
        }
        set end [lindex $ends 0]
        puts [format "worst %s %s %s from %s to %s" $corner $check [get_property $end slack] \
                  [get_full_name [get_property $end startpoint]] [get_full_name [get_property $end endpoint]]]
    }
}

# ---- reports ------------------------------------------------------------------
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -corner $corner -digits 2
    report_checks -path_delay min -corner $corner -digits 2
}
puts "sta finished"
