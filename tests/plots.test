package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plots.tcl]

set scratchFolder [file join $here .. build tests plots]
file mkdir $scratchFolder

proc scratch {name text} {
    set path [file join $::scratchFolder $name]
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc rounded {rows} {
    lmap row $rows {lmap value $row {format %.3f $value}}
}

# DNL AND INL PROFILE

test profile-flat {equal inner counts give zero DNL and INL whatever the open end codes hold} -body {
    rounded [measure::profile {90 10 10 10 2}]
} -result {{1.000 0.000 0.000} {2.000 0.000 0.000} {3.000 0.000 0.000}}

test profile-wide-code {a code twice as wide next to a missing one: DNL +1 then -1, INL back to 0} -body {
    rounded [measure::profile {5 10 20 0 10 5}]
} -result {{1.000 0.000 0.000} {2.000 1.000 1.000} {3.000 -1.000 0.000} {4.000 0.000 0.000}}

test profile-sign {a narrow code reads negative DNL and pulls INL down from there on} -body {
    rounded [measure::profile {0 10 4 10 8 0}]
} -result {{1.000 0.250 0.250} {2.000 -0.500 -0.250} {3.000 0.250 0.000} {4.000 0.000 0.000}}

test profile-empty {no hits inside the range fail} -body {
    measure::profile {40 0 0 0 40}
} -returnCodes error -result {no hits inside the range}

test profile-largest {the largest |DNL| and |INL| of the profile are those of measure::density} -body {
    set counts {3 64 70 58 64 80 48 64 2}
    set text "code hits\n"
    set code 0
    foreach count $counts {
        append text "$code $count\n"
        incr code
    }
    set rows [plots::histogram [scratch histogram.txt $text]]
    set dnl [tcl::mathfunc::max {*}[lmap row $rows {expr {abs([lindex $row 1])}}]]
    set inl [tcl::mathfunc::max {*}[lmap row $rows {expr {abs([lindex $row 2])}}]]
    lassign [measure::density [file join $scratchFolder histogram.txt]] expectDnl expectInl
    list [format %.4f $dnl] [format %.4f $inl] [format %.4f $expectDnl] [format %.4f $expectInl]
} -result {0.2500 0.2500 0.2500 0.2500}

test histogram-missing {a missing histogram fails} -body {
    plots::histogram [file join $scratchFolder no_histogram.txt]
} -returnCodes error -match glob -result {missing *no_histogram.txt}

# MODEL PARAMETERS

test lsb-points {lsb lines of band 0 come back in rising vhold, other lines are passed over} -body {
    plots::lsb_points [scratch parameters.txt "lsb 0 0.60000 104.5000\npump 0.600 1.6e-05 1.6e-05\nlsb 1 0.3 99\nlsb 0 0.12000 88.0000\ncap 1.0e-11\n"]
} -result {{0.12000 88.0000} {0.60000 104.5000}}

test lsb-band {the lsb lines of another band} -body {
    plots::lsb_points [scratch parameters.txt "lsb 0 0.1 90\nlsb 2 0.5 120\nlsb 2 0.2 95\n"] 2
} -result {{0.2 95} {0.5 120}}

test lsb-garbled {an lsb line without a number fails} -body {
    plots::lsb_points [scratch parameters.txt "lsb 0 0.1 90\nlsb 0 0.6 fast\n"]
} -returnCodes error -match glob -result {*'lsb 0 0.6 fast' is not an lsb line*}

test lsb-no-band {an lsb line without its band fails} -body {
    plots::lsb_points [scratch parameters.txt "lsb 0 0.1 90\nlsb 0.6 104\n"]
} -returnCodes error -match glob -result {*'lsb 0.6 104' is not an lsb line*}

test lsb-one-point {a single lsb line is no curve} -body {
    plots::lsb_points [scratch parameters.txt "lsb 0 0.1 90\nlsb 1 0.2 95\ncap 1e-11\n"]
} -returnCodes error -match glob -result {*1 lsb lines, too few*}

# RUN FOLDERS

test vdd-last {the last .param vdd of a deck is the corner's} -body {
    scratch run/run.sp ".param vdd=1.2\n.temp 85\n.param vdd=1.32\n.param vddio=3.3\n"
    plots::vdd_of [file join $scratchFolder run]
} -result 1.32

test netlist-schematic {a core built of stage instances is the schematic} -body {
    scratch schematic/cells.spice ".subckt stage inp inn outp outn\n.ends\n.subckt core vbp vbn\nxs0 on3 op3 op0 on0 vbp vbn stage\n.ends core\n"
    plots::netlist_of [file join $scratchFolder schematic]
} -result schematic

test netlist-extracted {a flat core is the extracted layout, even with a stage defined beside it} -body {
    scratch extracted/cells.spice ".subckt core vbp vbn\nX0 op0 vbp vdd vdd sg13_lv_pmos w=4u l=0.13u\nC1 op0 0 2f\n.ends\n.subckt ring a b\nxs0 a b stage\n.ends\n"
    plots::netlist_of [file join $scratchFolder extracted]
} -result {extracted layout}

test netlist-no-core {a run without the ring core fails} -body {
    scratch nocore/cells.spice ".subckt stage inp inn\n.ends\n"
    plots::netlist_of [file join $scratchFolder nocore]
} -returnCodes error -match glob -result {*holds no ring core}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "plots: $passed passed, $failed failed"
exit [expr {$failed > 0}]
