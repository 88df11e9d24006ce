# DECK COMPOSITION
# A bench deck of the project, run as signoff runs a deck: the corner's header, the cells that
# signoff netlisted, the kit's standard cells, and the deck with its own copies of those cells
# taken out and its .param values replaced where asked.

namespace eval decks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    namespace export simulate
}

proc decks::inline {path cells} {
    variable root
    set stream [open $path r]
    set text [string map [list {$ROOT} $root] [read $stream]]
    close $stream
    set lines {}
    set skip ""
    foreach line [split $text \n] {
        if {$skip ne ""} {
            if {[regexp -nocase {^\.ends\M} $line]} {
                set skip ""
            }
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $cells} {
            set skip $name
            continue
        }
        if {[regexp -nocase {^\.include\s+['"]?([^'"\s]+)} $line -> file]} {
            if {[file tail $file] eq "sg13g2_stdcell.spice"} {
                continue
            }
            lappend lines {*}[inline [file normalize [file join [file dirname $path] $file]] $cells]
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc decks::compose {deck params} {
    variable root
    set kitCells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set cells {}
    set stream [open $::env(SIGNOFF_NETLIST) r]
    foreach {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read $stream]] {
        lappend cells [string tolower $name]
    }
    close $stream
    set body [inline [file join $root benches $deck.sp] $cells]
    set title [lindex $body 0]
    set kept {}
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\.param\s} $line]} {
            # vdd comes from the header
            regsub -all {\mvdd=\S+} $line {} line
            dict for {name value} $params {
                regsub -all "\\m$name=\\S+" $line "$name=$value" line
            }
            if {[string trim $line] eq ".param"} {
                continue
            }
        }
        lappend kept $line
    }
    set head [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" ".include $kitCells"]
    return [join [concat $head $kept] \n]
}

# One ngspice run of a deck in a folder of its own under the run folder. Any error in its log stops the bench.
proc decks::simulate {deck name params} {
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set stream [open [file join $folder run.sp] w]
    puts $stream [compose $deck $params]
    close $stream
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    # a line of stderr can land inside a printed number unless stdout is line-buffered
    set failed [catch {exec stdbuf -oL ngspice -b run.sp >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice stopped on $deck in $folder: $message"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\M|error:|simulation\(s\) aborted|Timestep too small|Unable to open|failed!|=\s*failed} $line]} {
            error "$deck in $folder: $line"
        }
    }
    return $folder
}

# A figure that a deck printed as "name = value" in its log.
proc decks::figure {folder name} {
    set stream [open [file join $folder run.log] r]
    set text [read $stream]
    close $stream
    if {![regexp -line -nocase "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "the run in $folder printed no $name"
    }
    return $value
}
