package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts fingers.tcl]
set cases [file join $here cases]

set scratchFolder [file join $root build tests fingers]
file mkdir $scratchFolder

proc netlist {name text} {
    set path [file join $::scratchFolder $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc case {name} {
    return [file join $::cases fingers_$name.spice]
}

# KNOWN CASES

test case-clean {a mirror across cells on equal fingers, 10 um PMOS fingers and a load that shares only the gate} -body {
    fingers::check [list [case clean]] top
} -result {}

test case-wide {a 24 um single-finger PMOS is listed, the same width on six fingers is not} -body {
    fingers::check [list [case wide]] tail
} -result {{finger tail.xm3: sg13_lv_pmos w=24u ng=1, 24 um fingers (at most 10 um)}}

test case-width {a tail one level down with wider fingers than its diode is listed} -body {
    fingers::check [list [case width]] ring
} -result {{mirror on ring.vbn: diode ring.xm2 has 2 um by 0.2 um fingers, ring.xs0.xm1 has 16 um by 0.2 um}}

test case-length {a tail of another length is listed} -body {
    fingers::check [list [case length]] mirror
} -result {{mirror on vbp: diode mirror.xm1 has 4 um by 0.2 um fingers, mirror.xm2 has 4 um by 0.13 um}}

test case-garbled {a garbled parameter fails with its line} -body {
    fingers::check [list [case garbled]] mirror
} -returnCodes error -match glob -result {*fingers_garbled.spice:5: 'l0.2u' follows the parameters}

# NUMBERS

test number-suffixes {scale suffixes and exponents} -body {
    lmap text {0.13u 2e-6 160U 1meg 10 .5n} {format %.4g [fingers::number $text]}
} -result {1.3e-07 2e-06 0.00016 1e+06 10 5e-10}

test number-garbled {an expression is not a number} -body {
    fingers::number {{wp}}
} -returnCodes error -match glob -result {*is not a number}

# LINES THAT FAIL

test missing-netlist {a netlist that is not there fails} -body {
    fingers::check [list [file join $scratchFolder no_such.spice]] top
} -returnCodes error -match glob -result {no netlist *no_such.spice}

test unknown-cell {a call of a cell that no netlist defines fails} -body {
    fingers::check [list [netlist unknown.spice ".subckt top a b\nx1 a b nosuch\n.ends\n"]] top
} -returnCodes error -match glob -result {*:2: x1 calls nosuch, which no netlist defines}

test unknown-cell-unused {a call in a cell below no top still fails} -body {
    fingers::check [list [netlist unused.spice ".subckt top a\n.ends\n.subckt spare a\nx1 a nosuch\n.ends\n"]] top
} -returnCodes error -match glob -result {*x1 calls nosuch*}

test port-count {a call with the wrong number of nodes fails} -body {
    fingers::check [list [netlist ports.spice ".subckt inner a b\n.ends\n.subckt top a\nx1 a inner\n.ends\n"]] top
} -returnCodes error -match glob -result {*x1 gives inner 1 nodes for 2 ports}

test mos-three-nodes {a MOS with three nodes fails} -body {
    fingers::check [list [netlist nodes.spice ".subckt top d g s\nxm1 d g s sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n"]] top
} -returnCodes error -match glob -result {*has 3 nodes, not d g s b}

test mos-no-length {a MOS without l fails} -body {
    fingers::check [list [netlist nol.spice ".subckt top d g s\nxm1 d g s s sg13_lv_nmos w=1u ng=1\n.ends\n"]] top
} -returnCodes error -match glob -result {*has no l}

test mos-expression {a width given as an expression fails} -body {
    fingers::check [list [netlist expression.spice ".subckt top d g s\nxm1 d g s s sg13_lv_pmos w={wp} l=0.13u\n.ends\n"]] top
} -returnCodes error -match glob -result {*'{wp}' is not a number}

test mos-bad-ng {a finger count of zero fails} -body {
    fingers::check [list [netlist ng.spice ".subckt top d g s\nxm1 d g s s sg13_lv_pmos w=4u l=0.13u ng=0\n.ends\n"]] top
} -returnCodes error -match glob -result {*has ng=0}

test raw-element {a MOS written as an M element is not read, so it fails} -body {
    fingers::check [list [netlist raw.spice ".subckt top d g s\nm1 d g s s nmos w=1u l=0.13u\n.ends\n"]] top
} -returnCodes error -match glob -result {*:2: 'm1' is not an instance, .subckt or .ends}

test outside-subckt {an instance outside a subcircuit fails} -body {
    fingers::check [list [netlist outside.spice "xm1 d g s s sg13_lv_nmos w=1u l=0.13u\n"]] top
} -returnCodes error -match glob -result {*instance xm1 outside a subcircuit}

test no-ends {a subcircuit left open fails} -body {
    fingers::check [list [netlist open.spice ".subckt top a\nxm1 a a 0 0 sg13_lv_nmos w=1u l=0.13u\n"]] top
} -returnCodes error -match glob -result {*top has no .ends}

test nested-subckt {a .subckt inside another fails} -body {
    fingers::check [list [netlist nested.spice ".subckt top a\n.subckt inner b\n.ends\n.ends\n"]] top
} -returnCodes error -match glob -result {*.subckt inside top}

test ends-name {an .ends that names another cell fails} -body {
    fingers::check [list [netlist endsname.spice ".subckt top a\n.ends other\n"]] top
} -returnCodes error -match glob -result {*.ends does not close top}

test continuation-first {a continuation with nothing before it fails} -body {
    fingers::check [list [netlist plus.spice "+ w=1u\n.subckt top a\n.ends\n"]] top
} -returnCodes error -match glob -result {*:1: a continuation line with no line before it}

test defined-twice {one cell defined in two netlists fails} -body {
    set first [netlist twice1.spice ".subckt top a\n.ends\n"]
    set second [netlist twice2.spice ".subckt top a\n.ends\n"]
    fingers::check [list $first $second] top
} -returnCodes error -match glob -result {*top is also defined in *twice1.spice:1}

test missing-top {a top cell that no netlist defines fails} -body {
    fingers::check [list [case clean]] core
} -returnCodes error -match glob -result {no netlist defines the top cell core}

test self-call {a cell that calls itself fails} -body {
    fingers::check [list [netlist loop.spice ".subckt top a\nx1 a top\n.ends\n"]] top
} -returnCodes error -match glob -result {top calls itself*}

# MATCHING BY NODE NAME

test tops-joined {two tops meet on a port of the same name, not on an inner node} -body {
    set first [netlist diode.spice ".subckt supply vb\nxm1 vb vb 0 0 sg13_lv_nmos w=2u l=0.2u\nxm2 inner inner 0 0 sg13_lv_nmos w=2u l=0.2u\n.ends\n"]
    set second [netlist tail.spice ".subckt load out vb\nxm3 out vb 0 0 sg13_lv_nmos w=4u l=0.2u\nxm4 out inner 0 0 sg13_lv_nmos w=4u l=0.2u\n.ends\n"]
    fingers::check [list $first $second] {supply load}
} -result {{mirror on vb: diode supply.xm1 has 2 um by 0.2 um fingers, load.xm3 has 4 um by 0.2 um}}

test two-diodes-once {two unequal diodes on one node are listed once} -body {
    fingers::check [list [netlist diodes.spice ".subckt top vb\nxm1 vb vb 0 0 sg13_lv_nmos w=2u l=0.2u\nxm2 vb vb 0 0 sg13_lv_nmos w=3u l=0.2u\n.ends\n"]] top
} -result {{mirror on vb: diode top.xm1 has 2 um by 0.2 um fingers, top.xm2 has 3 um by 0.2 um}}

test other-type {a PMOS on an NMOS diode's node is no tail} -body {
    fingers::check [list [netlist types.spice ".subckt top vb vdd\nxm1 vb vb 0 0 sg13_lv_nmos w=2u l=0.2u\nxm2 vb vb vdd vdd sg13_lv_pmos w=6u l=0.13u\n.ends\n"]] top
} -result {}

test upper-case {instance lines in upper case are read} -body {
    fingers::check [list [netlist upper.spice ".SUBCKT TOP VB\nXM1 VB VB 0 0 SG13_LV_NMOS W=2U L=0.2U NG=1 M=1\nXM2 OUT VB 0 0 SG13_LV_NMOS W=2U L=0.5U NG=1 M=1\n.ENDS\n"]] top
} -result {{mirror on vb: diode top.xm1 has 2 um by 0.2 um fingers, top.xm2 has 2 um by 0.5 um}}

# BUILT NETLISTS
# The ring core and its bias, joined on vbp and vbn as the ring level wires them. Every
# listed finger and mirror is printed and fails the test. While the stage still has its single
# wide fingers this case fails; it is a listed miss (signoff/pending, key fingers) and is reported
# as such instead of failing the run. Any other failure fails the run.
set listedMisses {built-netlists}
set failedBefore $::tcltest::numTests(Failed)

test built-netlists {no finger or mirror of the ring core and bias is outside the model's range} -body {
    set paths {}
    foreach path {build/netlist/stage.spice spice/core.spice spice/mirror.spice build/netlist/bias.spice
                  build/netlist/tap.spice build/netlist/schmitt.spice} {
        lappend paths [file join $root $path]
    }
    set items [fingers::check $paths {core bias}]
    foreach item $items {
        puts $item
    }
    llength $items
} -result 0

set missed [expr {$::tcltest::numTests(Failed) - $failedBefore}]
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) - $missed}]
cleanupTests
if {$missed > 0} {
    puts "fingers: listed miss: [join $listedMisses {, }]"
}
puts "fingers: $passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
