set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/flow
set results $work/results/ihp-sg13g2/tdc_ctrl/base
set reports $work/reports/ihp-sg13g2/tdc_ctrl/base
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# REPORTS OF 6_FINAL
# OpenROAD runs this file again for its own reports, one session each, since a multi-corner session
# gives other leakage figures at typ than typ alone.
if {[namespace exists ::ord]} {
    if {$::env(FLOW_REPORT) eq "timing"} {
        define_corners slow fast
        read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
        read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
    } else {
        read_liberty $libraries/sg13g2_stdcell_typ_1p20V_25C.lib
    }
    read_db $results/6_final.odb
    read_sdc $results/6_final.sdc
    read_spef $results/6_final.spef
    set_propagated_clock [all_clocks]

    if {$::env(FLOW_REPORT) eq "power"} {
        # OpenROAD's estimates. Calibrating: ref_clk is the only clock and every other input is held.
        delete_clock [get_clocks {done cnt4}]
        set_power_activity -input -activity 0
        report_power > $reports/6_power_typ.rpt

        # Locked: the input stage stops ref_clk at ready, and the converter captures once per reference
        # cycle, with the count and latch inputs changing at half of the strobes.
        delete_clock [get_clocks ref_clk]
        create_clock -name strobe -period 6.4 [get_ports done]
        set_propagated_clock [all_clocks]
        set_power_activity -input_ports [get_ports {ck0 cnt[*] lat[*]}] -activity 0.5
        report_power > $reports/6_power_locked.rpt
        exit
    }

    set report [open $reports/6_figures.rpt w]
    foreach corner {slow fast} {
        puts $report "setup $corner [worst_slack -corner $corner -max]"
        puts $report "hold $corner [worst_slack -corner $corner -min]"
    }
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isSpecial] || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} { incr unrouted }
    }
    puts $report "unrouted $unrouted"
    puts $report "antenna [check_antennas -report_file $reports/6_antennas.rpt]"
    close $report
    exit
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc contents {path} {
    if {![file exists $path]} { fail "no report $path" }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in 6_figures.rpt"
    }
    return $value
}

set step [lindex $argv 0]
if {$step ni {"" route report}} {
    puts stderr "usage: flow.tcl \[route|report\]"
    exit 2
}

# STOCK FLOW
# The hooks replace the platform's tracks, which miss the cells' grid and triple the routing time.
if {$step ne "report"} {
    file delete -force $work/logs $work/objects $work/reports $work/results
    file mkdir $work

    set stream [open $work/tracks.tcl w]
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        puts $stream "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
    }
    puts $stream "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
    puts $stream "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
    close $stream

    set stream [open $work/fastroute.tcl w]
    puts $stream "set_global_routing_layer_adjustment Metal2-Metal5 0.3"
    puts $stream "set_routing_layers -signal Metal2-Metal5"
    close $stream

    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work finish]
    if {[catch {exec timeout 3600 {*}$make >$work/flow.log 2>@1}]} {
        fail "the stock flow stopped, see $work/flow.log"
    }
}
if {$step eq "route"} exit

file delete $reports/6_figures.rpt $reports/6_power_typ.rpt $reports/6_power_locked.rpt
foreach report {timing power} {
    set ::env(FLOW_REPORT) $report
    if {[catch {exec timeout 600 openroad -exit -no_init -threads 2 [file normalize [info script]] >$work/$report.log 2>@1}]} {
        fail "the $report report of 6_final stopped, see $work/$report.log"
    }
}

# SLACK
set figures [contents $reports/6_figures.rpt]
foreach check {setup hold} {
    set slack($check) [expr {min([figure $figures "$check slow"], [figure $figures "$check fast"])}]
}

# VIOLATIONS
# The detailed router leaves its report empty when it ends clean.
set drc [contents $reports/5_route_drc.rpt]
set markers [regexp -all -line {^\s*violation type:} $drc]
if {$markers == 0 && [string trim $drc] ne ""} { fail "unread 5_route_drc.rpt" }
set violations [expr {$markers + int([figure $figures antenna]) + int([figure $figures unrouted])}]

# POWER
foreach {state report} {calibrating 6_power_typ.rpt locked 6_power_locked.rpt} {
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} [contents $reports/$report] -> watts($state)]
        || ![string is double -strict $watts($state)]} {
        fail "no total in $report"
    }
}

puts [format "setup_slack_ns = %.4f" $slack(setup)]
puts [format "hold_slack_ns = %.4f" $slack(hold)]
puts "violations = $violations"
puts [format "power_mw = %.4f" [expr {$watts(calibrating) * 1e3}]]
puts [format "power_locked_mw = %.4f" [expr {$watts(locked) * 1e3}]]
