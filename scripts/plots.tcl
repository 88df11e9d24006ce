#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot}
    variable colours {tt "#1f4e9c" ss_cold "#1a8a5a" ff_hot "#c8381e"}
    variable samples 10                     ;# mismatch samples of the linearity rows
    variable holdCorner ff_hot
    variable output [file join [file dirname [file dirname [file normalize [info script]]]] doc]
    variable all {transfer linearity lsb_vhold calibration hold}
}

# RUN FOLDERS

proc plots::need {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    return $path
}

proc plots::read_text {path} {
    set stream [open [need $path] r]
    set text [read $stream]
    close $stream
    return $text
}

# Supply of a run, from the last .param vdd of its deck or header; measure's edges sit at half of it.
proc plots::vdd_of {folder} {
    set path [file join $folder run.sp]
    if {![file exists $path]} {
        set path [file join $folder header.spice]
    }
    set found [regexp -all -inline -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} [read_text $path]]
    if {[llength $found] == 0} {
        error "$path sets no vdd"
    }
    return [lindex $found end]
}

# Whether a run simulated the ring core from its schematic or from its extraction: the schematic's
# core instantiates the stage cell, the extracted core is flat.
proc plots::netlist_of {folder} {
    set path [file join $folder cells.spice]
    set inside 0
    set seen 0
    set stages 0
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "core"}]
            incr seen $inside
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* [lindex $words 0]] && [lindex $words end] eq "stage"} {
            incr stages
        }
    }
    if {!$seen} {
        error "$path holds no ring core"
    }
    return [expr {$stages > 0 ? "schematic" : "extracted layout"}]
}

# One word for the netlists of several runs, or each run's where they differ.
proc plots::netlists {folders names} {
    set words {}
    foreach folder $folders {
        lappend words [netlist_of $folder]
    }
    if {[llength [lsort -unique $words]] == 1} {
        return [lindex $words 0]
    }
    return [join [lmap word $words name $names {format "%s at %s" $word $name}] ", "]
}

proc plots::folder {run bench corner} {
    return [file join $run $bench $corner]
}

proc plots::sample_folder {run number} {
    variable corners
    return [file join $run linearity [lindex $corners 0]_sample_$number]
}

# MEASUREMENTS

# Conversions after ready as {interval_ns code}, with the tdc figure lsb_ps.
proc plots::transfer {path} {
    set table [measure::load $path]
    set locked [measure::first_rise $table ready]
    set points {}
    foreach conversion [measure::conversions $table] {
        lassign $conversion rise edge code
        if {$rise > $locked} {
            lappend points [list [expr {($edge - $rise) * 1e9}] $code]
        }
    }
    if {[llength $points] == 0} {
        error "$path: no conversion after ready"
    }
    if {![regexp -line {^lsb_ps = (\S+)$} [measure::tdc $path] -> lsb]} {
        error "$path: the tdc measurement gave no lsb_ps"
    }
    return [list $points $lsb]
}

proc plots::histogram {path} {
    return [measure::profile [measure::histogram [need $path]]]
}

# The model's LSB against vhold in one band, from the "lsb BAND VHOLD_V LSB_PS" lines of its parameters.
proc plots::lsb_points {path {band 0}} {
    set points {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "lsb"} {
            continue
        }
        lassign $words - index vhold lsb
        if {[llength $words] != 4 || ![string is integer -strict $index] || ![string is double -strict $vhold]
                || ![string is double -strict $lsb]} {
            error "$path: '$line' is not an lsb line of band, vhold and LSB"
        }
        if {$index == $band} {
            lappend points [list $vhold $lsb]
        }
    }
    if {[llength $points] < 2} {
        error "$path: [llength $points] lsb lines, too few for a curve"
    }
    return [lsort -real -index 0 $points]
}

# GNUPLOT

proc plots::block {name rows} {
    return "\$$name << EOD\n[join [lmap row $rows {join $row " "}] \n]\nEOD\n"
}

# Columns of a table between two times, as rows, with time scaled.
proc plots::trace {table names from to scale} {
    set columns [lmap name $names {measure::column $table $name}]
    set rows {}
    set index 0
    foreach time [measure::column $table time] {
        if {$time >= $from && $time <= $to} {
            set row [list [expr {$time * $scale}]]
            foreach column $columns {
                lappend row [lindex $column $index]
            }
            lappend rows $row
        }
        incr index
    }
    return $rows
}

proc plots::start {name title} {
    variable output
    return [join [list \
        "set terminal pngcairo size 640,400 font 'sans,9' noenhanced" \
        "set output '[file join $output $name.png]'" \
        "set title \"$title\"" \
        "set grid lw 0.5 lc rgb '#d0d0d0'" \
        "set key box opaque"] \n]\n
}

# gnuplot reports a fault on stderr but may still exit 0, so anything it says fails the plot.
proc plots::draw {name script} {
    variable output
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set path [file join $output $name.png]
    file delete $path
    if {[catch {exec gnuplot << $script 2>@1} said] || $said ne ""} {
        error "gnuplot on $name: $said"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    puts "wrote $path"
}

# PLOTS

proc plots::transfer_plot {run} {
    variable corners
    variable colours
    set folders [lmap corner $corners {folder $run tdc $corner}]
    set paths [lmap folder $folders {need [file join $folder tdc.txt]}]
    set source [netlists $folders $corners]
    set data ""
    set series {}
    set longest 0
    foreach corner $corners folder $folders path $paths {
        set measure::vdd [vdd_of $folder]
        lassign [transfer $path] points lsb
        append data [block $corner $points]
        foreach point $points {
            set longest [expr {max($longest, [lindex $point 0])}]
        }
        set colour [dict get $colours $corner]
        lappend series [format "\$%s using 1:2 with points pt 7 ps 0.8 lc rgb '%s' title '%s, LSB %.2f ps'" $corner $colour $corner $lsb]
        lappend series "x * 1000 / $lsb with lines dt 2 lc rgb '$colour' notitle"
    }
    set script [start transfer "Code against interval after calibration\\ntdc bench at [join $corners {, }], $source; $run"]
    append script $data
    append script [format "set xrange \[0:%.1f\]\n" [expr {ceil($longest) + 1}]]
    append script "set yrange \[0:*\]\nset xlabel 'interval (ns)'\nset ylabel 'code'\nset key top left\n"
    lappend series "NaN with lines dt 2 lc rgb '#404040' title 'interval / LSB'"
    append script "plot [join $series {, }]\n"
    draw transfer $script
}

proc plots::linearity_plot {run} {
    variable samples
    variable corners
    set folders {}
    set paths {}
    for {set number 1} {$number <= $samples} {incr number} {
        set folder [sample_folder $run $number]
        lappend folders $folder
        lappend paths [need [file join $folder model histogram.txt]]
    }
    set source [netlists $folders [lmap folder $folders {file tail $folder}]]
    set data ""
    set dnlSeries {}
    set inlSeries {}
    set worstDnl 0.0
    set worstInl 0.0
    set number 0
    foreach path $paths {
        incr number
        set rows [histogram $path]
        append data [block sample$number $rows]
        foreach row $rows {
            lassign $row code dnl inl
            set worstDnl [expr {max($worstDnl, abs($dnl))}]
            set worstInl [expr {max($worstInl, abs($inl))}]
        }
        lappend dnlSeries "\$sample$number using 1:2 with lines lw 0.8 lt $number notitle"
        lappend inlSeries "\$sample$number using 1:3 with lines lw 0.8 lt $number notitle"
    }
    set corner [lindex $corners 0]
    set title [format "DNL and INL of %d mismatch samples, largest |DNL| %.3f and |INL| %.3f LSB\\nlinearity bench at %s, real-number model on ring runs of the %s; %s" \
        $samples $worstDnl $worstInl $corner $source $run]
    set script [start linearity $title]
    append script $data
    append script "unset title\nunset key\nset multiplot layout 2,1 title \"$title\"\n"
    append script "set xrange \[0:255\]\nset format x ''\nset ylabel 'DNL (LSB)'\n"
    append script "plot [join $dnlSeries {, }]\n"
    append script "set format x '%g'\nset xlabel 'code'\nset ylabel 'INL (LSB)'\n"
    append script "plot [join $inlSeries {, }]\nunset multiplot\n"
    draw linearity $script
}

proc plots::lsb_vhold_plot {run} {
    variable corners
    variable colours
    set folders [lmap corner $corners {folder $run model $corner}]
    set paths [lmap folder $folders {need [file join $folder parameters.txt]}]
    set source [netlists $folders $corners]
    set data ""
    set series {}
    foreach corner $corners path $paths {
        append data [block $corner [lsb_points $path]]
        lappend series "\$$corner using 1:2 with linespoints pt 7 ps 0.7 lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    lappend series "100 with lines dt 3 lc rgb '#606060' title '100 ps'"
    set script [start lsb_vhold "LSB of the free-running ring against vhold\\nmodel bench's ring runs at [join $corners {, }], $source; $run"]
    append script $data
    append script "set xlabel 'vhold (V)'\nset ylabel 'LSB (ps)'\nset key top left\n"
    append script "plot [join $series {, }]\n"
    draw lsb_vhold $script
}

proc plots::calibration_plot {run} {
    variable corners
    variable colours
    set folders [lmap corner $corners {folder $run tdc $corner}]
    set paths [lmap folder $folders {need [file join $folder tdc.txt]}]
    set source [netlists $folders $corners]
    set data ""
    set series {}
    set last 0
    foreach corner $corners folder $folders path $paths {
        set measure::vdd [vdd_of $folder]
        set table [measure::load $path]
        set locked [measure::first_rise $table ready]
        set held [measure::at [measure::column $table time] [measure::column $table vhold] $locked]
        set end [expr {min($locked + 50e-9, [lindex [measure::column $table time] end])}]
        set last [expr {max($last, $end)}]
        append data [block $corner [trace $table vhold 0 $end 1e9]]
        append data [block ${corner}_lock [list [list [expr {$locked * 1e9}] $held]]]
        set colour [dict get $colours $corner]
        lappend series [format "\$%s using 1:(\$2 * 1000) with lines lw 1.2 lc rgb '%s' title '%s, ready at %.1f ns, %.1f mV'" \
            $corner $colour $corner [expr {$locked * 1e9}] [expr {$held * 1e3}]]
        lappend series "\$${corner}_lock using 1:(\$2 * 1000) with points pt 7 ps 1.2 lc rgb '$colour' notitle"
    }
    set script [start calibration "Calibration from power-up: vhold until ready\\ntdc bench at [join $corners {, }], $source; $run"]
    append script $data
    append script [format "set xrange \[0:%.0f\]\n" [expr {ceil($last * 1e9)}]]
    append script "set xlabel 'time (ns)'\nset ylabel 'vhold (mV)'\nset key bottom right noopaque\n"
    append script "plot [join $series {, }]\n"
    draw calibration $script
}

proc plots::hold_plot {run} {
    variable holdCorner
    set folder [folder $run hold $holdCorner]
    set path [need [file join $folder hold.txt]]
    set source [netlist_of $folder]
    set measure::vdd [vdd_of $folder]
    set table [measure::load $path]
    set times [measure::column $table time]
    set half [expr {$measure::vdd / 2}]
    set down [lindex [measure::crossings $times [measure::column $table en] $half fall] 0]
    if {$down eq ""} {
        error "$path: en never falls"
    }
    set up [lindex [measure::within [measure::crossings $times [measure::column $table en] $half rise] $down Inf] 0]
    if {$up eq ""} {
        error "$path: en never rises after the power-down"
    }
    set hold [measure::column $table vhold]
    set moved [expr {([measure::at $times $hold $up] - [measure::at $times $hold $down]) * 1e3}]
    set from [expr {max(0, $down - 0.2e-6)}]
    set to [lindex $times end]

    # vertical range of the power-down alone, as the calibration before it and a resume after it
    # would hide a drift of a few mV
    set held [lmap row [trace $table vhold $down $up 1] {expr {[lindex $row 1] * 1e3}}]
    set low [tcl::mathfunc::min {*}$held]
    set high [tcl::mathfunc::max {*}$held]
    set margin [expr {max(0.5, 0.25 * ($high - $low))}]
    set title [format "vhold over the power-down, which moves it by %+.2f mV\\nhold bench at %s, %s; %s" $moved $holdCorner $source $run]
    set script [start hold $title]
    append script [block hold [trace $table vhold $from $to 1e6]]
    append script [format "set object 1 rect from %.4f, graph 0 to %.4f, graph 1 fc rgb '#e4e4e4' fs solid 1.0 noborder behind\n" \
        [expr {$down * 1e6}] [expr {$up * 1e6}]]
    append script [format "set label 1 'en low' at %.4f, graph 0.92 center\n" [expr {($down + $up) / 2 * 1e6}]]
    append script [format "set xrange \[%.3f:%.3f\]\n" [expr {$from * 1e6}] [expr {$to * 1e6}]]
    append script [format "set yrange \[%.3f:%.3f\]\n" [expr {$low - $margin}] [expr {$high + $margin}]]
    append script "set xlabel 'time (us)'\nset ylabel 'vhold (mV)'\n"
    append script "plot \$hold using 1:(\$2 * 1000) with lines lw 1.2 lc rgb '#c8381e' title 'vhold'\n"
    draw hold $script
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: plots.tcl RUN ?-corners tt,ss_cold,ff_hot? ?[join $plots::all |] ...?, RUN the spec folder of a signoff run"
    set run [lindex $argv 0]
    set chosen {}
    for {set index 1} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "-corners" && $index + 1 < [llength $argv]} {
            set plots::corners [split [lindex $argv [incr index]] ,]
            foreach corner $plots::corners {
                if {![dict exists $plots::colours $corner]} {
                    puts stderr "Error: no corner $corner, only [join [dict keys $plots::colours] {, }]"
                    exit 2
                }
            }
        } elseif {$word in $plots::all} {
            lappend chosen $word
        } else {
            puts stderr $usage
            exit 2
        }
    }
    if {$run eq "" || [string match -* $run]} {
        puts stderr $usage
        exit 2
    }
    if {[llength $chosen] == 0} {
        set chosen $plots::all
    }
    if {![file isdirectory $run]} {
        puts stderr "Error: no run folder $run"
        exit 1
    }
    foreach name $chosen {
        if {[catch {plots::${name}_plot $run} message]} {
            puts stderr "Error: $name: $message"
            exit 1
        }
    }
}
