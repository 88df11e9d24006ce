package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]
set measure::vdd 1.2

# SYNTHETIC WAVEFORMS

# A logic level that switches at each time of edges, with 20 ps ramps.
proc level {time edges {initial 0}} {
    set value $initial
    foreach edge $edges {
        if {$time >= $edge + 20e-12} {
            set value [expr {1 - $value}]
        } elseif {$time > $edge} {
            set share [expr {($time - $edge) / 20e-12}]
            return [expr {1.2 * ($value ? 1 - $share : $share)}]
        } else {
            break
        }
    }
    return [expr {1.2 * $value}]
}

# Edges of a ring phase of the given period, running between from and to.
proc ring {period from to} {
    set edges {}
    for {set time $from} {$time < $to} {set time [expr {$time + $period / 2}]} {
        lappend edges $time
    }
    return $edges
}

# Writes a wrdata table; signals maps a name to {edges initial} or to a
# script of t returning a value.
proc table {path stop step signals} {
    set stream [open $path w]
    puts $stream "time [dict keys $signals]"
    set count [expr {int($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set row [list [format %.6e $t]]
        dict for {name signal} $signals {
            if {[lindex $signal 0] eq "script"} {
                lappend row [format %.6e [apply [list t [lindex $signal 1]] $t]]
            } else {
                lappend row [format %.6e [level $t {*}$signal]]
            }
        }
        puts $stream [join $row " "]
    }
    close $stream
    return $path
}

set scratchFolder [file join $here .. build tests]
file mkdir $scratchFolder

proc scratch {name} {
    return [file join $::scratchFolder $name]
}

# One conversion from 2 ns of interval ns with code, and a second with code2.
proc pair_table {interval code {second 3.35} {code2 34}} {
    set rise1 2e-9
    set stop1 [expr {$rise1 + $interval * 1e-9}]
    set fall1 [expr {$stop1 + 3e-9}]
    set rise2 [expr {$fall1 + 3e-9}]
    set stop2 [expr {$rise2 + $second * 1e-9}]
    set fall2 [expr {$stop2 + 3e-9}]
    set body [format {expr {$t < %.6e ? 0 : ($t < %.6e ? %d : %d)}} [expr {$stop1 + 2e-9}] [expr {$stop2 + 2e-9}] $code $code2]
    return [table [scratch pair.txt] [expr {$fall2 + 2e-9}] 10e-12 [dict create \
        start [list [list $rise1 $fall1 $rise2 $fall2] 0] \
        stop [list [list $stop1 $fall1 $stop2 $fall2] 0] \
        code [list script $body]]]
}

# READING

test load-missing {a missing waveform fails} -body {
    measure::load [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no waveform file*}

test load-garbled {a garbled number fails} -body {
    measure::load [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*not a number}

test load-short-row {a cut-off row fails} -body {
    measure::load [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*line 4 has 2 values, not 3}

test load-no-header {a table without its header fails} -body {
    measure::load [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*not a header*}

test load-nan {a nan sample fails} -body {
    measure::load [file join $cases nan.txt]
} -returnCodes error -match glob -result {*not a number}

test load-same-names {two vectors of one short name fail} -body {
    measure::load [file join $cases same_names.txt]
} -returnCodes error -match glob -result {*two vectors are both named start}

test short-names {instance paths and v() are dropped from vector names} -body {
    list [measure::short v(xtdc.p0)] [measure::short V(START)] [measure::short time]
} -result {p0 start time}

test column-missing {a vector not in the table fails} -body {
    measure::column [measure::load [file join $cases two_steps.txt]] p0
} -returnCodes error -match glob -result {the waveform has no vector p0*}

# CROSSINGS AND PERIODS

test crossing-ramp {a ramp crosses mid-supply at its interpolated time} -body {
    set table [measure::load [file join $cases two_steps.txt]]
    format %.4g [lindex [measure::crossings [measure::column $table time] [measure::column $table start] 0.6 rise] 0]
} -result 1.5e-09

test crossing-direction {rising and falling crossings are kept apart} -body {
    set table [measure::load [file join $cases two_steps.txt]]
    set times [measure::column $table time]
    set values [measure::column $table start]
    list [llength [measure::crossings $times $values 0.6 rise]] [format %.4g [lindex [measure::crossings $times $values 0.6 fall] 0]]
} -result {1 3.5e-09}

test period-800ps {a phase of 800 ps gives an LSB of 100 ps} -body {
    set path [table [scratch ring.txt] 20e-9 10e-12 [dict create p0 [list [ring 800e-12 1e-9 19e-9] 0]]]
    format %.2f [expr {[measure::period [measure::load $path] p0 2e-9 18e-9] / 8 * 1e12}]
} -result 100.00

test period-too-few {a phase that does not run has no period} -body {
    set path [table [scratch still.txt] 5e-9 10e-12 [dict create p0 [list {} 0]]]
    measure::period [measure::load $path] p0 0 5e-9
} -returnCodes error -match glob -result {p0 has 0 rising edges*}

test full-periods-count {full-swing periods are counted in a window} -body {
    set path [table [scratch ring.txt] 60e-9 10e-12 [dict create p0 [list [ring 2e-9 1e-9 59e-9] 0]]]
    set table [measure::load $path]
    measure::full_periods [measure::column $table time] [measure::column $table p0] 5e-9 55e-9
} -result 24

test full-periods-mid-rail {a node idling at mid-rail counts no period} -body {
    set path [table [scratch idle.txt] 60e-9 50e-12 [dict create p0 [list script {expr {0.6 + 0.1 * sin($t * 3e9)}}]]]
    set table [measure::load $path]
    measure::full_periods [measure::column $table time] [measure::column $table p0] 5e-9 55e-9
} -result 0

# CONVERSIONS

test conversion-exact {a 10 ns interval read as 100 codes at 100 ps is no error} -body {
    set conversions [measure::conversions [measure::load [pair_table 10.0 100]]]
    format %.3f [measure::worst_near [measure::errors $conversions 100e-12] 10e-9 2e-12]
} -result 0.000

test conversion-sign {one code high reads +1 and one code low reads -1} -body {
    set high [measure::errors [measure::conversions [measure::load [pair_table 10.0 101]]] 100e-12]
    set low [measure::errors [measure::conversions [measure::load [pair_table 10.0 99]]] 100e-12]
    list [format %+.3f [measure::worst_near $high 10e-9 2e-12]] [format %+.3f [measure::worst_near $low 10e-9 2e-12]]
} -result {+1.000 -1.000}

test conversion-factor {the interval, not twice or half of it, sets the expected code} -body {
    set conversions [measure::conversions [measure::load [pair_table 10.0 100]]]
    lmap conversion $conversions {format %.3f [expr {([lindex $conversion 1] - [lindex $conversion 0]) * 1e9}]}
} -result {10.000 3.350}

test conversion-code-read {each conversion reads its own code} -body {
    lmap conversion [measure::conversions [measure::load [pair_table 10.0 100 3.35 34]]] {lindex $conversion 2}
} -result {100 34}

test stop-before-start {a stop edge ahead of start fails} -body {
    measure::conversions [measure::load [file join $cases swapped.txt]]
} -returnCodes error -match glob -result {*stop before start}

test start-without-stop {a start with no stop fails} -body {
    set path [table [scratch nostop.txt] 10e-9 10e-12 [dict create start [list {2e-9 6e-9} 0] stop [list {} 0] code [list script {expr 0}]]]
    measure::conversions [measure::load $path]
} -returnCodes error -match glob -result {*has no stop*}

test worst-order {the worst error is found in either order} -body {
    list [measure::worst {{1e-9 0.5} {2e-9 -0.8}}] [measure::worst {{2e-9 -0.8} {1e-9 0.5}}]
} -result {0.8 0.8}

test worst-near-order {the worst signed error near 10 ns is found in either order} -body {
    list [measure::worst_near {{10e-9 0.3} {10e-9 -0.6} {3e-9 2.0}} 10e-9 2e-12] \
         [measure::worst_near {{3e-9 2.0} {10e-9 -0.6} {10e-9 0.3}} 10e-9 2e-12]
} -result {-0.6 -0.6}

test worst-near-missing {no conversion near 10 ns fails} -body {
    measure::worst_near {{3e-9 0.2}} 10e-9 2e-12
} -returnCodes error -match glob -result {no conversion of 10*}

test longest-order {the longest conversion is found in either order} -body {
    list [measure::longest {{0 1 5} {2 9 80}}] [measure::longest {{2 9 80} {0 1 5}}]
} -result {{2 9 80} {2 9 80}}

# DECK FIGURES

proc tdc_table {period code10 code18} {
    set ringEdges [concat [ring 880e-12 30e-9 70e-9] [ring 800e-12 82e-9 92e-9] [ring $period 98e-9 116e-9]]
    table [scratch tdc.txt] 125e-9 10e-12 [dict create \
        en [list {5e-9} 0] \
        cstart [list {25e-9 75e-9} 0] \
        ready [list {80e-9} 0] \
        start [list {82e-9 94e-9 98e-9 120e-9} 0] \
        stop [list {92e-9 94e-9 116e-9 120e-9} 0] \
        code [list script [format {expr {$t < 93e-9 ? 0 : ($t < 117e-9 ? %d : %d)}} $code10 $code18]] \
        p0 [list $ringEdges 0]]
}

test tdc-figures {lock time, LSB, preset LSB and errors of a known table} -body {
    set text [measure::tdc [tdc_table 800e-12 100 180]]
    lrange [split $text \n] end-4 end
} -result {{lsb_ps = 100.0000} {lsb_preset_ps = 110.0000} {lock_ns = 75.000} {err_10ns_codes = 0.0000} {err_max_codes = 0.0000}}

test tdc-ten-low {a 10 ns conversion one code low reads -1} -body {
    set text [measure::tdc [tdc_table 800e-12 99 180]]
    lrange [split $text \n] end-1 end
} -result {{err_10ns_codes = -1.0000} {err_max_codes = 1.0000}}

test tdc-long-high {an 18 ns conversion one code high is an error of one code} -body {
    set text [measure::tdc [tdc_table 800e-12 100 181]]
    lrange [split $text \n] end-1 end
} -result {{err_10ns_codes = 0.0000} {err_max_codes = 1.0000}}

test tdc-lsb-scale {a ring of 1600 ps is an LSB of 200 ps, so 180 codes of 18 ns are 90 high} -body {
    set text [measure::tdc [tdc_table 1600e-12 50 180]]
    list [lindex [split $text \n] end-4] [lindex [split $text \n] end]
} -result {{lsb_ps = 200.0000} {err_max_codes = 90.0000}}

proc hold_table {after {pulse {}}} {
    table [scratch hold.txt] 60e-9 10e-12 [dict create \
        en [list {1e-9 30e-9 34e-9} 0] \
        pre [list $pulse 0] \
        up [list {} 0] \
        dn [list {} 0] \
        start [list {5e-9 25e-9 38e-9 58e-9} 0] \
        stop [list {20e-9 25e-9 53e-9 58e-9} 0] \
        code [list script {expr 0}] \
        p0 [list [concat [ring 800e-12 5.5e-9 20e-9] [ring $after 38.5e-9 53e-9]] 0]]
}

test hold-drift {a period of 808 ps after 800 ps is a drift of +1 %} -body {
    lindex [split [measure::hold [hold_table 808e-12]] \n] end
} -result {drift_pct = 1.0000}

test hold-drift-down {a period of 792 ps after 800 ps is a drift of -1 %} -body {
    lindex [split [measure::hold [hold_table 792e-12]] \n] end
} -result {drift_pct = -1.0000}

test hold-recalibrated {a preset after power-down fails the hold figure} -body {
    measure::hold [hold_table 800e-12 {35e-9 36e-9}]
} -returnCodes error -match glob -result {pre pulses at*recalibrated}

test startup-periods {periods after the last release of rst} -body {
    set path [table [scratch startup.txt] 80e-9 20e-12 [dict create \
        rst [list {0 10e-9} 0] \
        p0 [list [ring 2e-9 11e-9 79e-9] 0]]]
    measure::startup $path
} -result {periods = 24}

test startup-cut-short {a waveform shorter than the window fails} -body {
    set path [table [scratch short.txt] 40e-9 20e-12 [dict create rst [list {0 10e-9} 0] p0 [list [ring 2e-9 11e-9 39e-9] 0]]]
    measure::startup $path
} -returnCodes error -match glob -result {*ends before 50 ns*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
