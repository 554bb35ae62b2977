# Each corner is timed alone, so that one corner's clock latency never mixes into the other's.
set root $::env(KAUPASS_ROOT)
set results $root/build/flow/results/sky130hd/osc_counter/base
set corner $::env(KAUPASS_CORNER)
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set liberty [dict get {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib} $corner]

read_liberty $libs/$liberty
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef

proc figure {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} { error "$name is not a finite number: $value" }
    puts "kaupass $name $value"
}

if {$corner eq "slow"} {
    report_checks -path_delay max -format full_clock_expanded -digits 3
    figure setup_slack_ns [worst_slack -max]
    set markers [[ord::get_db_block] findMarkerCategory DRC]
    if {$markers eq "NULL"} { error "the final database holds no DRC markers from the detailed router" }
    figure drc [$markers getMarkerCount]
    figure antenna [check_antennas]
} else {
    report_checks -path_delay min -format full_clock_expanded -digits 3
    figure hold_slack_ns [worst_slack -min]
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure slew_$corner [sta::max_slew_violation_count]
figure capacitance_$corner [sta::max_capacitance_violation_count]
figure fanout_$corner [sta::max_fanout_violation_count]
