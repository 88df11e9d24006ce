# GRID
# Units are um. Rows of stage and mirror share one frame, the slices have their own.
set pitch 0.51
set trackpitch 0.5
set buspitch 2.0
set stage_width 50.0
set frame(stage) {rail 0.3 ntop 3.0 ngate 3.22 track0 3.9 pgate 12.1 pbot 12.32 well 11.75 vdd 15.97 top 16.5}
set frame(slice) {rail 0.3 ntop 1.7 ngate 1.92 track0 2.6 pgate 7.3 pbot 7.52 well 6.95 vdd 9.15 top 9.8}
set tracks(stage) {vbn tna tn ln dn dp out run x runb in rs lp tp tpa vbp}
set tracks(slice) {VSS enb a sn y yb o sp VDD}
set frame(mirror) $frame(stage)
# en and enb take rows that stage 3 leaves empty at its right edge
set tracks(mirror) {vbn enb - - - - - - - - - - - en - vbp}

# DRAWING PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via {level x y} {
    pad via$level $x $y 0.2 0.2
}

proc vline {layer x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
}

proc hline {layer y x1 x2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.1}] [expr {$x2 + 0.15}] [expr {$y + 0.1}]
}

# A port's label must sit on a shape of the top cell itself, so a pad is painted under it.
proc label_at {name layer x y} {
    pad $layer $x $y 0.3 0.2
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Stacked vias from metal1 to metal4, with pads large enough for the minimum area rule.
proc stack {x y} {
    pad m1 $x $y 0.26 0.3
    foreach level {1 2 3} {via $level $x $y}
    pad m2 $x $y 0.3 0.5
    pad m3 $x $y 0.3 0.5
    pad m4 $x $y 0.2 0.3
}

# DEVICE CELLS
# Each size is drawn once by the kit's own procedure; its contacts are read back from the saved
# cell, whose rectangles are in 5 nm units.
proc device {type w l nf} {
    set name [string map {. p} "${type}mos_w${w}_l${l}_f${nf}"]
    if {[info exists ::shape($name)]} {return $name}
    set here [cellname list self]
    load $name
    set top [expr {$type eq "n"}]
    sg13g2::sg13_lv_${type}mos_draw [dict merge [sg13g2::sg13_lv_${type}mos_defaults] \
        [list w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}] conn_gates 0 \
             viagate 0 viasrc 0 viadrn 0 doports 0 full_metal 1]]
    save $name
    load $here

    set file [open $name.mag]
    set layer ""
    set strips {}
    set gates {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set x [expr {($x1 + $x2) * 0.0025}]
        switch $layer {
            ndiffc - pdiffc {lappend strips $x; set y1c [expr {$y1 * 0.005}]; set y2c [expr {$y2 * 0.005}]}
            polycont {lappend gates $x; set gate_y [expr {($y1 + $y2) * 0.0025}]}
        }
    }
    close $file
    set ::shape($name) [list strips [lsort -real $strips] gates [lsort -real $gates] \
        c1 $y1c c2 $y2c gate $gate_y]
    return $name
}

proc range {from to} {
    set list {}
    for {set i $from} {$i < $to} {incr i} {lappend list $i}
    return $list
}

# PLACEMENT AND WIRING
# A leaf is drawn at u from its left edge; side -1 mirrors it about x = width. Terminals of the
# PMOS row drop on metal2 to their track, those of the NMOS row rise on metal4, so the two never meet.
proc xof {u} {
    expr {$::side > 0 ? $u : $::width - $u}
}

proc term {net x y row} {
    set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
    if {$net eq $rail} return
    lappend ::reach($net) $x
    set track [track_y $net]
    if {$row eq "p"} {
        pad m1 $x $y 0.26 0.3
        via 1 $x $y
        vline m2 $x $y $track
        via 2 $x $track
        pad m3 $x $track 0.3 0.2
    } else {
        stack $x $y
        vline m4 $x $y $track
        via 3 $x $track
        pad m3 $x $track 0.3 0.2
    }
}

proc track_y {net} {
    set index [lsearch -exact $::tracks($::kind) $net]
    if {$index < 0} {error "no track for $net in $::kind"}
    expr {[dict get $::frame($::kind) track0] + $index * $::trackpitch}
}

# strips: nets of the diffusion strips, two of them alternate; gates: one net or one per finger.
# A gate run whose net is also on a strip is tied to it in metal1, any other goes to a column
# one pitch right of the last strip. Returns where the next device may start.
proc mos {type w l nf u strips gates} {
    set name [device $type $w $l $nf]
    set shape $::shape($name)
    set xs [dict get $shape strips]
    set gs [dict get $shape gates]
    if {[llength $strips] == 2 && $nf > 1} {
        set pair $strips
        set strips {}
        for {set j 0} {$j <= $nf} {incr j} {lappend strips [lindex $pair [expr {$j % 2}]]}
    }
    if {[llength $gates] == 1} {set gates [lrepeat $nf $gates]}
    set frame $::frame($::kind)
    set gate_row [dict get $frame [expr {$type eq "n" ? "ngate" : "pgate"}]]
    set origin_u [expr {$u - [lindex $xs 0]}]
    set origin_y [expr {$gate_row - [dict get $shape gate]}]
    set c1 [expr {$origin_y + [dict get $shape c1]}]
    set c2 [expr {$origin_y + [dict get $shape c2]}]
    set dir [expr {$type eq "n" ? 1 : -1}]

    set at [list parent [xof $origin_u]um ${origin_y}um]
    if {$::side > 0} {getcell $name child 0 0 {*}$at} else {getcell $name h child 0 0 {*}$at}

    # diffusion strips
    set middle [expr {($c1 + $c2) / 2.0}]
    if {$type eq "n"} {
        set via_y [expr {min($middle, $gate_row - 0.41)}]
        set rail_end $c1
    } else {
        set via_y [expr {max($middle, $gate_row + 0.41)}]
        set rail_end $c2
    }
    set rail [dict get $frame [expr {$type eq "n" ? "rail" : "vdd"}]]
    foreach su $xs net $strips {
        set x [xof [expr {$origin_u + $su}]]
        if {$net eq ($type eq "n" ? "VSS" : "VDD")} {
            rect m1 [expr {$x - 0.13}] $rail_end [expr {$x + 0.13}] $rail
        } else {
            # metal1 area: a short strip grows away from the gate row
            rect m1 [expr {$x - 0.13}] $via_y [expr {$x + 0.13}] [expr {$via_y - $dir * 0.36}]
        }
        term $net $x $via_y $type
    }

    # gate runs
    set last_strip [expr {$origin_u + [lindex $xs end]}]
    set column [expr {$last_strip + $::pitch}]
    set next [expr {$last_strip + $::pitch}]
    set start 0
    for {set f 0} {$f < $nf} {incr f} {
        set net [lindex $gates $f]
        if {$f < $nf - 1 && [lindex $gates $f+1] eq $net} continue
        set u1 [expr {$origin_u + [lindex $gs $start]}]
        set u2 [expr {$origin_u + [lindex $gs $f]}]
        set tie -1
        set order [expr {$f == $nf - 1 ? [lreverse [range $start [expr {$f + 2}]]] : [range $start [expr {$f + 2}]]}]
        foreach j $order {
            if {[lindex $strips $j] eq $net} {set tie $j; break}
        }
        if {$tie >= 0} {
            set su [expr {$origin_u + [lindex $xs $tie]}]
            set near [expr {$type eq "n" ? $c2 : $c1}]
            rect m1 [expr {[xof $su] - 0.13}] $near [expr {[xof $su] + 0.13}] [expr {$gate_row + $dir * 0.08}]
            rect m1 [xof [expr {min($u1, $su) - 0.13}]] [expr {$gate_row - 0.08}] [xof [expr {max($u2, $su) + 0.13}]] [expr {$gate_row + 0.08}]
        } else {
            if {$f != $nf - 1} {error "$name: only the last gate run can leave by the column"}
            rect m1 [xof [expr {$u1 - 0.13}]] [expr {$gate_row - 0.08}] [xof $column] [expr {$gate_row + 0.08}]
            term $net [xof $column] $gate_row $type
            set next [expr {$column + $::pitch}]
        }
        set start [expr {$f + 1}]
    }
    return $next
}

# Tracks run on metal3 between the outermost terminals of their net, or to the given ends.
proc tracks {ends} {
    foreach net [array names ::reach] {
        set xs $::reach($net)
        if {[dict exists $ends $net]} {lappend xs {*}[dict get $ends $net]}
        hline m3 [track_y $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    array unset ::reach
}

# Rails with substrate and well taps, and the well over the PMOS row.
proc frame {x1 x2} {
    set f $::frame($::kind)
    set rail [dict get $f rail]
    set vdd [dict get $f vdd]
    rect m1 $x1 [expr {$rail - 0.3}] $x2 [expr {$rail + 0.3}]
    rect psd [expr {$x1 + 0.2}] [expr {$rail - 0.15}] [expr {$x2 - 0.2}] [expr {$rail + 0.15}]
    rect psc [expr {$x1 + 0.27}] [expr {$rail - 0.08}] [expr {$x2 - 0.27}] [expr {$rail + 0.08}]
    rect nwell $x1 [dict get $f well] $x2 [dict get $f top]
    rect m1 $x1 [expr {$vdd - 0.3}] $x2 [expr {$vdd + 0.3}]
    rect nsd [expr {$x1 + 0.4}] [expr {$vdd - 0.15}] [expr {$x2 - 0.4}] [expr {$vdd + 0.15}]
    rect nsc [expr {$x1 + 0.47}] [expr {$vdd - 0.08}] [expr {$x2 - 0.47}] [expr {$vdd + 0.08}]
}

# STAGE
# Each half is one drawing, placed at u from its outer edge and mirrored for the outn half.
# The reset device sits in the PMOS row of the outp half and in the NMOS row of the outn half.
proc half {side} {
    set ::side $side
    set u 1.0
    set u [mos p 3 0.13 8 $u {VDD tpa} vbp]
    set u [mos p 3 0.13 4 $u {tpa tp} runb]
    set u [mos p 3 0.13 4 $u {tpa dp} run]
    set u [mos p 2 0.13 2 $u {VDD dn} dn]
    set u [mos p 2 0.13 2 $u {tp out} in]
    set u [mos p 0.4 0.13 1 $u {tp out} x]
    set u [mos p 1 0.13 1 $u {tp lp} in]
    set u [mos p 0.6 0.13 1 $u {lp out} out]
    if {$side > 0} {set u [mos p 3 0.13 1 $u {VDD out} rs]}
    set ::end_p $u
    set u 1.0
    set u [mos n 2 0.13 1 $u {VSS dp} dp]
    set u [mos n 2 0.13 8 $u {VSS tna} vbn]
    set u [mos n 2 0.13 4 $u {tna tn} run]
    set u [mos n 2 0.13 4 $u {tna dn} runb]
    set u [mos n 2 0.13 1 $u {tn out} in]
    set u [mos n 0.2 0.13 1 $u {tn out} x]
    set u [mos n 0.5 0.13 1 $u {tn ln} in]
    set u [mos n 0.3 0.13 1 $u {ln out} out]
    if {$side < 0} {set u [mos n 2 0.13 1 $u {VSS out} rs]}
    set ::end_n $u

    set middle [expr {$::width / 2.0}]
    set inner [xof [expr {$middle - 0.3}]]
    tracks [list vbn [list 0 $::width] vbp [list 0 $::width] run [list 0 $::width] runb [list 0 $::width] \
        rs [xof 0.4] out $inner x [xof [expr {$middle - 0.9}]] in [xof [expr {$middle - 2.1}]]]

    # ports up to the cell top
    set top [dict get $::frame(stage) top]
    vline m4 [xof [expr {$middle - 1.5}]] [track_y out] $top
    via 3 [xof [expr {$middle - 1.5}]] [track_y out]
    vline m4 [xof [expr {$middle - 2.1}]] [track_y in] $top
    via 3 [xof [expr {$middle - 2.1}]] [track_y in]
}

proc stage_cell {} {
    load stage
    set ::kind stage
    set ::width $::stage_width
    half 1
    half -1
    if {max($::end_p, $::end_n) > $::width / 2.0 - 2.6} {error "stage rows need more than $::width um"}
    set middle [expr {$::width / 2.0}]
    frame 0 $::width

    # crossover of the two outputs at the middle
    set out [track_y out]
    set x [track_y x]
    via 2 [expr {$middle - 0.3}] $out
    hline m2 $out [expr {$middle - 0.3}] [expr {$middle + 0.9}]
    vline m2 [expr {$middle + 0.9}] $out $x
    via 2 [expr {$middle + 0.9}] $x
    via 3 [expr {$middle + 0.3}] $out
    hline m4 $out [expr {$middle + 0.3}] [expr {$middle - 0.9}]
    vline m4 [expr {$middle - 0.9}] $out $x
    via 3 [expr {$middle - 0.9}] $x
}

# SLICE
# Parking device, phase tap and Schmitt buffer of one phase; the phase comes down at u = 12.
proc slice_cell {} {
    load slice
    set ::kind slice
    set ::side 1
    set ::width [expr {$::stage_width / 2.0}]
    set u 1.0
    set u [mos n 0.3 0.13 1 $u {VSS a} enb]
    set u [mos n 0.3 0.13 1 $u {VSS y} a]
    set u [mos n 0.3 0.13 1 $u {VSS sn} y]
    set u [mos n 0.3 0.13 1 $u {sn yb} y]
    set u [mos n 0.3 0.13 1 $u {VDD sn} yb]
    set u [mos n 0.5 0.13 1 $u {VSS o} yb]
    set u 1.0
    set u [mos p 0.6 0.13 1 $u {VDD y} a]
    set u [mos p 0.6 0.13 1 $u {VDD sp} y]
    set u [mos p 0.6 0.13 1 $u {sp yb} y]
    set u [mos p 0.3 0.13 1 $u {VSS sp} yb]
    set u [mos p 1 0.13 1 $u {VDD o} yb]
    set ::tap_u [lindex $::reach(y) 0]
    set ::out_u [lindex $::reach(o) 0]
    tracks [list enb [list 0 $::width] a $::drop_u VSS 0.5 VDD 0.5]

    set a [track_y a]
    via 3 $::drop_u $a
    vline m4 $::drop_u 0 $a
    set frame $::frame(slice)
    foreach net {VSS VDD} rail [list [dict get $frame rail] [dict get $frame vdd]] {
        via 2 0.5 [track_y $net]
        vline m2 0.5 [track_y $net] $rail
        via 1 0.5 $rail
    }
    frame 0 $::width
}

# MIRROR
# M16 and M17 share one diffusion in the order A A B B B B A A between two dummies, and M18
# has a dummy at each end; every dummy is tied off to the rail of its row.
proc mirror_cell {} {
    load mirror
    set ::kind mirror
    set ::side 1
    set u 1.0
    set u [mos n 0.5 0.2 10 $u {VSS VSS vbn VSS vbp VSS vbp VSS vbn VSS VSS} {VSS vbn vbn vbn vbn vbn vbn vbn vbn VSS}]
    set u [mos n 0.3 0.13 1 $u {VSS vbn} enb]
    set end_n $u
    set u 1.0
    set u [mos p 2 0.2 4 $u {VDD VDD vbp VDD VDD} {VDD vbp vbp VDD}]
    set u [mos p 0.3 0.13 1 $u {VDD vbp} en]
    set ::link_u [expr {max($u, $end_n) + 0.5}]
    set ::mirror_width [expr {ceil($::link_u + 1.0)}]
    set ::en_u [lindex $::reach(en) 0]
    tracks [list vbn 0 vbp 0 enb $::link_u en $::link_u]
    via 3 $::link_u [track_y enb]
    vline m4 $::link_u [track_y enb] [dict get $::frame(stage) top]
    frame 0 $::mirror_width
}

# CORE
proc core_cell {phases} {
    load core
    set stage_width $::stage_width
    set half [expr {$stage_width / 2.0}]
    set top [dict get $::frame(stage) top]
    set right [expr {4 * $stage_width}]
    for {set k 0} {$k < 4} {incr k} {
        getcell stage child 0 0 parent [expr {$k * $stage_width}]um 0um
    }
    getcell mirror child 0 0 parent ${right}um 0um

    # PHASE BUS
    # Eight phase tracks between a VDD and a VSS shield, each the full length of the row, in tap
    # order so that no track runs beside its complement. Every phase has a driver, a receiver and
    # a tap drop, and every drop crosses the whole bus.
    set bus0 [expr {$top + 0.5}]
    set order {on3 op0 op1 op2 op3 on0 on1 on2}
    set bus_top [expr {$bus0 + 9 * $::buspitch}]
    for {set i 0} {$i < 10} {incr i} {
        hline m3 [expr {$bus0 + $i * $::buspitch}] 0 $right
    }
    foreach net $order {
        set bus($net) [expr {$bus0 + (1 + [lsearch $order $net]) * $::buspitch}]
        label_at $net m3 0 $bus($net)
    }
    for {set k 0} {$k < 4} {incr k} {
        set before [expr {($k + 3) % 4}]
        set ports [list -2.1 [expr {$k ? "on$before" : "op3"}] -1.5 op$k 1.5 on$k 2.1 [expr {$k ? "op$before" : "on3"}]]
        foreach {offset net} $ports {
            set x [expr {$k * $stage_width + $half + $offset}]
            vline m4 $x $top $bus_top
            via 3 $x $bus($net)
        }
    }
    set slices [expr {$bus_top + 0.5}]
    for {set i 0} {$i < 8} {incr i} {
        set x0 [expr {$i * $half}]
        getcell slice child 0 0 parent ${x0}um ${slices}um
        set x [expr {$x0 + $::drop_u}]
        vline m4 $x $bus0 $slices
        via 3 $x $bus([lindex $phases $i])
        label_at p$i m3 [expr {$x0 + $::tap_u}] [expr {$slices + [track_y_of slice y]}]
    }
    label_at ck0 m3 $::out_u [expr {$slices + [track_y_of slice o]}]

    # SHIELD AND RESET TIES
    set rail [dict get $::frame(stage) rail]
    set vdd [dict get $::frame(stage) vdd]
    set reset [track_y_of stage rs]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $stage_width + $half}]
        via 1 $x $vdd
        vline m2 $x $vdd $bus0
        via 2 $x $bus0
        if {$k > 0} {
            set x [expr {$k * $stage_width + 0.4}]
            via 2 $x $reset
            vline m2 $x $reset $vdd
            via 1 $x $vdd
        }
        if {$k > 0} {
            set x [expr {($k + 1) * $stage_width - 0.4}]
            via 2 $x $reset
            vline m2 $x $reset $rail
            via 1 $x $rail
        }
    }
    label_at rstb m3 0.4 $reset
    label_at rst m3 [expr {$stage_width - 0.4}] $reset
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {$i * $half + 14.0}]
        set slice_rail [expr {$slices + [dict get $::frame(slice) rail]}]
        via 2 $x $bus_top
        vline m2 $x $bus_top $slice_rail
        via 1 $x $slice_rail
    }

    # CONTROLS
    foreach net {vbn vbp run runb} {label_at $net m3 0.2 [track_y_of stage $net]}
    set link [expr {$right + $::link_u}]
    set enb [expr {$slices + [track_y_of slice enb]}]
    vline m4 $link $top $enb
    via 3 $link $enb
    hline m3 $enb $right $link
    label_at enb m3 $link [track_y_of mirror enb]
    label_at en m3 [expr {$right + $::en_u}] [track_y_of mirror en]

    # POWER
    # Both rows are joined at the ends, VSS on the left and VDD on the right.
    set slice_vss [expr {$slices + [dict get $::frame(slice) rail]}]
    set slice_vdd [expr {$slices + [dict get $::frame(slice) vdd]}]
    set far [expr {$right + $::mirror_width + 1.5}]
    foreach y [list $rail $slice_vss] {
        rect m1 -2.0 [expr {$y - 0.3}] 0 [expr {$y + 0.3}]
        via 1 -1.5 $y
    }
    vline m2 -1.5 $rail $slice_vss
    rect m1 [expr {$right + $::mirror_width}] [expr {$vdd - 0.3}] [expr {$far + 0.5}] [expr {$vdd + 0.3}]
    rect m1 $right [expr {$slice_vdd - 0.3}] [expr {$far + 0.5}] [expr {$slice_vdd + 0.3}]
    foreach y [list $vdd $slice_vdd] {via 1 $far $y}
    vline m2 $far $vdd $slice_vdd
    label_at VDD m1 1.0 $vdd
    label_at VSS m1 1.0 $rail
}

proc track_y_of {kind net} {
    set ::kind $kind
    track_y $net
}

# BUILD
# Taps 0 to 7 take on3, op0, op1, op2, op3, on0, on1, on2.
set drop_u 12.0
stage_cell
slice_cell
mirror_cell
core_cell {on3 op0 op1 op2 op3 on0 on1 on2}
select top cell
gds write core
quit -noprompt
