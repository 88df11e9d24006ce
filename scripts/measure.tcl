#!/usr/bin/env tclsh
# Figures of the tdc, hold, startup and ring decks from their wrdata tables.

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

# The signed error of largest size among the conversions of at most limit.
proc measure::worst_below {errors limit} {
    set worst ""
    foreach pair $errors {
        lassign $pair interval error
        if {$interval <= $limit && ($worst eq "" || abs($error) > abs($worst))} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        error "no conversion of at most [expr {$limit * 1e9}] ns"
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

# Least-squares line code = gain * interval / lsb + offset through the conversions.
# The offset in codes shows the start and stop paths, the gain the LSB's drift.
proc measure::line_fit {conversions lsb} {
    set count [llength $conversions]
    if {$count < 2} {
        error "a line needs two conversions, not $count"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach conversion $conversions {
        lassign $conversion rise edge code
        set x [expr {($edge - $rise) / $lsb}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $code}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $code}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "the conversions all have one interval, so no line fits them"
    }
    set gain [expr {($count * $sxy - $sx * $sy) / $spread}]
    return [list [expr {($sy - $gain * $sx) / $count}] $gain]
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

# Release of the first calibration window of eight reference cycles. The two-cycle windows of the
# band choice before it end within 20 ns.
proc measure::first_search {table} {
    variable vdd
    set times [column $table time]
    set values [column $table cstart]
    set falls [crossings $times $values [expr {$vdd / 2}] fall]
    foreach rise [crossings $times $values [expr {$vdd / 2}] rise] {
        set fall [lindex [within $falls $rise Inf] 0]
        if {$fall eq "" || $fall - $rise > 40e-9} {
            return $rise
        }
    }
    error "cstart never stays high for a search window"
}

# DECK FIGURES

namespace eval measure {
    variable shortLimit 0.31e-9  ;# short conversions, up to three LSB of 100 ps
}

proc measure::tdc {path} {
    variable shortLimit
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
    set calibrating [first_search $table]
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
    lappend lines [format "short_err_codes = %.4f" [worst_below $errors $shortLimit]]
    lassign [line_fit $conversions $lsb] offset gain
    lappend lines [format "offset_codes = %.4f" $offset]
    lappend lines [format "gain = %.5f" $gain]

    # preset and search on vhold
    # The first search window starts as the preset in the chosen band ends. The change over the two
    # cycles before it shows what is left of the preset's settling.
    set times [column $table time]
    set hold [column $table vhold]
    set presetEnd [at $times $hold $calibrating]
    lappend lines [format "vhold_preset_mv = %.2f" [expr {$presetEnd * 1e3}]]
    lappend lines [format "preset_settle_mv = %.2f" [expr {($presetEnd - [at $times $hold [expr {$calibrating - 12.8e-9}]]) * 1e3}]]
    lappend lines [format "vhold_lock_mv = %.2f" [expr {[at $times $hold $locked] * 1e3}]]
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

# RING DECK

namespace eval measure {
    variable ringPoints {0 15 30 45 60 75 90 100}  ;# sweep points, vhold in % of vdd
    variable lockTarget 100e-12
}

# Rising edges of p0 from the first rise of start until start falls, or the
# end of the table when it never does. Returns the release, that end and the edges.
proc measure::free_run {table} {
    variable vdd
    set times [column $table time]
    set start [column $table start]
    set half [expr {$vdd / 2}]
    set release [lindex [crossings $times $start $half rise] 0]
    if {$release eq ""} {
        error "start never rises"
    }
    set end [lindex [within [crossings $times $start $half fall] $release Inf] 0]
    if {$end eq ""} {
        set end [lindex $times end]
    }
    set edges [within [crossings $times [column $table p0] $half rise] $release $end]
    return [list $release $end $edges]
}

# LSB of a sweep run from its fourth to eighth p0 rising edges, as the deck
# takes it, or nothing for a ring that stalls: fewer than eight edges in a run
# that lasts 19 ns past release, as the deck's stall stop at 20 ns leaves it.
proc measure::sweep_lsb {table} {
    lassign [free_run $table] release end edges
    if {[llength $edges] >= 8} {
        return [expr {([lindex $edges 7] - [lindex $edges 3]) / 32}]
    }
    set length [expr {[lindex [column $table time] end] - $release}]
    if {$length >= 19e-9} {
        return ""
    }
    error "p0 has [llength $edges] rising edges after release, not eight, in a run cut [format %.2f [expr {$length * 1e9}]] ns after release"
}

# Time average of a vector over the whole table.
proc measure::average {table name} {
    set times [column $table time]
    set values [column $table $name]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2}]
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        error "the waveform spans no time"
    }
    return [expr {$sum / $span}]
}

# Lock point from pairs of {vhold lsb} in rising vhold: the first crossing of
# target from the top, linearly interpolated, or else the end nearer to it.
# Returns vhold, the LSB there, 1 when target lies in the range, and the
# vholds of the sweep points around the crossing.
proc measure::lock_point {points target} {
    if {[llength $points] < 2} {
        error "fewer than two sweep points"
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low v0 l0
        lassign $high v1 l1
        if {$v1 <= $v0} {
            error "the sweep points are not in rising vhold"
        }
        if {($l0 - $target) * ($l1 - $target) <= 0 && $l1 != $l0} {
            return [list [expr {$v0 + ($v1 - $v0) * ($target - $l0) / ($l1 - $l0)}] $target 1 $v0 $v1]
        }
    }
    lassign [lindex $points 0] top topLsb
    lassign [lindex $points end] floor floorLsb
    if {abs($topLsb - $target) <= abs($floorLsb - $target)} {
        return [list $top $topLsb 0 $top $top]
    }
    return [list $floor $floorLsb 0 $floor $floor]
}

# The line through the slope runs' {vhold lsb} pairs crossing target, kept
# between the sweep points low and high.
proc measure::refine {minus plus target low high} {
    lassign $minus v0 l0
    lassign $plus v1 l1
    if {$l1 == $l0} {
        error "the slope runs give the same LSB, [expr {$l0 * 1e12}] ps"
    }
    set vhold [expr {$v0 + ($v1 - $v0) * ($target - $l0) / ($l1 - $l0)}]
    return [expr {min(max($vhold, $low), $high)}]
}

# Periods after release against the settled period from the eleventh edge on.
# Returns the settled period, the offset summed over the first ten periods,
# the first and second periods as deviations in percent, and the drift over
# the settled window, its last two periods against its first two in percent.
# Pairs, since a ring period can alternate by a part in a thousand.
proc measure::release_offset {edges} {
    if {[llength $edges] < 16} {
        error "the free run has [llength $edges] rising edges of p0, fewer than 16"
    }
    set settled [expr {([lindex $edges end] - [lindex $edges 10]) / ([llength $edges] - 11)}]
    set offset 0.0
    for {set k 0} {$k < 10} {incr k} {
        set period [expr {[lindex $edges $k+1] - [lindex $edges $k]}]
        set offset [expr {$offset + $settled - $period}]
    }
    set deviations {}
    foreach k {0 1} {
        lappend deviations [expr {100 * ([lindex $edges $k+1] - [lindex $edges $k] - $settled) / $settled}]
    }
    set early [expr {([lindex $edges 12] - [lindex $edges 10]) / 2}]
    set late [expr {([lindex $edges end] - [lindex $edges end-2]) / 2}]
    return [list $settled $offset {*}$deviations [expr {100 * ($late - $early) / $settled}]]
}

# Skew between the two outputs of each stage: every crossing of op against the
# nearest opposite crossing of on, both ways. Returns the signed skew of largest
# size, positive when on is late.
proc measure::stage_skew {table from to} {
    variable vdd
    set times [column $table time]
    set half [expr {$vdd / 2}]
    set worst ""
    foreach stage {0 1 2 3} {
        set positive [column $table op$stage]
        set negative [column $table on$stage]
        set pairs 0
        foreach {opDirection onDirection} {rise fall fall rise} {
            set partners [crossings $times $negative $half $onDirection]
            if {[llength $partners] == 0} {
                error "on$stage never crosses mid-supply"
            }
            foreach edge [within [crossings $times $positive $half $opDirection] $from $to] {
                set nearest ""
                foreach partner $partners {
                    if {$nearest eq "" || abs($partner - $edge) < abs($nearest - $edge)} {
                        set nearest $partner
                    }
                }
                set skew [expr {$nearest - $edge}]
                if {$worst eq "" || abs($skew) > abs($worst)} {
                    set worst $skew
                }
                incr pairs
            }
        }
        if {$pairs == 0} {
            error "op$stage does not switch between $from and $to s"
        }
    }
    return $worst
}

# Mean time from each ring node's mid-supply crossing to the next node's, in
# phase order p0 to p7 and back to p0, for crossings of both directions
# between two times. Each interval is one stage's delay for one edge, so the
# eight intervals show the spread of the stage delays.
proc measure::tap_intervals {table from to} {
    variable vdd
    set times [column $table time]
    set half [expr {$vdd / 2}]
    set nodes {on3 op0 op1 op2 op3 on0 on1 on2}
    set edges {}
    foreach node $nodes {
        set values [column $table $node]
        lappend edges [lsort -real [concat [crossings $times $values $half rise] [crossings $times $values $half fall]]]
    }
    set means {}
    foreach k {0 1 2 3 4 5 6 7} {
        set node [lindex $nodes $k]
        set next [lindex $edges [expr {($k + 1) % 8}]]
        set sum 0.0
        set count 0
        foreach edge [within [lindex $edges $k] $from $to] {
            foreach later $next {
                if {$later > $edge} {
                    set sum [expr {$sum + $later - $edge}]
                    incr count
                    break
                }
            }
        }
        if {$count < 2} {
            error "[lindex $nodes [expr {($k + 1) % 8}]] follows $node fewer than twice between $from and $to s"
        }
        lappend means [expr {$sum / $count}]
    }
    return $means
}

# Relative spread of intervals: standard deviation over the mean in %, and the
# largest deviation from the mean in units of the mean.
proc measure::spread {intervals} {
    set mean [expr {double([tcl::mathop::+ {*}$intervals]) / [llength $intervals]}]
    set square 0.0
    set largest 0.0
    foreach interval $intervals {
        set square [expr {$square + ($interval - $mean) ** 2}]
        set largest [expr {max($largest, abs($interval / $mean - 1.0))}]
    }
    return [list [expr {100 * sqrt($square / ([llength $intervals] - 1)) / $mean}] $largest]
}

# Latch outputs at a time as a list of bits, lat0 first, x where undecided.
proc measure::latch_bits {table when} {
    variable vdd
    set times [column $table time]
    set bits {}
    foreach k {0 1 2 3 4 5 6 7} {
        set value [at $times [column $table lat$k] $when]
        if {$value >= 0.65 * $vdd} {
            lappend bits 1
        } elseif {$value <= 0.35 * $vdd} {
            lappend bits 0
        } else {
            lappend bits x
        }
    }
    return $bits
}

# Position of a latch word as the encoder takes it: the nearest ideal pattern
# in Hamming distance, the lowest position winning a tie.
proc measure::position {bits} {
    set word 0
    foreach bit $bits index {0 1 2 3 4 5 6 7} {
        if {$bit ni {0 1}} {
            error "latch $index is undecided"
        }
        set word [expr {$word | ($bit << $index)}]
    }
    set best 9
    set found 0
    for {set k 0} {$k < 8} {incr k} {
        set shift [expr {($k + 5) % 8}]
        set ideal [expr {((0x0f << $shift) | (0x0f >> (8 - $shift))) & 0xff}]
        set differ [expr {$word ^ $ideal}]
        set distance 0
        for {set b 0} {$b < 8} {incr b} {
            incr distance [expr {($differ >> $b) & 1}]
        }
        if {$distance < $best} {
            set best $distance
            set found $k
        }
    }
    return $found
}

# Frozen conversions after a time: for each stop, the latch position at smp
# + 1.0 ns and 5 ns later, the crossings of ck0 in the 5 ns after smp, and the
# crossings of p0 from start to smp, which show that the ring ran at all.
# Returns one {stop first second toggles moves} per conversion, x for a read
# with an undecided latch.
proc measure::freezes {table after} {
    variable vdd
    set times [column $table time]
    set half [expr {$vdd / 2}]
    set start [column $table start]
    set falls [crossings $times $start $half fall]
    set stops [crossings $times [column $table stop] $half rise]
    set samples [crossings $times [column $table smp] $half rise]
    set clock [column $table ck0]
    set clockEdges [concat [crossings $times $clock $half rise] [crossings $times $clock $half fall]]
    set phase [column $table p0]
    set phaseEdges [concat [crossings $times $phase $half rise] [crossings $times $phase $half fall]]
    set found {}
    foreach rise [within [crossings $times $start $half rise] $after Inf] {
        set fall [lindex [within $falls $rise Inf] 0]
        if {$fall eq ""} {
            error "start at $rise s never falls"
        }
        set edge [lindex [within $stops $rise $fall] 0]
        if {$edge eq ""} {
            error "start at $rise s has no stop before start falls"
        }
        set sample [lindex [within $samples $edge $fall] 0]
        if {$sample eq ""} {
            error "smp does not rise after the stop at $edge s"
        }
        # The logic captures the latches about 1.0 ns after smp at tt and 1.2 ns at ss_cold.
        set first [expr {$sample + 1.0e-9}]
        set second [expr {$first + 5e-9}]
        if {$second > $fall} {
            error "start falls [format %.3f [expr {($fall - $sample) * 1e9}]] ns after smp, before the second read"
        }
        set reads {}
        foreach when [list $first $second] {
            set bits [latch_bits $table $when]
            lappend reads [expr {"x" in $bits ? "x" : [position $bits]}]
        }
        set toggles [llength [within $clockEdges $sample [expr {$sample + 5e-9}]]]
        set moves [llength [within $phaseEdges $rise $sample]]
        lappend found [list $edge {*}$reads $toggles $moves]
    }
    if {[llength $found] == 0} {
        error "no conversion after [expr {$after * 1e9}] ns"
    }
    return $found
}

# A frozen stop misses when a read is undecided, the position moves or ck0
# toggles, and so does a stop whose ring never ran, since it proves nothing.
proc measure::freeze_miss {freeze} {
    lassign $freeze edge first second toggles moves
    return [expr {$first eq "x" || $second eq "x" || $first != $second || $toggles > 0 || $moves == 0}]
}

# A number in fixed point without a minus sign on zero.
proc measure::fixed {value digits} {
    set text [format %.${digits}f $value]
    if {[string trimleft $text -] == 0} {
        return [string trimleft $text -]
    }
    return $text
}

# The sweep tables sit beside the lock run's table: NAME_sweep_PCT.txt for
# each point, NAME_minus.txt and NAME_plus.txt 10 mV either side of the
# sweep's lock point.
proc measure::ring {path} {
    variable vdd
    variable ringPoints
    variable lockTarget
    set stem [file rootname $path]
    set lines {}

    # LSB sweep
    set points {}
    set stalled 0
    foreach pct $ringPoints {
        set table [load ${stem}_sweep_$pct.txt]
        set vhold [average $table vhold]
        if {abs($vhold - $pct / 100.0 * $vdd) > 2e-3} {
            error "the sweep run at $pct % of vdd holds vhold at [format %.1f [expr {$vhold * 1e3}]] mV"
        }
        set lsb [sweep_lsb $table]
        if {$lsb eq ""} {
            lappend lines "the ring stalls with vhold at $pct % of vdd"
            incr stalled
            continue
        }
        lappend points [list $vhold $lsb]
        set name [expr {$pct == 0 ? "top" : ($pct == 100 ? "floor" : "${pct}pct")}]
        lappend lines "lsb_${name}_ps = [fixed [expr {$lsb * 1e12}] 3]"
    }
    lappend lines "stalled_points = $stalled"

    # lock point and slope
    # The line through the slope runs places the lock run, as the deck does.
    lassign [lock_point $points $lockTarget] sweepLock - inRange low high
    set sides {}
    foreach side {minus plus} sign {-1 1} where {below above} {
        set table [load ${stem}_$side.txt]
        set vhold [average $table vhold]
        set expected [expr {min(max($sweepLock + $sign * 10e-3, 0.0), $vdd)}]
        if {abs($vhold - $expected) > 2e-3} {
            error "the $side run holds vhold at [format %.2f [expr {$vhold * 1e3}]] mV, not at [format %.2f [expr {$expected * 1e3}]] mV"
        }
        set lsb [sweep_lsb $table]
        if {$lsb eq ""} {
            lappend lines "the ring stalls 10 mV $where the lock point"
        }
        lappend sides [list $vhold $lsb]
    }
    lassign $sides minus plus
    lassign $minus lowHold lowLsb
    lassign $plus highHold highLsb
    set lock $sweepLock
    if {$lowLsb ne "" && $highLsb ne ""} {
        if {$highHold - $lowHold < 5e-3} {
            error "the slope runs are [format %.2f [expr {($highHold - $lowHold) * 1e3}]] mV apart"
        }
        set slope [expr {100 * ($highLsb - $lowLsb) / (($highHold - $lowHold) * 1e3) / (($highLsb + $lowLsb) / 2)}]
        if {$inRange} {
            set lock [refine $minus $plus $lockTarget $low $high]
        }
    }
    lappend lines "vhold_sweep_mv = [fixed [expr {$sweepLock * 1e3}] 2]"
    lappend lines "vhold_lock_mv = [fixed [expr {$lock * 1e3}] 2]"
    lappend lines "lock_in_range = $inRange"
    if {[info exists slope]} {
        lappend lines "slope_pct_per_mv = [fixed $slope 4]"
    }

    # release offset and skew
    set table [load $path]
    set held [average $table vhold]
    if {abs($held - $lock) > 2e-3} {
        error "the lock run holds vhold at [format %.2f [expr {$held * 1e3}]] mV, not at the lock point [format %.2f [expr {$lock * 1e3}]] mV"
    }
    lassign [free_run $table] release end edges
    lassign [release_offset $edges] settled offset first second drift
    set skew [stage_skew $table [lindex $edges 10] [lindex $edges end]]
    lappend lines "lsb_lock_ps = [fixed [expr {$settled / 8 * 1e12}] 3]"
    lappend lines "offset_ps = [fixed [expr {$offset * 1e12}] 2]"
    lappend lines "offset_lsb = [fixed [expr {$offset / ($settled / 8)}] 3]"
    lappend lines "first_dev_pct = [fixed $first 3]"
    lappend lines "second_dev_pct = [fixed $second 3]"
    lappend lines "drift_pct = [fixed $drift 3]"
    lappend lines "skew_ps = [fixed [expr {abs($skew) * 1e12}] 2]"
    set intervals [tap_intervals $table [lindex $edges 10] [lindex $edges end]]
    foreach interval $intervals k {0 1 2 3 4 5 6 7} {
        lappend lines "tap${k}_ps = [fixed [expr {$interval * 1e12}] 2]"
    }
    lassign [spread $intervals] sigma largest
    lappend lines "tap_sigma_pct = [fixed $sigma 3]"
    lappend lines "tap_step_max_lsb = [fixed $largest 4]"

    # freeze
    set freezes [freezes $table $end]
    set misses 0
    set idle 0
    set positions {}
    foreach freeze $freezes {
        lassign $freeze edge first second toggles moves
        set miss [freeze_miss $freeze]
        incr misses $miss
        incr idle [expr {$moves == 0}]
        if {$moves > 0 && $first ne "x" && $first ni $positions} {
            lappend positions $first
        }
        lappend lines [format "stop at %.4f ns: position %s then %s, ck0 crossings %d, p0 crossings before smp %d%s" \
            [expr {$edge * 1e9}] $first $second $toggles $moves [expr {$miss ? ", missed" : ""}]]
    }
    lappend lines "freeze_misses = $misses"
    lappend lines "freeze_stops = [llength $freezes]"
    lappend lines "freeze_phases = [llength $positions]"
    lappend lines "idle_stops = $idle"
    return [join $lines \n]
}

# MODEL PARAMETERS

# Settled period and phase fractions of a free run of the ring, from the
# eleventh rising edge of p0 on. Latch k takes p(k) against p(k+4), so its
# input difference crosses upward at rise k and downward at fall k, each in
# periods after latch 0 rises; ck0 rises count periods after it. The offset is
# the time that the first ten periods gain on the settled ones, in LSB.
proc measure::phases {table} {
    variable vdd
    lassign [free_run $table] release end edges
    lassign [release_offset $edges] period gained
    set settled [lrange $edges 10 end]
    set from [lindex $settled 0]
    set to [lindex $settled end]
    set times [column $table time]
    set reference [differential_crossings $table 0 rise $from $to]

    set rises {}
    set falls {}
    foreach k {0 1 2 3 4 5 6 7} {
        lappend rises [phase_after [differential_crossings $table $k rise $from $to] $reference $period]
        lappend falls [phase_after [differential_crossings $table $k fall $from $to] $reference $period]
    }
    set clock [within [crossings $times [column $table ck0] [expr {$vdd / 2}] rise] $from $to]
    set count [phase_after $clock $reference $period]
    set lsb [expr {$period / 8}]
    return [dict create lsb $lsb rise $rises fall $falls count $count offset [expr {$gained / $lsb}]]
}

# Crossings of p(k) - p(k+4) through zero, in one direction, between two times.
proc measure::differential_crossings {table k direction from to} {
    set times [column $table time]
    set positive [column $table p$k]
    set negative [column $table p[expr {($k + 4) % 8}]]
    set difference [lmap a $positive b $negative {expr {$a - $b}}]
    set found [within [crossings $times $difference 0.0 $direction] $from $to]
    if {[llength $found] < 2} {
        error "p$k against p[expr {($k + 4) % 8}] crosses $direction [llength $found] times between $from and $to s"
    }
    return $found
}

# Mean delay of each event after the last reference edge before it, in periods.
proc measure::phase_after {events references period} {
    set sum 0.0
    set count 0
    foreach event $events {
        set last ""
        foreach reference $references {
            if {$reference <= $event} {
                set last $reference
            }
        }
        if {$last ne ""} {
            set sum [expr {$sum + ($event - $last) / $period}]
            incr count
        }
    }
    if {$count == 0} {
        error "no event follows a reference edge"
    }
    return [expr {$sum / $count}]
}

# Pump currents at one forced vhold from the windows of the pump deck, each
# the last 9 ns of a state: idle, up and down at full current, idle, up and
# down at half current, and the isolated hold over its last 30 ns. The pump's
# currents are taken against the idle current of their setting.
proc measure::pump {table} {
    set times [column $table time]
    set current [column $table i(vforce)]
    set means {}
    foreach {from to} {30 39 50 59 70 79 130 139 150 159 170 179 210 239} {
        lappend means [mean_over $times $current [expr {$from * 1e-9}] [expr {$to * 1e-9}]]
    }
    lassign $means idle up down idleHalf upHalf downHalf held
    set full [expr {$up - $idle}]
    set sink [expr {$idle - $down}]
    if {$full <= 0 || $sink <= 0} {
        error "the pump sources [expr {$full * 1e6}] uA up and sinks [expr {$sink * 1e6}] uA down"
    }
    set ratio [expr {(($upHalf - $idleHalf) / $full + ($idleHalf - $downHalf) / $sink) / 2}]
    return [dict create up $full down $sink half $ratio leak [expr {-$held}]]
}

# Time average of a vector between two times.
proc measure::mean_over {times values from to} {
    set sum 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 >= $from && $t1 <= $to} {
            set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2}]
            set span [expr {$span + $t1 - $t0}]
        }
    }
    if {$span < 0.5 * ($to - $from)} {
        error "the waveform covers too little of $from to $to s"
    }
    return [expr {$sum / $span}]
}

# Preset from 0 V: the level at the end of the run, the time from pre
# rising to 63.2 % of it, and vhold every ns from pre rising on.
proc measure::preset {table} {
    variable vdd
    set times [column $table time]
    set hold [column $table vhold]
    set start [lindex [crossings $times [column $table pre] [expr {$vdd / 2}] rise] 0]
    if {$start eq ""} {
        error "pre never rises"
    }
    set final [lindex $hold end]
    if {$final <= 0.05} {
        error "the preset ends at [expr {$final * 1e3}] mV"
    }
    if {abs([at $times $hold [expr {[lindex $times end] - 20e-9}]] - $final) > 0.01 * $final} {
        error "vhold still moves in the last 20 ns of the preset run"
    }
    set reach [lindex [crossings $times $hold [expr {(1 - exp(-1)) * $final}] rise] 0]
    if {$reach eq ""} {
        error "vhold never reaches 63 % of its end"
    }
    set curve {}
    for {set when $start} {$when <= [lindex $times end]} {set when [expr {$when + 1e-9}]} {
        lappend curve [at $times $hold $when]
    }
    return [dict create level $final tau [expr {$reach - $start}] curve $curve]
}

# Cold calibration from power-up: lock time, the held voltage at lock, and
# the LSB of the free run in the one conversion after ready.
proc measure::calibration {table} {
    set locked [first_rise $table ready]
    set lock [expr {$locked - [first_rise $table en]}]
    set conversions {}
    foreach conversion [conversions $table] {
        if {[lindex $conversion 0] > $locked} {
            lappend conversions $conversion
        }
    }
    if {[llength $conversions] == 0} {
        error "no conversion after ready"
    }
    lassign [longest $conversions] rise edge
    set lsb [expr {[period $table p0 [expr {$rise + 2e-9}] [expr {$edge - 0.5e-9}]] / 8}]
    set hold [at [column $table time] [column $table vhold] $locked]
    return [dict create lock $lock lsb $lsb vhold $hold]
}

# DNL and INL in LSB of each inner code from the counts of every code, as
# {code dnl inl}. The first and last codes are open at one end, so they are
# left out. INL is taken at the code transitions, as the running sum of DNL.
proc measure::profile {hits} {
    set inner [lrange $hits 1 end-1]
    if {[llength $inner] < 2} {
        error "[llength $hits] codes, too few for a profile"
    }
    set mean [expr {double([tcl::mathop::+ {*}$inner]) / [llength $inner]}]
    if {$mean <= 0} {
        error "no hits inside the range"
    }
    set rows {}
    set inl 0.0
    set code 1
    foreach count $inner {
        set dnl [expr {$count / $mean - 1.0}]
        set inl [expr {$inl + $dnl}]
        lappend rows [list $code $dnl $inl]
        incr code
    }
    return $rows
}

# Counts of a code-density histogram of "code hits" lines, codes from 0 in order.
proc measure::histogram {path} {
    if {![file readable $path]} {
        error "no histogram $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[lindex $lines 0] ne "code hits"} {
        error "$path: the first line is not the header 'code hits'"
    }
    set hits {}
    set expected 0
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\s*(\d+)\s+(\d+)\s*$} $line -> code count]} {
            error "$path: '$line' is not a code and a count"
        }
        if {$code != $expected} {
            error "$path: code $code where $expected was due"
        }
        lappend hits $count
        incr expected
    }
    if {[llength $hits] < 4} {
        error "$path: [llength $hits] codes, too few"
    }
    return $hits
}

# Largest |DNL| and |INL| of a histogram, and its mean count of an inner code.
proc measure::density {path} {
    set hits [histogram $path]
    set dnl 0.0
    set inl 0.0
    foreach row [profile $hits] {
        lassign $row code step sum
        set dnl [expr {max($dnl, abs($step))}]
        set inl [expr {max($inl, abs($sum))}]
    }
    set inner [lrange $hits 1 end-1]
    return [list $dnl $inl [expr {double([tcl::mathop::+ {*}$inner]) / [llength $inner]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv deck path
    if {[info exists env(SIGNOFF_VDD)]} {
        set measure::vdd $env(SIGNOFF_VDD)
    }
    if {$path eq "" && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $deck.txt]
    }
    if {$deck ni {tdc hold startup ring}} {
        puts stderr "usage: measure.tcl tdc|hold|startup|ring ?table?"
        exit 2
    }
    if {[catch {puts [measure::$deck $path]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
