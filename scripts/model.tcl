#!/usr/bin/env tclsh
# Usage: model.tcl agreement|linearity, as a signoff command bench.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] decks.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    namespace import ::decks::simulate
    variable sweepPoints {0 10 20 30 40 50 60 70 80 90 100}  ;# vhold in % of vdd
    variable densityRamp 256                                  ;# conversions per LSB
}

# BLOCK RUNS

# LSB of a free run at vhold = pct % of vdd, or nothing where the ring stalls.
proc model::sweep_point {pct} {
    set folder [simulate phases sweep_$pct [dict create hold_pct $pct edges 14]]
    set table [measure::load [file join $folder phases.txt]]
    lassign [measure::free_run $table] release end edges
    if {[llength $edges] < 14} {
        return ""
    }
    return [expr {([lindex $edges end] - [lindex $edges 5]) / ([llength $edges] - 6) / 8}]
}

# LSB against vhold over the sweep, as a list of {vhold lsb} in rising vhold.
proc model::sweep {points} {
    set found {}
    foreach pct $points {
        set lsb [sweep_point $pct]
        if {$lsb ne ""} {
            lappend found [list [expr {$pct / 100.0 * $::measure::vdd}] $lsb]
        }
    }
    if {[llength $found] < 2} {
        error "the ring runs at fewer than two sweep points"
    }
    return [lsort -real -index 0 $found]
}

# vhold in % of vdd where the LSB crosses 100 ps, or the nearer end of the sweep.
proc model::lock_pct {points} {
    lassign [measure::lock_point $points 100e-12] vhold
    return [expr {100.0 * $vhold / $::measure::vdd}]
}

proc model::phases_at {pct} {
    set folder [simulate phases phases [dict create hold_pct $pct edges 30]]
    return [measure::phases [measure::load [file join $folder phases.txt]]]
}

proc model::pump_table {} {
    set folder [simulate pump pump {}]
    set cap [decks::figure $folder cap_pf]
    set rows {}
    foreach share {0.1 0.3 0.5 0.7 0.9} {
        set table [file join $folder pump_$share.txt]
        lappend rows [list [expr {$share * $::measure::vdd}] [measure::pump [measure::load $table]]]
    }
    return [list [expr {$cap * 1e-12}] $rows]
}

proc model::preset_run {} {
    set folder [simulate preset preset {}]
    return [measure::preset [measure::load [file join $folder preset.txt]]]
}

# PARAMETER FILE
# The lsb points are those of the sweep; the pump is taken at the locked level of the hold leakage.
# The ring's tails have no finger groups yet, so the band lines leave the ring as it is, and every
# band takes the same sweep and preset.
proc model::write_parameters {path points phases pump preset} {
    lassign $pump cap rows
    set stream [open $path w]
    foreach band {0 1 2} {
        foreach point $points {
            lassign $point vhold lsb
            puts $stream [format "lsb %d %.5f %.4f" $band $vhold [expr {$lsb * 1e12}]]
        }
    }
    set ratios {}
    set leaks {}
    foreach row $rows {
        lassign $row volts figures
        puts $stream [format "pump %.3f %.5e %.5e" $volts [dict get $figures up] [dict get $figures down]]
        lappend ratios [dict get $figures half]
        lappend leaks [list $volts [dict get $figures leak]]
    }
    puts $stream [format "half_ratio %.5f" [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]]
    puts $stream [format "cap %.5e" $cap]
    puts $stream [format "supply %.4f" $::measure::vdd]
    set lock [dict get $phases vhold]
    set leak [lindex $leaks 0]
    foreach pair $leaks {
        if {abs([lindex $pair 0] - $lock) < abs([lindex $leak 0] - $lock)} {
            set leak $pair
        }
    }
    puts $stream [format "leak %.5e" [lindex $leak 1]]
    foreach band {0 1 2} {
        puts $stream [format "preset_v %d %.5f" $band [dict get $preset level]]
    }
    puts $stream [format "preset_tau %.4f" [expr {[dict get $preset tau] * 1e9}]]
    foreach volts [dict get $preset curve] {
        puts $stream [format "curve %.5f" $volts]
    }
    foreach k {0 1 2 3 4 5 6 7} rise [dict get $phases rise] fall [dict get $phases fall] {
        puts $stream [format "tap %d %.6f %.6f" $k $rise $fall]
    }
    puts $stream [format "count_frac %.6f" [dict get $phases count]]
    offsets $stream $phases
    close $stream
}

# The block runs time the ring's release but neither path of the gate, so the paths are taken as
# equal, apart from the half LSB by which the external stop path lags.
proc model::offsets {stream phases} {
    puts $stream [format "offset_cal %.4f" [dict get $phases offset]]
    puts $stream [format "offset_ext %.4f" [expr {[dict get $phases offset] + 0.5}]]
}

# MODEL RUN
# tdc_ctrl around the model in Icarus: a cold calibration and, with a ramp, a code-density run.
proc model::run_model {parameters ramp} {
    variable root
    set folder [file join $::env(SIGNOFF_DIR) model]
    file mkdir $folder
    set program [file join $folder model.vvp]
    exec iverilog -g2012 -o $program [file join $root rtl tdc_ctrl.sv] [file join $root rtl tdc_model.sv] \
        [file join $root benches model.sv]
    set histogram [file join $folder histogram.txt]
    set output [exec vvp -n $program +params=$parameters +ramp=$ramp +histogram=$histogram]
    set figures [dict create]
    foreach name {lock_ns vhold_lock_mv lsb_ps} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
            error "the model run printed no $name:\n$output"
        }
        dict set figures $name $value
    }
    dict set figures histogram $histogram
    return $figures
}

# BENCHES

# The model's locked LSB against the transistors' calibration at the same corner.
proc model::agreement {} {
    variable sweepPoints
    set points [sweep $sweepPoints]

    # three more points around the crossing, where the search ends
    set lock [lock_pct $points]
    foreach pct [list [expr {$lock - 2.5}] [expr {$lock + 2.5}]] {
        if {$pct > 0 && $pct < 100} {
            set lsb [sweep_point [format %.3f $pct]]
            if {$lsb ne ""} {
                lappend points [list [expr {$pct / 100.0 * $::measure::vdd}] $lsb]
            }
        }
    }
    set phases [phases_at [format %.3f $lock]]
    dict set phases vhold [expr {$lock / 100.0 * $::measure::vdd}]
    lappend points [list [dict get $phases vhold] [dict get $phases lsb]]
    set points [lsort -real -index 0 -unique $points]

    set parameters [file join $::env(SIGNOFF_DIR) parameters.txt]
    write_parameters $parameters $points $phases [pump_table] [preset_run]
    set modelled [run_model $parameters 0]

    set folder [simulate calibrate calibrate {}]
    set transistors [measure::calibration [measure::load [file join $folder calibrate.txt]]]
    set lsbModel [expr {[dict get $modelled lsb_ps] * 1e-12}]
    set lsbCircuit [dict get $transistors lsb]
    return [join [list \
        [format "lsb_model_ps = %.4f" [expr {$lsbModel * 1e12}]] \
        [format "lsb_circuit_ps = %.4f" [expr {$lsbCircuit * 1e12}]] \
        [format "lsb_err_pct = %.4f" [expr {100 * ($lsbModel - $lsbCircuit) / $lsbCircuit}]] \
        [format "vhold_model_mv = %.2f" [dict get $modelled vhold_lock_mv]] \
        [format "vhold_circuit_mv = %.2f" [expr {[dict get $transistors vhold] * 1e3}]] \
        [format "lock_model_ns = %.2f" [dict get $modelled lock_ns]] \
        [format "lock_circuit_ns = %.2f" [expr {[dict get $transistors lock] * 1e9}]]] \n]
}

# DNL and INL of one mismatch sample: its ring's LSB near the lock and its phases from transistor
# runs, then a calibration and a code-density ramp of the model.
proc model::linearity {} {
    variable densityRamp
    set points [sweep {56 68}]
    set lock [lock_pct $points]
    set phases [phases_at [format %.3f $lock]]
    dict set phases vhold [expr {$lock / 100.0 * $::measure::vdd}]
    lappend points [list [dict get $phases vhold] [dict get $phases lsb]]
    set points [lsort -real -index 0 -unique $points]

    # The pump and preset keep the model's defaults, since linearity does not depend on them,
    # except that the preset lands on this sample's lock point.
    set parameters [file join $::env(SIGNOFF_DIR) parameters.txt]
    set stream [open $parameters w]
    foreach band {0 1 2} {
        foreach point $points {
            lassign $point vhold lsb
            puts $stream [format "lsb %d %.5f %.4f" $band $vhold [expr {$lsb * 1e12}]]
        }
        puts $stream [format "preset_v %d %.5f" $band [dict get $phases vhold]]
    }
    puts $stream "pump 0.6 16e-6 16e-6"
    foreach k {0 1 2 3 4 5 6 7} rise [dict get $phases rise] fall [dict get $phases fall] {
        puts $stream [format "tap %d %.6f %.6f" $k $rise $fall]
    }
    puts $stream [format "count_frac %.6f" [dict get $phases count]]
    offsets $stream $phases
    close $stream

    set modelled [run_model $parameters $densityRamp]
    lassign [measure::density [dict get $modelled histogram]] dnl inl mean
    return [join [list \
        [format "dnl_lsb = %.4f" $dnl] \
        [format "inl_lsb = %.4f" $inl] \
        [format "hits_per_code = %.2f" $mean] \
        [format "lsb_ps = %.4f" [dict get $modelled lsb_ps]] \
        [format "tap_lsb_ps = %.4f" [expr {[dict get $phases lsb] * 1e12}]]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    if {$bench ni {agreement linearity}} {
        puts stderr "usage: model.tcl agreement|linearity"
        exit 2
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)]} {
            puts stderr "Error: $name is not set; model.tcl runs under signoff"
            exit 2
        }
    }
    set measure::vdd $env(SIGNOFF_VDD)
    if {[catch {puts [model::$bench]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
