#!/usr/bin/env tclsh
# Figures of the tdc, hold and startup decks from their wrdata tables.

namespace eval measure {
    variable vdd 1.2
}

# WAVEFORM TABLES

# A table is written by ngspice's wrdata with wr_singlescale and wr_vecnames:
# one header line of names, then one row of numbers per time point.
proc measure::load {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower [lindex $names 0]] ne "time" || [llength $names] < 2} {
        error "$path: the first line is not a header of time and vectors"
    }
    set keys {}
    foreach name $names {
        set key [short $name]
        if {$key in $keys} {
            error "$path: two vectors are both named $key"
        }
        lappend keys $key
    }
    set columns [dict create]
    foreach key $keys {
        dict set columns $key {}
    }
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path: line $row has [llength $words] values, not [llength $names]"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path: line $row holds '$word', which is not a number"
            }
        }
        set time [lindex $words 0]
        if {$time < $previous} {
            error "$path: time runs backwards at line $row"
        }
        set previous $time
        foreach key $keys word $words {
            dict lappend columns $key $word
        }
    }
    if {[llength [dict get $columns time]] < 2} {
        error "$path: fewer than two time points"
    }
    return $columns
}

# A vector's name without v() and without the instance path: v(xtdc.p0) is p0.
proc measure::short {name} {
    set name [string tolower $name]
    regexp {^v\((.*)\)$} $name -> name
    return [lindex [split $name .] end]
}

proc measure::column {table name} {
    set key [short $name]
    if {![dict exists $table $key]} {
        error "the waveform has no vector $name (only [join [dict keys $table] {, }])"
    }
    return [dict get $table $key]
}

# Times at which values cross level in direction rise or fall, interpolated.
proc measure::crossings {times values level direction} {
    set found {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$lastValue < $level && $value >= $level}]
        set down [expr {$lastValue > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            if {$value == $lastValue} {
                lappend found $time
            } else {
                lappend found [expr {$lastTime + ($level - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
            }
        }
        set lastTime $time
        set lastValue $value
    }
    return $found
}

# Value at a time, interpolated.
proc measure::at {times values when} {
    if {$when < [lindex $times 0] || $when > [lindex $times end]} {
        error "time $when lies outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $when} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
}

proc measure::within {list from to} {
    set kept {}
    foreach item $list {
        if {$item >= $from && $item <= $to} {
            lappend kept $item
        }
    }
    return $kept
}

# Mean period of the rising edges of a phase between two times.
proc measure::period {table name from to} {
    variable vdd
    set edges [within [crossings [column $table time] [column $table $name] [expr {$vdd / 2}] rise] $from $to]
    if {[llength $edges] < 3} {
        error "$name has [llength $edges] rising edges between $from and $to s, too few for a period"
    }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

# Full-swing periods: a period counts once the signal has gone below 20% and
# then above 80% of the supply, so a ring idling at mid-rail counts nothing.
proc measure::full_periods {times values from to} {
    variable vdd
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set state none
    set count 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$value <= $low} {
            set state low
        } elseif {$value >= $high && $state eq "low"} {
            set state high
            incr count
        }
    }
    return [expr {max(0, $count - 1)}]
}

# CONVERSIONS

# Each conversion: start rises, stop rises after it, code is read just before
# start falls. A stop already high when start rises is a swapped edge.
proc measure::conversions {table} {
    variable vdd
    set times [column $table time]
    set start [column $table start]
    set stop [column $table stop]
    set code [column $table code]
    set half [expr {$vdd / 2}]
    set rises [crossings $times $start $half rise]
    set falls [crossings $times $start $half fall]
    set stops [crossings $times $stop $half rise]
    if {[llength $rises] == 0} {
        error "start never rises"
    }
    set found {}
    foreach rise $rises {
        if {[at $times $stop $rise] > $half} {
            error "stop is high when start rises at $rise s: stop before start"
        }
        set after [within $stops $rise [lindex $times end]]
        set fall [lindex [within $falls $rise [lindex $times end]] 0]
        if {[llength $after] == 0 || ($fall ne "" && [lindex $after 0] > $fall)} {
            error "start at $rise s has no stop before start falls"
        }
        if {$fall eq ""} {
            error "start at $rise s never falls, so its code is never read"
        }
        set edge [lindex $after 0]
        lappend found [list $rise $edge [expr {round([at $times $code [expr {$fall - 0.1e-9}]])}]]
    }
    return $found
}

# Error in codes of every conversion against interval / lsb, both in seconds.
proc measure::errors {conversions lsb} {
    set found {}
    foreach conversion $conversions {
        lassign $conversion rise edge code
        lappend found [list [expr {$edge - $rise}] [expr {$code - ($edge - $rise) / $lsb}]]
    }
    return $found
}

# The signed error of largest size among those whose interval is near target.
proc measure::worst_near {errors target tolerance} {
    set worst ""
    foreach pair $errors {
        lassign $pair interval error
        if {abs($interval - $target) <= $tolerance && ($worst eq "" || abs($error) > abs($worst))} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        error "no conversion of [expr {$target * 1e9}] ns"
    }
    return $worst
}

proc measure::worst {errors} {
    set worst ""
    foreach pair $errors {
        set error [lindex $pair 1]
        if {$worst eq "" || abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    if {$worst eq ""} {
        error "no conversions"
    }
    return $worst
}

# The longest conversion, whose free-running ring gives the LSB.
proc measure::longest {conversions} {
    set best ""
    foreach conversion $conversions {
        lassign $conversion rise edge
        if {$best eq "" || $edge - $rise > [lindex $best 1] - [lindex $best 0]} {
            set best $conversion
        }
    }
    return $best
}

proc measure::first_rise {table name} {
    variable vdd
    set edges [crossings [column $table time] [column $table $name] [expr {$vdd / 2}] rise]
    if {[llength $edges] == 0} {
        error "$name never rises"
    }
    return [lindex $edges 0]
}

# DECK FIGURES

proc measure::tdc {path} {
    set table [load $path]
    set locked [first_rise $table ready]
    set lock [expr {$locked - [first_rise $table en]}]
    set all [conversions $table]
    set conversions {}
    foreach conversion $all {
        if {[lindex $conversion 0] > $locked} {
            lappend conversions $conversion
        }
    }
    lassign [longest $conversions] rise edge
    set lsb [expr {[period $table p0 [expr {$rise + 2e-9}] [expr {$edge - 0.5e-9}]] / 8}]
    set calibrating [first_rise $table cstart]
    set preset [expr {[period $table p0 [expr {$calibrating + 2e-9}] [expr {$calibrating + 40e-9}]] / 8}]
    set errors [errors $conversions $lsb]
    set lines {}
    foreach pair $errors {
        lassign $pair interval error
        lappend lines [format "conversion %.4f ns error %+.3f codes" [expr {$interval * 1e9}] $error]
    }
    lappend lines [format "lsb_ps = %.4f" [expr {$lsb * 1e12}]]
    lappend lines [format "lsb_preset_ps = %.4f" [expr {$preset * 1e12}]]
    lappend lines [format "lock_ns = %.3f" [expr {$lock * 1e9}]]
    lappend lines [format "err_10ns_codes = %.4f" [worst_near $errors 10e-9 2e-12]]
    lappend lines [format "err_max_codes = %.4f" [worst $errors]]
    return [join $lines \n]
}

# LSB before power-down against after the warm resume. A preset or pump pulse
# after power-down would recalibrate and hide the drift, so it is an error.
proc measure::hold {path} {
    variable vdd
    set table [load $path]
    set times [column $table time]
    set down [lindex [crossings $times [column $table en] [expr {$vdd / 2}] fall] 0]
    if {$down eq ""} {
        error "en never falls"
    }
    foreach name {pre up dn} {
        set pulses [within [crossings $times [column $table $name] [expr {$vdd / 2}] rise] $down [lindex $times end]]
        if {[llength $pulses] > 0} {
            error "$name pulses at [lindex $pulses 0] s after power-down: the resume recalibrated"
        }
    }
    set conversions [conversions $table]
    set before {}
    set after {}
    foreach conversion $conversions {
        if {[lindex $conversion 0] < $down} {
            set before $conversion
        } else {
            set after $conversion
        }
    }
    if {$before eq "" || $after eq ""} {
        error "a conversion is missing before or after the power-down"
    }
    set lsbs {}
    foreach conversion [list $before $after] {
        lassign $conversion rise edge
        lappend lsbs [expr {[period $table p0 [expr {$rise + 2e-9}] [expr {$edge - 0.5e-9}]] / 8}]
    }
    lassign $lsbs locked held
    return [join [list \
        [format "lsb_locked_ps = %.4f" [expr {$locked * 1e12}]] \
        [format "lsb_held_ps = %.4f" [expr {$held * 1e12}]] \
        [format "drift_pct = %.4f" [expr {100 * ($held - $locked) / $locked}]]] \n]
}

# Full-swing periods of p0 in the 50 ns after the ring is released.
proc measure::startup {path} {
    variable vdd
    set table [load $path]
    set times [column $table time]
    set release [lindex [crossings $times [column $table rst] [expr {$vdd / 2}] fall] end]
    if {$release eq ""} {
        error "the ring is never released"
    }
    if {$release + 50e-9 > [lindex $times end]} {
        error "the waveform ends before 50 ns after release"
    }
    return "periods = [full_periods $times [column $table p0] $release [expr {$release + 50e-9}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv deck path
    if {[info exists env(SIGNOFF_VDD)]} {
        set measure::vdd $env(SIGNOFF_VDD)
    }
    if {$path eq "" && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $deck.txt]
    }
    if {$deck ni {tdc hold startup}} {
        puts stderr "usage: measure.tcl tdc|hold|startup ?table?"
        exit 2
    }
    if {[catch {puts [measure::$deck $path]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
