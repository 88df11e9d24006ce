#!/usr/bin/env tclsh
# Lists MOS fingers that the kit's model does not describe and current mirrors whose devices differ.

namespace eval fingers {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable leaves {rppd rsil rhigh cap_cmim cparasitic}  ;# kit cells without a MOS inside
    variable widest 10e-6                                  ;# PMOS finger width
}

# A SPICE number with an optional scale suffix, such as 0.13u or 2e-6.
proc fingers::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# READING

# Logical lines of a netlist as {line text}, lower case, with continuations joined
# and comments and blank lines dropped.
proc fingers::lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set stream [open $path r]
    set raw [split [read $stream] \n]
    close $stream
    set found {}
    set number 0
    foreach text $raw {
        incr number
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            if {[llength $found] == 0} {
                error "$path:$number: a continuation line with no line before it"
            }
            lassign [lindex $found end] first joined
            lset found end [list $first "$joined [string range $text 1 end]"]
            continue
        }
        lappend found [list $number $text]
    }
    return [lmap item $found {list [lindex $item 0] [string tolower [lindex $item 1]]}]
}

# Splits an instance line into its name, nodes, called cell and parameters.
proc fingers::instance {text} {
    set words [regexp -all -inline {\S+} $text]
    set positional {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $word -> key value]} {
                error "'$word' is not a parameter"
            }
            dict set parameters $key $value
        } elseif {[dict size $parameters] > 0} {
            error "'$word' follows the parameters"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "an instance needs nodes and a cell"
    }
    return [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $parameters]
}

# A MOS instance as a dict of model, nodes, w, l and ng.
proc fingers::mos {name nodes model parameters} {
    if {[llength $nodes] != 4} {
        error "$model $name has [llength $nodes] nodes, not d g s b"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$model $name has no $key"
        }
    }
    set ng 1
    if {[dict exists $parameters ng]} {
        set ng [dict get $parameters ng]
        if {![string is integer -strict $ng] || $ng < 1} {
            error "$model $name has ng=$ng"
        }
    }
    set width [number [dict get $parameters w]]
    set length [number [dict get $parameters l]]
    if {$width <= 0 || $length <= 0} {
        error "$model $name has a width or length of zero or below"
    }
    lassign $nodes d g s b
    return [dict create name $name model $model d $d g $g s $s b $b w $width l $length ng $ng]
}

# Cells of the netlists, as name -> {ports devices calls}. Every line must be
# read: an element other than an instance, or an instance of an unknown cell, fails.
proc fingers::parse {paths} {
    variable models
    variable leaves
    set cells [dict create]
    set globals {0}
    set sources [dict create]
    foreach path $paths {
        set cell ""
        foreach item [lines $path] {
            lassign $item number text
            set where "$path:$number"
            set words [regexp -all -inline {\S+} $text]
            set head [lindex $words 0]
            if {$head eq ".subckt"} {
                if {$cell ne ""} {
                    error "$where: .subckt inside $cell"
                }
                set cell [lindex $words 1]
                set ports [lrange $words 2 end]
                if {$cell eq "" || [lsearch -glob $ports *=*] >= 0} {
                    error "$where: a .subckt line with no name or with parameters"
                }
                if {[dict exists $cells $cell]} {
                    error "$where: $cell is also defined in [dict get $sources $cell]"
                }
                dict set sources $cell $where
                dict set cells $cell [dict create ports $ports devices {} calls {}]
            } elseif {$head eq ".ends"} {
                if {$cell eq "" || ([llength $words] > 1 && [lindex $words 1] ne $cell)} {
                    error "$where: .ends does not close [expr {$cell eq "" ? "a subcircuit" : $cell}]"
                }
                set cell ""
            } elseif {$head eq ".global"} {
                lappend globals {*}[lrange $words 1 end]
            } elseif {[string index $head 0] eq "."} {
                continue
            } elseif {[string index $head 0] eq "x"} {
                if {$cell eq ""} {
                    error "$where: instance $head outside a subcircuit"
                }
                if {[catch {instance $text} parts]} {
                    error "$where: $parts"
                }
                lassign $parts name nodes called parameters
                if {$called in $models} {
                    if {[catch {mos $name $nodes $called $parameters} device]} {
                        error "$where: $device"
                    }
                    dict with cells $cell {
                        lappend devices $device
                    }
                } elseif {$called ni $leaves} {
                    dict with cells $cell {
                        lappend calls [list $name $nodes $called $where]
                    }
                }
            } else {
                error "$where: '$head' is not an instance, .subckt or .ends"
            }
        }
        if {$cell ne ""} {
            error "$path: $cell has no .ends"
        }
    }

    # calls resolved
    dict for {cell body} $cells {
        foreach call [dict get $body calls] {
            lassign $call name nodes called where
            if {![dict exists $cells $called]} {
                error "$where: $name calls $called, which no netlist defines"
            }
            set ports [dict get $cells $called ports]
            if {[llength $nodes] != [llength $ports]} {
                error "$where: $name gives $called [llength $nodes] nodes for [llength $ports] ports"
            }
        }
    }
    return [dict create cells $cells globals [lsort -unique $globals]]
}

# FLATTENING

# Every MOS below the top cells, with its path and its nodes on the top level.
# The tops are joined by their port names, as the level above them wires them.
proc fingers::flatten {netlist tops} {
    set cells [dict get $netlist cells]
    set found {}
    foreach top $tops {
        if {![dict exists $cells $top]} {
            error "no netlist defines the top cell $top"
        }
        set map [dict create]
        foreach port [dict get $cells $top ports] {
            dict set map $port $port
        }
        lappend found {*}[walk $netlist $top $map $top. [list $top]]
    }
    return $found
}

proc fingers::walk {netlist cell map prefix stack} {
    set body [dict get $netlist cells $cell]
    set globals [dict get $netlist globals]
    set found {}
    foreach device [dict get $body devices] {
        foreach key {d g s b} {
            dict set device $key [net [dict get $device $key] $map $prefix $globals]
        }
        dict set device name $prefix[dict get $device name]
        lappend found $device
    }
    foreach call [dict get $body calls] {
        lassign $call name nodes called
        if {$called in $stack} {
            error "$called calls itself through [join $stack { -> }]"
        }
        set inner [dict create]
        foreach port [dict get $netlist cells $called ports] node $nodes {
            dict set inner $port [net $node $map $prefix $globals]
        }
        lappend found {*}[walk $netlist $called $inner $prefix$name. [linsert $stack end $called]]
    }
    return $found
}

proc fingers::net {node map prefix globals} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node in $globals} {
        return $node
    }
    return $prefix$node
}

# CHECKS

proc fingers::microns {value} {
    return [format %g [expr {$value * 1e6}]]
}

proc fingers::same {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
}

# PMOS fingers wider than the model describes, once per cell.
proc fingers::wide {netlist} {
    variable widest
    set found {}
    dict for {cell body} [dict get $netlist cells] {
        foreach device [dict get $body devices] {
            dict with device {
                set finger [expr {$w / $ng}]
                if {$model eq "sg13_lv_pmos" && $finger > $widest * (1 + 1e-9)} {
                    lappend found "finger $cell.$name: sg13_lv_pmos w=[microns $w]u ng=$ng, [microns $finger] um fingers (at most [microns $widest] um)"
                }
            }
        }
    }
    return $found
}

# A mirror is a diode-connected MOS and every MOS of its model with the gate on
# the diode's drain and the source on its source, so a load or pair that only
# shares the gate node is not taken for a tail. Each pair that differs in
# finger width or length is listed once.
proc fingers::mirrors {devices} {
    set found {}
    set seen {}
    foreach diode $devices {
        if {[dict get $diode d] ne [dict get $diode g]} {
            continue
        }
        set diodeFinger [expr {[dict get $diode w] / [dict get $diode ng]}]
        foreach tail $devices {
            if {[dict get $tail name] eq [dict get $diode name]
                || [dict get $tail model] ne [dict get $diode model]
                || [dict get $tail g] ne [dict get $diode g]
                || [dict get $tail s] ne [dict get $diode s]} {
                continue
            }
            set pair [lsort [list [dict get $diode name] [dict get $tail name]]]
            if {$pair in $seen} {
                continue
            }
            lappend seen $pair
            set tailFinger [expr {[dict get $tail w] / [dict get $tail ng]}]
            if {![same $diodeFinger $tailFinger] || ![same [dict get $diode l] [dict get $tail l]]} {
                lappend found [format "mirror on %s: diode %s has %s um by %s um fingers, %s has %s um by %s um" \
                    [dict get $diode g] [dict get $diode name] [microns $diodeFinger] [microns [dict get $diode l]] \
                    [dict get $tail name] [microns $tailFinger] [microns [dict get $tail l]]]
            }
        }
    }
    return $found
}

proc fingers::check {paths tops} {
    set netlist [parse $paths]
    return [concat [wide $netlist] [mirrors [flatten $netlist $tops]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: fingers.tcl TOP\[,TOP...\] NETLIST..."
        exit 2
    }
    if {[catch {fingers::check [lrange $argv 1 end] [split [lindex $argv 0] ,]} items]} {
        puts stderr "Error: $items"
        exit 1
    }
    foreach item $items {
        puts $item
    }
    exit [expr {[llength $items] > 0}]
}
