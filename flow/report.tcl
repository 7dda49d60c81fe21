# ---------------------------------------------------------------------------
# report.tcl    slack and routing checks of the final controller layout
# ---------------------------------------------------------------------------

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
read_sdc $::env(CORNER_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# slack, from seconds
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
check_setup -verbose

# slew and capacitance limits
# The library sets no fanout limit, and counting fanout without one crashes
# the timer.
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
puts "electrical_violations = $electrical"

# unrouted nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"

# antennas
puts "antenna_nets = [check_antennas]"
