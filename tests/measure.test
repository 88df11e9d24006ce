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

test worst-below-order {the worst signed short error is found in either order, and a long one is left out} -body {
    list [measure::worst_below {{0.1e-9 0.4} {0.2e-9 -1.19} {10e-9 2.0}} 0.31e-9] \
         [measure::worst_below {{10e-9 2.0} {0.2e-9 -1.19} {0.1e-9 0.4}} 0.31e-9]
} -result {-1.19 -1.19}

test worst-below-missing {no short conversion fails} -body {
    measure::worst_below {{0.35e-9 0.2} {10e-9 0.1}} 0.31e-9
} -returnCodes error -match glob -result {no conversion of at most 0.31 ns}

test worst-near-missing {no conversion near 10 ns fails} -body {
    measure::worst_near {{3e-9 0.2}} 10e-9 2e-12
} -returnCodes error -match glob -result {no conversion of 10*}

test longest-order {the longest conversion is found in either order} -body {
    list [measure::longest {{0 1 5} {2 9 80}}] [measure::longest {{2 9 80} {0 1 5}}]
} -result {{2 9 80} {2 9 80}}

# DECK FIGURES

# Conversions of 10 ns, 18 ns and a short one (0.2 ns by default) after ready, with an optional band window.
proc tdc_table {period code10 code18 {codeShort 2} {short 0.2} {band {}}} {
    set ringEdges [concat [ring 880e-12 30e-9 70e-9] [ring 800e-12 82e-9 92e-9] [ring $period 98e-9 116e-9]]
    if {$band ne ""} {
        set ringEdges [concat [ring 600e-12 7e-9 19e-9] $ringEdges]
    }
    set stopShort [expr {124e-9 + $short * 1e-9}]
    table [scratch tdc.txt] 130e-9 10e-12 [dict create \
        en [list {5e-9} 0] \
        cstart [list [concat $band {25e-9 75e-9}] 0] \
        ready [list {80e-9} 0] \
        start [list {82e-9 94e-9 98e-9 120e-9 124e-9 127e-9} 0] \
        stop [list [list 92e-9 94e-9 116e-9 120e-9 $stopShort 127e-9] 0] \
        code [list script [format {expr {$t < 93e-9 ? 0 : ($t < 117e-9 ? %d : ($t < 125e-9 ? %d : %d))}} $code10 $code18 $codeShort]] \
        vhold [list script {expr {$t < 15e-9 ? 0.2 + 0.5 * $t / 15e-9 : ($t < 78e-9 ? 0.7 : 0.75)}}] \
        p0 [list $ringEdges 0]]
}

# The lines of the named figures in a measurement's text.
proc figures {text names} {
    set found {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            error "no figure $name in the text"
        }
        lappend found "$name = $value"
    }
    return $found
}

test tdc-figures {lock time, LSB, preset LSB and errors of a known table} -body {
    figures [measure::tdc [tdc_table 800e-12 100 180]] {lsb_ps lsb_preset_ps lock_ns err_10ns_codes err_max_codes short_err_codes}
} -result {{lsb_ps = 100.0000} {lsb_preset_ps = 110.0000} {lock_ns = 75.000} {err_10ns_codes = 0.0000} {err_max_codes = 0.0000} {short_err_codes = 0.0000}}

test tdc-band-window {a band window ahead of the search leaves the preset LSB to the search window} -body {
    figures [measure::tdc [tdc_table 800e-12 100 180 2 0.2 {7e-9 19e-9}]] {lsb_preset_ps}
} -result {{lsb_preset_ps = 110.0000}}

test first-search-none {a run with band windows alone has no search window} -body {
    set path [scratch search.txt]
    table $path 60e-9 10e-12 [dict create cstart [list {7e-9 19e-9 30e-9 42e-9} 0]]
    measure::first_search [measure::load $path]
} -returnCodes error -result {cstart never stays high for a search window}

test tdc-ten-low {a 10 ns conversion one code low reads -1} -body {
    figures [measure::tdc [tdc_table 800e-12 99 180]] {err_10ns_codes err_max_codes}
} -result {{err_10ns_codes = -1.0000} {err_max_codes = 1.0000}}

test tdc-long-high {an 18 ns conversion one code high is an error of one code} -body {
    figures [measure::tdc [tdc_table 800e-12 100 181]] {err_10ns_codes err_max_codes short_err_codes}
} -result {{err_10ns_codes = 0.0000} {err_max_codes = 1.0000} {short_err_codes = 0.0000}}

test tdc-lsb-scale {a ring of 1600 ps is an LSB of 200 ps, so 180 codes of 18 ns are 90 high} -body {
    figures [measure::tdc [tdc_table 1600e-12 50 180 1]] {lsb_ps err_max_codes short_err_codes}
} -result {{lsb_ps = 200.0000} {err_max_codes = 90.0000} {short_err_codes = 0.0000}}

test tdc-short-high {a 0.2 ns conversion read as 3 codes is one code high, and counts in the worst error} -body {
    figures [measure::tdc [tdc_table 800e-12 100 180 3]] {err_10ns_codes err_max_codes short_err_codes}
} -result {{err_10ns_codes = 0.0000} {err_max_codes = 1.0000} {short_err_codes = 1.0000}}

test tdc-short-low {a 0.15 ns conversion read as 0 codes keeps its sign} -body {
    figures [measure::tdc [tdc_table 800e-12 100 180 0 0.15]] {err_max_codes short_err_codes}
} -result {{err_max_codes = 1.5000} {short_err_codes = -1.5000}}

test tdc-short-missing {a set without a conversion of three LSB or less fails} -body {
    measure::tdc [tdc_table 800e-12 100 180 4 0.4]
} -returnCodes error -match glob -result {no conversion of at most 0.31 ns}

test tdc-line {the offset and gain of the line through 100, 181 and 2 codes at 10, 18 and 0.2 ns} -body {
    figures [measure::tdc [tdc_table 800e-12 100 181]] {offset_codes gain}
} -result {{offset_codes = -0.1752} {gain = 1.00541}}

test tdc-preset {vhold at the end of the preset (cstart 10 ps after its edge), its last change and vhold at lock} -body {
    figures [measure::tdc [tdc_table 800e-12 100 180]] {vhold_preset_mv preset_settle_mv vhold_lock_mv}
} -result {{vhold_preset_mv = 700.00} {preset_settle_mv = 93.00} {vhold_lock_mv = 750.00}}

# Conversions as {rise edge code} with intervals in LSB of 100 ps.
proc fit_cases {pairs} {
    set found {}
    foreach {lsbs code} $pairs {
        lappend found [list 0 [expr {$lsbs * 100e-12}] $code]
    }
    return $found
}

test fit-offset {codes half a code above the intervals give an offset of +0.5 and a gain of 1} -body {
    lmap value [measure::line_fit [fit_cases {10.5 11 40.5 41 100.5 101}] 100e-12] {format %.4f $value}
} -result {0.5000 1.0000}

test fit-sign {codes half a code below the intervals give an offset of -0.5} -body {
    lmap value [measure::line_fit [fit_cases {10.5 10 100.5 100}] 100e-12] {format %.4f $value}
} -result {-0.5000 1.0000}

test fit-factor {codes twice the intervals give a gain of 2, not 1 or 0.5} -body {
    lmap value [measure::line_fit [fit_cases {10 20 30 60 50 100}] 100e-12] {format %.4f $value}
} -result {0.0000 2.0000}

test fit-lsb {the same codes against an LSB of 200 ps give half the intervals, so a gain of 2} -body {
    lmap value [measure::line_fit [fit_cases {20 20 60 60}] 200e-12] {format %.4f $value}
} -result {0.0000 2.0000}

test fit-one {a single conversion fits no line} -body {
    measure::line_fit [fit_cases {10 10}] 100e-12
} -returnCodes error -match glob -result {a line needs two conversions*}

test fit-same-interval {conversions of one interval fit no line} -body {
    measure::line_fit [fit_cases {10 10 10 11}] 100e-12
} -returnCodes error -match glob -result {*no line fits*}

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

# RING DECK

# Rising edges of p0 with the given periods, the first at first; the phase
# toggles at each edge and halfway to the next.
proc phase_edges {first periods} {
    set edges {}
    set time $first
    foreach period $periods {
        lappend edges $time [expr {$time + $period / 2}]
        set time [expr {$time + $period}]
    }
    lappend edges $time
    return $edges
}

# A sweep run: start rises at 0.2 ns, p0 runs from 1 ns with eight settled
# periods after three fast ones.
proc sweep_table {path period vhold} {
    set periods [list [expr {$period - 60e-12}] [expr {$period - 30e-12}] [expr {$period - 10e-12}]]
    lappend periods {*}[lrepeat 8 $period]
    table $path [expr {1e-9 + 12 * $period}] 10e-12 [dict create \
        start [list {0.2e-9} 0] \
        p0 [list [phase_edges 1e-9 $periods] 0] \
        vhold [list script [list expr $vhold]]]
}

test sweep-lsb {the fourth to eighth edges give the LSB, not the fast first periods} -body {
    format %.3f [expr {[measure::sweep_lsb [measure::load [sweep_table [scratch sweep.txt] 800e-12 0.6]]] * 1e12}]
} -result 100.000

test sweep-lsb-scale {a period of 1600 ps is an LSB of 200 ps} -body {
    format %.3f [expr {[measure::sweep_lsb [measure::load [sweep_table [scratch sweep.txt] 1600e-12 0.6]]] * 1e12}]
} -result 200.000

test sweep-cut-short {a run cut after five edges, before the stall stop, fails} -body {
    set path [table [scratch sweep.txt] 6e-9 10e-12 [dict create \
        start [list {0.2e-9} 0] p0 [list [phase_edges 1e-9 {800e-12 800e-12 800e-12 800e-12}] 0] vhold [list script {expr 0.6}]]]
    measure::sweep_lsb [measure::load $path]
} -returnCodes error -match glob -result {p0 has 5 rising edges after release, not eight, in a run cut 5.79 ns after release}

test sweep-stalled {a ring that stops after five edges and runs to the stall stop has no LSB} -body {
    set path [table [scratch sweep.txt] 20.1e-9 20e-12 [dict create \
        start [list {0.2e-9} 0] p0 [list [phase_edges 1e-9 {800e-12 800e-12 800e-12 800e-12}] 0] vhold [list script {expr 0.6}]]]
    measure::sweep_lsb [measure::load $path]
} -result {}

test sweep-no-release {a run whose start never rises fails} -body {
    set path [table [scratch sweep.txt] 6e-9 10e-12 [dict create start [list {} 0] p0 [list [ring 800e-12 1e-9 5e-9] 0]]]
    measure::sweep_lsb [measure::load $path]
} -returnCodes error -result {start never rises}

test average-step {the time average weighs each level by its time} -body {
    set path [table [scratch average.txt] 4e-9 10e-12 [dict create vhold [list script {expr {$t < 1.005e-9 ? 0.0 : 0.8}}]]]
    format %.3f [measure::average [measure::load $path] vhold]
} -result 0.599

test lock-interpolated {100 ps between 90 ps at 180 mV and 110 ps at 360 mV is 270 mV} -body {
    lassign [measure::lock_point {{0 81e-12} {0.18 90e-12} {0.36 110e-12} {1.2 226e-12}} 100e-12] vhold lsb inRange
    list [format %.1f [expr {$vhold * 1e3}]] [format %.1f [expr {$lsb * 1e12}]] $inRange
} -result {270.0 100.0 1}

test lock-first-crossing {a curve that crosses twice locks on the crossing nearest the top} -body {
    lassign [measure::lock_point {{0 90e-12} {0.2 110e-12} {0.4 95e-12} {0.6 120e-12}} 100e-12] vhold
    format %.1f [expr {$vhold * 1e3}]
} -result 100.0

test lock-too-slow {a ring slower than 100 ps everywhere locks at the top, out of range} -body {
    lassign [measure::lock_point {{0 120e-12} {0.6 200e-12} {1.2 300e-12}} 100e-12] vhold lsb inRange
    list $vhold [format %.1f [expr {$lsb * 1e12}]] $inRange
} -result {0 120.0 0}

test lock-too-fast {a ring faster than 100 ps everywhere locks at the floor, out of range} -body {
    lassign [measure::lock_point {{0 50e-12} {0.6 70e-12} {1.2 90e-12}} 100e-12] vhold lsb inRange
    list $vhold [format %.1f [expr {$lsb * 1e12}]] $inRange
} -result {1.2 90.0 0}

test lock-nearer-end {out of range, the end nearer to 100 ps wins, top or floor} -body {
    list [lindex [measure::lock_point {{0 105e-12} {0.6 130e-12} {1.2 115e-12}} 100e-12] 0] \
         [lindex [measure::lock_point {{0 115e-12} {0.6 130e-12} {1.2 105e-12}} 100e-12] 0]
} -result {0 1.2}

test lock-bracket {the sweep points around the crossing come back with the lock point} -body {
    lrange [measure::lock_point {{0 81e-12} {0.18 90e-12} {0.36 110e-12} {1.2 226e-12}} 100e-12] 3 4
} -result {0.18 0.36}

test refine-line {98 ps at 470 mV and 99 ps at 490 mV reach 100 ps at 510 mV} -body {
    format %.1f [expr {[measure::refine {0.47 98e-12} {0.49 99e-12} 100e-12 0.36 0.54] * 1e3}]
} -result 510.0

test refine-falling {a falling line is followed, not mirrored} -body {
    format %.1f [expr {[measure::refine {0.47 101e-12} {0.49 99e-12} 100e-12 0.36 0.54] * 1e3}]
} -result 480.0

test refine-kept-high {a line that reaches 100 ps beyond the upper sweep point stops there} -body {
    measure::refine {0.47 90e-12} {0.49 90.5e-12} 100e-12 0.36 0.54
} -result 0.54

test refine-kept-low {a line that reaches 100 ps below the lower sweep point stops there} -body {
    measure::refine {0.47 109e-12} {0.49 109.5e-12} 100e-12 0.36 0.54
} -result 0.36

test refine-flat {slope runs of equal LSB fail} -body {
    measure::refine {0.47 98e-12} {0.49 98e-12} 100e-12 0.36 0.54
} -returnCodes error -match glob -result {the slope runs give the same LSB*}

test lock-unordered {sweep points out of order fail} -body {
    measure::lock_point {{0.6 90e-12} {0 110e-12}} 100e-12
} -returnCodes error -result {the sweep points are not in rising vhold}

test offset-known {fast first periods gain 185 ps on a settled 800 ps} -body {
    set edges [phase_edges 1e-9 [concat {700e-12 750e-12 780e-12 790e-12 795e-12} [lrepeat 12 800e-12]]]
    set rising [lmap {rise fall} [lrange $edges 0 end-1] {set rise}]
    lappend rising [lindex $edges end]
    lassign [measure::release_offset $rising] settled offset first second drift
    list [format %.1f [expr {$settled * 1e12}]] [format %.1f [expr {$offset * 1e12}]] [format %.3f $first] [format %.3f $second] [format %.3f $drift]
} -result {800.0 185.0 -12.500 -6.250 0.000}

test offset-slow-start {slow first periods give a negative offset} -body {
    set rising {0}
    foreach period [concat {900e-12 850e-12} [lrepeat 15 800e-12]] {
        lappend rising [expr {[lindex $rising end] + $period}]
    }
    lassign [measure::release_offset $rising] settled offset first second
    list [format %.1f [expr {$offset * 1e12}]] [format %.3f $first] [format %.3f $second]
} -result {-150.0 12.500 6.250}

test offset-drift {a period still rising in the settled window shows as drift, with its sign} -body {
    set rising {0}
    foreach period [concat [lrepeat 10 800e-12] {796e-12 798e-12 800e-12 802e-12 804e-12 806e-12}] {
        lappend rising [expr {[lindex $rising end] + $period}]
    }
    set falling {0}
    foreach period [concat [lrepeat 10 800e-12] {806e-12 804e-12 802e-12 800e-12 798e-12 796e-12}] {
        lappend falling [expr {[lindex $falling end] + $period}]
    }
    list [format %.3f [lindex [measure::release_offset $rising] 4]] [format %.3f [lindex [measure::release_offset $falling] 4]]
} -result {0.999 -0.999}

test offset-alternating {a period that alternates by one part in a thousand shows no drift} -body {
    set rising {0}
    foreach period [concat [lrepeat 10 800e-12] [lrepeat 3 830.0e-12 830.8e-12]] {
        lappend rising [expr {[lindex $rising end] + $period}]
    }
    format %.3f [lindex [measure::release_offset $rising] 4]
} -result 0.000

test fixed-zero {a small negative number prints as zero, with no minus sign} -body {
    list [measure::fixed -0.0004 3] [measure::fixed -0.004 2] [measure::fixed 2.5 1]
} -result {0.000 0.00 2.5}

test offset-short {a free run of 15 edges is too short for a settled period} -body {
    measure::release_offset [lrepeat 15 0]
} -returnCodes error -match glob -result {*15 rising edges of p0, fewer than 16}

# Outputs of four stages: op runs at 800 ps and on is its complement, whose
# falling edges lag by the first skew of a stage and rising edges by the second.
proc skew_signals {skews} {
    set signals [dict create]
    foreach stage {0 1 2 3} skew $skews {
        lassign $skew falling rising
        set positive [ring 800e-12 [expr {1e-9 + $stage * 100e-12}] 9e-9]
        set negative {}
        set index 0
        foreach edge $positive {
            lappend negative [expr {$edge + ($index % 2 ? $rising : $falling)}]
            incr index
        }
        dict set signals op$stage [list $positive 0]
        dict set signals on$stage [list $negative 1]
    }
    return $signals
}

test skew-worst-late {the largest skew is found with on late on stage 2} -body {
    set table [measure::load [table [scratch skew.txt] 10e-9 5e-12 [skew_signals {{10e-12 -10e-12} {0 0} {40e-12 0} {0 -20e-12}}]]]
    format %.1f [expr {[measure::stage_skew $table 2e-9 8e-9] * 1e12}]
} -result 40.0

test skew-worst-order {the largest skew is found in either order and keeps its sign} -body {
    set first [measure::load [table [scratch skew.txt] 10e-9 5e-12 [skew_signals {{-50e-12 0} {0 0} {30e-12 0} {0 0}}]]]
    set second [measure::load [table [scratch skew.txt] 10e-9 5e-12 [skew_signals {{30e-12 0} {0 0} {-50e-12 0} {0 0}}]]]
    list [format %.1f [expr {[measure::stage_skew $first 2e-9 8e-9] * 1e12}]] [format %.1f [expr {[measure::stage_skew $second 2e-9 8e-9] * 1e12}]]
} -result {-50.0 -50.0}

test skew-other-pair {op falling against on rising is measured too} -body {
    set table [measure::load [table [scratch skew.txt] 10e-9 5e-12 [skew_signals {{0 0} {0 0} {0 0} {0 35e-12}}]]]
    format %.1f [expr {[measure::stage_skew $table 2e-9 8e-9] * 1e12}]
} -result 35.0

test skew-still-stage {a stage that does not switch fails} -body {
    set signals [skew_signals {{0 0} {0 0} {0 0} {0 0}}]
    dict set signals op3 [list {} 0]
    measure::stage_skew [measure::load [table [scratch skew.txt] 10e-9 5e-12 $signals]] 2e-9 8e-9
} -returnCodes error -match glob -result {op3 does not switch*}

test skew-missing-output {a table without on1 fails} -body {
    set signals [skew_signals {{0 0} {0 0} {0 0} {0 0}}]
    dict unset signals on1
    measure::stage_skew [measure::load [table [scratch skew.txt] 10e-9 5e-12 $signals]] 2e-9 8e-9
} -returnCodes error -match glob -result {the waveform has no vector on1*}

test position-ideal {each ideal latch pattern reads as its own position} -body {
    set found {}
    foreach word {0xe1 0xc3 0x87 0x0f 0x1e 0x3c 0x78 0xf0} {
        lappend found [measure::position [lmap b {0 1 2 3 4 5 6 7} {expr {($word >> $b) & 1}}]]
    }
    set found
} -result {0 1 2 3 4 5 6 7}

test position-bubble {a pattern with a bubble takes the nearest position} -body {
    measure::position {1 1 1 1 0 0 1 0}
} -result 3

test position-undecided {an undecided latch has no position} -body {
    measure::position {1 1 x 1 0 0 0 0}
} -returnCodes error -result {latch 2 is undecided}

# Latch outputs holding the pattern of a position, switching to a second one at a time.
proc latch_signals {position {later ""} {from 0}} {
    set signals [dict create]
    set shift [expr {($position + 5) % 8}]
    set word [expr {((0x0f << $shift) | (0x0f >> (8 - $shift))) & 0xff}]
    set laterWord $word
    if {$later ne ""} {
        set shift [expr {($later + 5) % 8}]
        set laterWord [expr {((0x0f << $shift) | (0x0f >> (8 - $shift))) & 0xff}]
    }
    foreach b {0 1 2 3 4 5 6 7} {
        set before [expr {1.2 * (($word >> $b) & 1)}]
        set after [expr {1.2 * (($laterWord >> $b) & 1)}]
        dict set signals lat$b [list script "expr {\$t < $from ? $before : $after}"]
    }
    return $signals
}

# One conversion: start at 1 ns, stop at 3.5 ns, smp 0.2 ns after stop,
# both low at 10 ns; ck0 and p0 take the given edges.
proc freeze_table {latches clock {fall 10e-9} {phase {1.5e-9 2e-9 2.5e-9}}} {
    table [scratch freeze.txt] 12e-9 10e-12 [dict merge [dict create \
        start [list [list 1e-9 $fall] 0] \
        stop [list [list 3.5e-9 $fall] 0] \
        smp [list [list 3.7e-9 $fall] 0] \
        ck0 [list $clock 1] \
        p0 [list $phase 1]] $latches]
}

test freeze-held {a frozen position and a still ck0 are no miss} -body {
    set freezes [measure::freezes [measure::load [freeze_table [latch_signals 5] {}]] 0]
    list [llength $freezes] [lrange [lindex $freezes 0] 1 end] [measure::freeze_miss [lindex $freezes 0]]
} -result {1 {5 5 0 3} 0}

test freeze-moved {a position that moves after the first read is a miss} -body {
    set freezes [measure::freezes [measure::load [freeze_table [latch_signals 5 6 6e-9] {}]] 0]
    list [lrange [lindex $freezes 0] 1 end] [measure::freeze_miss [lindex $freezes 0]]
} -result {{5 6 0 3} 1}

test freeze-clock {a ck0 toggle within 5 ns of smp is a miss} -body {
    set freezes [measure::freezes [measure::load [freeze_table [latch_signals 2] {5e-9}]] 0]
    list [lrange [lindex $freezes 0] 1 end] [measure::freeze_miss [lindex $freezes 0]]
} -result {{2 2 1 3} 1}

test freeze-clock-before {a ck0 edge before smp is no miss} -body {
    set freezes [measure::freezes [measure::load [freeze_table [latch_signals 2] {3.0e-9}]] 0]
    measure::freeze_miss [lindex $freezes 0]
} -result 0

test freeze-undecided {a latch at mid-supply is a miss} -body {
    set latches [latch_signals 1]
    dict set latches lat4 [list script {expr 0.6}]
    set freezes [measure::freezes [measure::load [freeze_table $latches {}]] 0]
    list [lrange [lindex $freezes 0] 1 end] [measure::freeze_miss [lindex $freezes 0]]
} -result {{x x 0 3} 1}

test freeze-idle {a ring that never ran before smp is a miss} -body {
    set freezes [measure::freezes [measure::load [freeze_table [latch_signals 0] {} 10e-9 {}]] 0]
    list [lrange [lindex $freezes 0] 1 end] [measure::freeze_miss [lindex $freezes 0]]
} -result {{0 0 0 0} 1}

test freeze-cut-short {start falling before the second read fails} -body {
    measure::freezes [measure::load [freeze_table [latch_signals 1] {} 8e-9]] 0
} -returnCodes error -match glob -result {start falls 4.300 ns after smp, before the second read}

test freeze-no-smp {a table without smp fails} -body {
    set path [freeze_table [latch_signals 1] {}]
    set table [measure::load $path]
    dict unset table smp
    measure::freezes $table 0
} -returnCodes error -match glob -result {the waveform has no vector smp*}

test freeze-none {no conversion after the free run fails} -body {
    measure::freezes [measure::load [freeze_table [latch_signals 1] {}]] 2e-9
} -returnCodes error -match glob -result {no conversion after*}

# A run whose ring stops after two periods and lasts to the stall stop.
proc stalled_table {path vhold} {
    table $path 20.1e-9 20e-12 [dict create \
        start [list {0.2e-9} 0] \
        p0 [list [phase_edges 1e-9 {800e-12 800e-12}] 0] \
        vhold [list script [list expr $vhold]]]
}

# A whole ring run: sweep tables with LSB = 80 ps + 0.5 ps per % of vdd, which
# is 100 ps at 40 %, 480 mV; slope runs at 470 and 490 mV of 98 and 99 ps,
# whose line reaches 100 ps at 510 mV; and a lock run of 17 periods with two
# conversions, the second of which moves.
proc ring_tables {folder {lockHold 0.51} {minusHold 0.47} {stalls {}}} {
    file mkdir $folder
    foreach pct {0 15 30 45 60 75 90 100} {
        set path [file join $folder ring_sweep_$pct.txt]
        set vhold [expr {$pct / 100.0 * 1.2}]
        if {$pct in $stalls} {
            stalled_table $path $vhold
        } else {
            sweep_table $path [expr {8 * (80 + 0.5 * $pct) * 1e-12}] $vhold
        }
    }
    sweep_table [file join $folder ring_minus.txt] 784e-12 $minusHold
    if {"plus" in $stalls} {
        stalled_table [file join $folder ring_plus.txt] 0.49
    } else {
        sweep_table [file join $folder ring_plus.txt] 792e-12 0.49
    }
    set periods [concat {700e-12 750e-12 780e-12 790e-12 795e-12} [lrepeat 12 800e-12]]
    set free [expr {1e-9 + 17 * 800e-12 - 185e-12 + 100e-12}]
    set signals [dict merge [dict create \
        start [list [list 0.2e-9 $free [expr {$free + 2e-9}] [expr {$free + 11e-9}] [expr {$free + 13e-9}] [expr {$free + 22e-9}]] 0] \
        stop [list [list [expr {$free + 4.5e-9}] [expr {$free + 11e-9}] [expr {$free + 15.6e-9}] [expr {$free + 22e-9}]] 0] \
        smp [list [list [expr {$free + 4.7e-9}] [expr {$free + 11e-9}] [expr {$free + 15.8e-9}] [expr {$free + 22e-9}]] 0] \
        ck0 [list {} 1] \
        p0 [list [concat [phase_edges 1e-9 $periods] [expr {$free + 2.5e-9}] [expr {$free + 3e-9}] [expr {$free + 13.5e-9}] [expr {$free + 14e-9}]] 0] \
        vhold [list script [list expr $lockHold]]] \
        [latch_signals 3 4 [expr {$free + 18e-9}]]]
    set skewFree [skew_signals {{0 0} {12e-12 0} {0 -25e-12} {0 0}}]
    dict for {name signal} $skewFree {
        set edges [lmap edge [lindex $signal 0] {expr {$edge + 6e-9}}]
        dict set signals $name [list $edges [lindex $signal 1]]
    }
    return [table [file join $folder ring.txt] [expr {$free + 24e-9}] 10e-12 $signals]
}

test ring-figures {figures of a known ring run} -body {
    split [measure::ring [ring_tables [scratch ring]]] \n
} -result {{lsb_top_ps = 80.000} {lsb_15pct_ps = 87.500} {lsb_30pct_ps = 95.000} {lsb_45pct_ps = 102.500} {lsb_60pct_ps = 110.000} {lsb_75pct_ps = 117.500} {lsb_90pct_ps = 125.000} {lsb_floor_ps = 130.000} {stalled_points = 0} {vhold_sweep_mv = 480.00} {vhold_lock_mv = 510.00} {lock_in_range = 1} {slope_pct_per_mv = 0.0508} {lsb_lock_ps = 100.000} {offset_ps = 185.00} {offset_lsb = 1.850} {first_dev_pct = -12.500} {second_dev_pct = -6.250} {drift_pct = 0.000} {skew_ps = 25.00} {tap0_ps = 100.00} {tap1_ps = 100.00} {tap2_ps = 100.00} {tap3_ps = 100.00} {tap4_ps = 100.00} {tap5_ps = 106.00} {tap6_ps = 81.50} {tap7_ps = 112.50} {tap_sigma_pct = 8.738} {tap_step_max_lsb = 0.1850} {stop at 19.0250 ns: position 3 then 3, ck0 crossings 0, p0 crossings before smp 2} {stop at 30.1250 ns: position 3 then 4, ck0 crossings 0, p0 crossings before smp 2, missed} {freeze_misses = 1} {freeze_stops = 2} {freeze_phases = 1} {idle_stops = 0}}

test ring-stalled-points {stalled sweep points print no LSB, are counted, and leave the lock to the rest} -body {
    set lines [split [measure::ring [ring_tables [scratch ring] 0.51 0.47 {60 75 90 100}]] \n]
    lrange $lines 0 9
} -result {{lsb_top_ps = 80.000} {lsb_15pct_ps = 87.500} {lsb_30pct_ps = 95.000} {lsb_45pct_ps = 102.500} {the ring stalls with vhold at 60 % of vdd} {the ring stalls with vhold at 75 % of vdd} {the ring stalls with vhold at 90 % of vdd} {the ring stalls with vhold at 100 % of vdd} {stalled_points = 4} {vhold_sweep_mv = 480.00}}

test ring-stalled-end {out of range among running points, the lock takes the last running point} -body {
    set path [ring_tables [scratch ring] 0.36 0.35 {45 60 75 90 100}]
    file delete [file join [file dirname $path] ring_plus.txt]
    sweep_table [file join [file dirname $path] ring_plus.txt] 792e-12 0.37
    lrange [split [measure::ring $path] \n] 9 12
} -result {{vhold_sweep_mv = 360.00} {vhold_lock_mv = 360.00} {lock_in_range = 0} {slope_pct_per_mv = 0.0508}}

test ring-stalled-slope {a stalled slope run prints no slope and leaves the sweep's lock point} -body {
    set lines [split [measure::ring [ring_tables [scratch ring] 0.48 0.47 {plus}]] \n]
    lrange $lines 9 13
} -result {{the ring stalls 10 mV above the lock point} {vhold_sweep_mv = 480.00} {vhold_lock_mv = 480.00} {lock_in_range = 1} {lsb_lock_ps = 100.000}}

test ring-all-stalled {a ring that stalls at all but one point has no lock point} -body {
    measure::ring [ring_tables [scratch ring] 0.48 0.47 {15 30 45 60 75 90 100}]
} -returnCodes error -result {fewer than two sweep points}

test ring-lock-elsewhere {a lock run away from the lock point fails} -body {
    measure::ring [ring_tables [scratch ring] 0.48]
} -returnCodes error -match glob -result {the lock run holds vhold at 480.00 mV, not at the lock point 510.00 mV}

test ring-slope-elsewhere {a slope run away from the sweep's lock point fails} -body {
    measure::ring [ring_tables [scratch ring] 0.51 0.46]
} -returnCodes error -match glob -result {the minus run holds vhold at 460.00 mV, not at 470.00 mV}

# Ring nodes in phase order whose crossings follow each other by the given
# intervals, over and over, from 1 ns.
proc tap_signals {intervals} {
    set nodes {on3 op0 op1 op2 op3 on0 on1 on2}
    set edges [dict create]
    set time 1e-9
    while {$time < 9e-9} {
        foreach node $nodes interval $intervals {
            dict lappend edges $node $time
            set time [expr {$time + $interval}]
        }
    }
    set signals [dict create]
    foreach node $nodes {
        dict set signals $node [list [dict get $edges $node] 0]
    }
    return $signals
}

test taps-known {eight intervals of one stage delay each come back in phase order} -body {
    set table [measure::load [table [scratch taps.txt] 10e-9 5e-12 [tap_signals {90e-12 110e-12 100e-12 100e-12 100e-12 100e-12 120e-12 80e-12}]]]
    lmap interval [measure::tap_intervals $table 2e-9 8e-9] {format %.1f [expr {$interval * 1e12}]}
} -result {90.0 110.0 100.0 100.0 100.0 100.0 120.0 80.0}

test taps-wrap {the interval from p7 back to p0 is the last one, not the first} -body {
    set table [measure::load [table [scratch taps.txt] 10e-9 5e-12 [tap_signals {100e-12 100e-12 100e-12 100e-12 100e-12 100e-12 100e-12 150e-12}]]]
    format %.1f [expr {[lindex [measure::tap_intervals $table 2e-9 8e-9] 7] * 1e12}]
} -result 150.0

test taps-still-node {a node that does not switch fails} -body {
    set signals [tap_signals [lrepeat 8 100e-12]]
    dict set signals op2 [list {} 0]
    measure::tap_intervals [measure::load [table [scratch taps.txt] 10e-9 5e-12 $signals]] 2e-9 8e-9
} -returnCodes error -match glob -result {op2 follows op1 fewer than twice*}

test spread-known {intervals of 90 and 110 ps give 10.7 % and a largest step of 0.1} -body {
    lassign [measure::spread {90 110 90 110 90 110 90 110}] sigma largest
    list [format %.2f $sigma] [format %.3f $largest]
} -result {10.69 0.100}

test spread-order {the largest step is found in either order} -body {
    lmap values {{100 100 100 130} {130 100 100 100}} {format %.4f [lindex [measure::spread $values] 1]}
} -result {0.2093 0.2093}

test ring-missing-sweep {a missing sweep table fails} -body {
    set path [ring_tables [scratch ring]]
    file delete [file join [file dirname $path] ring_sweep_60.txt]
    measure::ring $path
} -returnCodes error -match glob -result {no waveform file*ring_sweep_60.txt}

test ring-garbled-slope {a garbled slope table fails} -body {
    set path [ring_tables [scratch ring]]
    set stream [open [file join [file dirname $path] ring_plus.txt] a]
    puts $stream "1e-8 1.2 nan 0.49"
    close $stream
    measure::ring $path
} -returnCodes error -match glob -result {*not a number}

# MODEL PARAMETERS

# A free run of eight phases: p(k) rises at phase k/8 of an 800 ps period
# plus shifts(k) ps and falls half a period later, ck0 rises 150 ps after p0,
# and each of the first ten periods runs 10 ps short. Phase 0 is at 1 ns,
# with p0 and p5 to p7 high.
proc warp {phase period} {
    return [expr {1e-9 + $phase * $period - 10e-12 * min($phase, 10.0)}]
}

proc phases_table {path shifts {period 800e-12}} {
    set signals [dict create start [list {0.2e-9} 0]]
    foreach k {0 1 2 3 4 5 6 7} {
        set high [expr {$k == 0 || $k >= 5}]
        set first [expr {$high ? fmod($k / 8.0 + 0.5, 1.0) : $k / 8.0}]
        set edges {}
        for {set phase $first} {$phase < 24.5} {set phase [expr {$phase + 0.5}]} {
            lappend edges [expr {[warp $phase $period] + [lindex $shifts $k] * 1e-12}]
        }
        dict set signals p$k [list $edges $high]
        if {$k == 0} {
            dict set signals ck0 [list [lmap edge $edges {expr {$edge + 150e-12}}] 1]
        }
    }
    table $path [warp 24.5 $period] 5e-12 $signals
}

test phases-ideal {equal phases give rises at k/8, falls half a period later, ck0, and 0.9 LSB gained by the nine short periods between the first ten rises} -body {
    set figures [measure::phases [measure::load [phases_table [scratch phases.txt] {0 0 0 0 0 0 0 0}]]]
    list [format %.2f [expr {[dict get $figures lsb] * 1e12}]] \
        [lmap value [dict get $figures rise] {format %.3f $value}] \
        [lmap value [dict get $figures fall] {format %.3f $value}] \
        [format %.4f [dict get $figures count]] [format %.2f [dict get $figures offset]]
} -result {100.00 {0.000 0.125 0.250 0.375 0.500 0.625 0.750 0.875} {0.500 0.625 0.750 0.875 0.000 0.125 0.250 0.375} 0.1875 0.90}

test phases-late-tap {p2 20 ps late moves the rise of latch 2 and the fall of latch 6 by half of it} -body {
    set figures [measure::phases [measure::load [phases_table [scratch phases.txt] {0 0 20 0 0 0 0 0}]]]
    list [format %.4f [lindex [dict get $figures rise] 2]] [format %.4f [lindex [dict get $figures fall] 6]]
} -result {0.2625 0.2625}

test phases-crossed {p2 and p3 exchanged put latch 3 ahead of latch 2} -body {
    set figures [measure::phases [measure::load [phases_table [scratch phases.txt] {0 0 100 -100 0 0 0 0}]]]
    expr {[lindex [dict get $figures rise] 3] < [lindex [dict get $figures rise] 2]}
} -result 1

test phases-scale {a period of 1600 ps is an LSB of 200 ps} -body {
    format %.2f [expr {[dict get [measure::phases [measure::load [phases_table [scratch phases.txt] {0 0 0 0 0 0 0 0} 1600e-12]]] lsb] * 1e12}]
} -result 200.00

test phases-missing-phase {a table without p5 fails} -body {
    set path [phases_table [scratch phases.txt] {0 0 0 0 0 0 0 0}]
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    set column [lsearch [lindex $lines 0] p5]
    set stream [open $path w]
    foreach line $lines {
        puts $stream [join [lreplace $line $column $column] " "]
    }
    close $stream
    measure::phases [measure::load $path]
} -returnCodes error -match glob -result {*no vector p5*}

# Pump states of the deck: idle to 40 ns, up, down, idle at half current from
# 80 ns, up at 140 ns, down at 160 ns, isolated from 180 ns.
proc pump_table {path idle up down idleHalf upHalf downHalf held} {
    set body [format {expr {$t < 40e-9 ? %g : ($t < 60e-9 ? %g : ($t < 80e-9 ? %g : ($t < 140e-9 ? %g : ($t < 160e-9 ? %g : ($t < 180e-9 ? %g : %g)))))}} \
        $idle $up $down $idleHalf $upHalf $downHalf $held]
    table $path 240e-9 0.5e-9 [dict create i(vforce) [list script $body]]
}

test pump-currents {16 uA up, 15 uA down against 1 uA idle, the mean half ratio and the leakage's sign} -body {
    set figures [measure::pump [measure::load [pump_table [scratch pump.txt] 1e-6 17e-6 -14e-6 0.5e-6 8.5e-6 -7.5e-6 -2e-9]]]
    list [format %.2f [expr {[dict get $figures up] * 1e6}]] [format %.2f [expr {[dict get $figures down] * 1e6}]] \
        [format %.4f [dict get $figures half]] [format %.2f [expr {[dict get $figures leak] * 1e9}]]
} -result {16.00 15.00 0.5167 2.00}

test pump-swapped {a pump that sinks on up fails} -body {
    measure::pump [measure::load [pump_table [scratch pump.txt] 0 -16e-6 16e-6 0 -8e-6 8e-6 0]]
} -returnCodes error -match glob -result {the pump sources -16.0* uA up*}

test pump-short {a run cut before the isolated slot fails} -body {
    set path [scratch pump.txt]
    table $path 200e-9 0.5e-9 [dict create i(vforce) [list script {expr 1e-6}]]
    measure::pump [measure::load $path]
} -returnCodes error -match glob -result {the waveform covers too little*}

proc preset_table {path level tau {end 300e-9}} {
    table $path $end 0.1e-9 [dict create pre [list {5e-9} 0] \
        vhold [list script [format {expr {$t < 5.01e-9 ? 0 : %g * (1 - exp(-($t - 5.01e-9) / %g))}} $level $tau]]]
}

test preset-level-tau {a preset to 700 mV with 20 ns gives both back} -body {
    set figures [measure::preset [measure::load [preset_table [scratch preset.txt] 0.7 20e-9]]]
    list [format %.3f [dict get $figures level]] [format %.1f [expr {[dict get $figures tau] * 1e9}]]
} -result {0.700 20.0}

test preset-curve {the response every ns from pre rising: near 0 V at first, 63 % after 20 ns} -body {
    set curve [dict get [measure::preset [measure::load [preset_table [scratch preset.txt] 0.7 20e-9]]] curve]
    list [llength $curve] [format %.3f [lindex $curve 0]] [format %.3f [lindex $curve 20]]
} -result {295 0.002 0.443}

test preset-unsettled {a preset still moving at the end of the run fails} -body {
    measure::preset [measure::load [preset_table [scratch preset.txt] 0.7 100e-9]]
} -returnCodes error -match glob -result {vhold still moves*}

test preset-no-pre {a run whose pre never rises fails} -body {
    set path [scratch preset.txt]
    table $path 300e-9 1e-9 [dict create pre [list {} 0] vhold [list script {expr 0.7}]]
    measure::preset [measure::load $path]
} -returnCodes error -result {pre never rises}

test calibration-figures {lock time, LSB of the conversion after ready and vhold at lock} -body {
    set figures [measure::calibration [measure::load [tdc_table 800e-12 100 180]]]
    list [format %.1f [expr {[dict get $figures lock] * 1e9}]] [format %.2f [expr {[dict get $figures lsb] * 1e12}]] \
        [format %.1f [expr {[dict get $figures vhold] * 1e3}]]
} -result {75.0 100.00 750.0}

test calibration-scale {a ring of 1600 ps after ready is an LSB of 200 ps} -body {
    format %.2f [expr {[dict get [measure::calibration [measure::load [tdc_table 1600e-12 50 90]]] lsb] * 1e12}]
} -result 200.00

proc histogram {path counts {header "code hits"}} {
    set stream [open $path w]
    puts $stream $header
    set code 0
    foreach count $counts {
        puts $stream "$code $count"
        incr code
    }
    close $stream
    return $path
}

test density-flat {equal counts give no DNL or INL, the open end codes aside} -body {
    lmap value [measure::density [histogram [scratch histogram.txt] [concat 7 [lrepeat 254 64] 3]]] {format %.4f $value}
} -result {0.0000 0.0000 64.0000}

test density-wide-code {one code twice as wide and its neighbour missing: DNL 1, INL 1} -body {
    set counts [concat 7 [lrepeat 100 64] 128 0 [lrepeat 152 64] 3]
    lmap value [lrange [measure::density [histogram [scratch histogram.txt] $counts]] 0 1] {format %.4f $value}
} -result {1.0000 1.0000}

test density-order {a narrow code first or last gives the same DNL} -body {
    set early [concat 0 48 [lrepeat 252 64] 80 0]
    set late [concat 0 80 [lrepeat 252 64] 48 0]
    lmap counts [list $early $late] {format %.4f [lindex [measure::density [histogram [scratch histogram.txt] $counts]] 0]}
} -result {0.2500 0.2500}

test density-inl-ramp {a slow drift of the code widths adds up to INL} -body {
    set counts [list 0]
    for {set code 1} {$code <= 254} {incr code} {
        lappend counts [expr {$code <= 127 ? 66 : 62}]
    }
    lappend counts 0
    lmap value [lrange [measure::density [histogram [scratch histogram.txt] $counts]] 0 1] {format %.4f $value}
} -result {0.0312 3.9688}

test density-missing {a missing histogram fails} -body {
    measure::density [scratch no_histogram.txt]
} -returnCodes error -match glob -result {no histogram*}

test density-header {a histogram without its header fails} -body {
    measure::density [histogram [scratch histogram.txt] {1 2 3 4 5} "codes"]
} -returnCodes error -match glob -result {*not the header*}

test density-garbled {a garbled count fails} -body {
    set path [histogram [scratch histogram.txt] {1 2 3 4 5}]
    set stream [open $path a]
    puts $stream "5 x7"
    close $stream
    measure::density $path
} -returnCodes error -match glob -result {*is not a code and a count}

test density-skipped-code {a code left out fails} -body {
    set path [scratch histogram.txt]
    set stream [open $path w]
    puts $stream "code hits\n0 1\n1 5\n3 5\n4 5\n5 1"
    close $stream
    measure::density $path
} -returnCodes error -match glob -result {*code 3 where 2 was due}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
