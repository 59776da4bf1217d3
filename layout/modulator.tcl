# Modulator core layout

file mkdir build/layout
set pitch 0.8
set gap 0.6

# Geometry helpers
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Kit devices, one cell for each size
proc device_cell {model params} {
    global made
    set name $model
    foreach {key value} $params {
        append name _[string map {. p} $value]
    }
    set name [string map {sky130_fd_pr__ ""} $name]
    if {![info exists made($name)]} {
        load $name
        set defaults [sky130::${model}_defaults]
        sky130::${model}_draw [dict merge $defaults $params]
        set made($name) 1
    }
    return $name
}

proc place {cell name x y {orient ""}} {
    load $cell
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $name child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $name $orient child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
}

# Item sizes
proc finger_pitch {length} {
    return [expr {$length + 0.29}]
}

proc item_width {item} {
    switch [lindex $item 0] {
        nmos - pmos {
            lassign $item kind width length fingers
            return [expr {$fingers * [finger_pitch $length] + 1.6}]
        }
        cap {
            return [expr {[lindex $item 1] + 2.4}]
        }
        res {
            return [expr {[lindex $item 1] * 2.0}]
        }
    }
}

proc item_half_height {item} {
    switch [lindex $item 0] {
        nmos { return [expr {[lindex $item 1] / 2.0 + 0.275 + 0.12}] }
        pmos { return [expr {[lindex $item 1] / 2.0 + 0.32 + 0.12}] }
        cap { return [expr {[lindex $item 1] / 2.0 + 0.2}] }
        res { return [expr {[lindex $item 2] / 2.0 + 2.1}] }
    }
}

proc item_nets {item} {
    switch [lindex $item 0] {
        nmos - pmos { return [concat [lindex $item 4] [lindex $item 5]] }
        cap { return [lrange $item 2 3] }
        res { return [lrange $item 3 4] }
    }
}

# Draw one item centred at x, y and return its terminals as {x y net layer}
proc draw_item {cell item x y} {
    set terminals {}
    switch [lindex $item 0] {
        nmos - pmos {
            lassign $item kind width length fingers contacts gates

            # The kit centres the diffusion on the cell origin and draws the
            # poly contacts 0.275 um (nfet) or 0.32 um (pfet) beyond it
            if {$kind eq "nmos"} {
                set model sky130_fd_pr__nfet_g5v0d10v5
                set pad [expr {$y + $width / 2.0 + 0.275}]
            } else {
                set model sky130_fd_pr__pfet_g5v0d10v5
                set pad [expr {$y + $width / 2.0 + 0.32}]
            }
            set name [device_cell $model [list w $width l $length nf $fingers \
                guard 0 topc 1 botc 1]]
            place $cell $name $x $y
            set step [finger_pitch $length]
            set first [expr {$x - $fingers * $step / 2.0}]
            set contact_y $y
            if {$width >= 1.0} {
                set contact_y [expr {$y + $width / 2.0 - 0.25}]
            }
            for {set index 0} {$index <= $fingers} {incr index} {
                set contact_x [expr {$first + $index * $step}]
                lappend terminals [list $contact_x $contact_y [lindex $contacts $index] m1]
            }

            # Strap a shared gate, or take each finger up on its own
            if {[llength $gates] == 1} {
                set last [expr {$first + ($fingers - 0.5) * $step + $length / 2.0 - 0.02}]
                if {$length >= 1.0} {
                    set left [expr {$first + 0.5 * $step - $length / 2.0 + 0.02}]
                    set gate_x [expr {$first + 0.5 * $step}]
                } else {
                    set left [expr {$first - 0.73}]
                    set gate_x [expr {$first - 0.55}]
                }
                rect m1 $left [expr {$pad - 0.115}] $last [expr {$pad + 0.115}]
                lappend terminals [list $gate_x $pad $gates m1]
            } else {
                for {set index 0} {$index < $fingers} {incr index} {
                    set gate_x [expr {$first + ($index + 0.5) * $step}]
                    lappend terminals [list $gate_x $pad [lindex $gates $index] m1]
                }
            }
        }
        cap {
            lassign $item kind size top bottom
            set name [device_cell sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]]
            place $cell $name $x $y

            # The kit draws the top plate 0.73 um left of the bottom plate's
            # centre and brings the bottom plate up on a metal4 strip at the right
            lappend terminals [list [expr {$x - 0.73}] $y $top m4]
            lappend terminals [list [expr {$x + $size / 2.0 + 0.67}] $y $bottom m4]
        }
        res {
            # Series segments, joined alternately at the top and bottom ends
            lassign $item kind count length first_net last_net
            set name [device_cell sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $length guard 0]]
            set left [expr {$x - ($count - 1) * 1.0}]

            # Each end contact lies in a 2.16 um head beyond the body
            set end [expr {$length / 2.0 + 1.0}]
            for {set index 0} {$index < $count} {incr index} {
                set segment_x [expr {$left + $index * 2.0}]
                place $cell $name $segment_x $y
                if {$index < $count - 1} {
                    set side [expr {($index % 2) ? -1 : 1}]
                    set edge [expr {$y + $side * ($end + 1.05)}]
                    set inner [expr {$y + $side * ($end + 0.6)}]
                    rect m1 [expr {$segment_x - 0.125}] $edge [expr {$segment_x + 2.125}] $inner
                }
            }
            lappend terminals [list $left [expr {$y - $end}] $first_net m1]
            lappend terminals [list [expr {$left + ($count - 1) * 2.0}] [expr {$y - $end}] $last_net m1]
        }
    }
    return $terminals
}

# Take a terminal up to its track
proc stub {terminal track_y} {
    lassign $terminal x y net layer
    switch $layer {
        m1 {
            via1 $x $y
            rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $track_y
            via2 $x $track_y
        }
        li {
            mcon $x $y
            via1 $x $y
            rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $track_y
            via2 $x $track_y
        }
        m4 {
            rect m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $track_y
            via3 $x $track_y
        }
    }
}

# Guard ring on a centre line
proc guard {kind left bottom right top} {
    box values [on_grid $left]um [on_grid $bottom]um [on_grid $right]um [on_grid $top]um
    if {$kind eq "pmos"} {
        sky130::mvnwell_draw
        return
    }
    sky130::mvsubconn_guard_draw

    # Widen the tap, because the marker the kit grows around a bare 0.17 um
    # ring is narrower than the 0.6 um hvi minimum
    rect mvpsd $left [expr {$bottom - 0.15}] $right [expr {$bottom + 0.15}]
    rect mvpsd $left [expr {$top - 0.15}] $right [expr {$top + 0.15}]
    rect mvpsd [expr {$left - 0.15}] $bottom [expr {$left + 0.15}] $top
    rect mvpsd [expr {$right - 0.15}] $bottom [expr {$right + 0.15}] $top
}

# Draw a cell as rows of items, each row in its own guard ring with a routing
# channel above it, and the nets that leave a row on spines at the left.
# A row is {ring net items}, where ring is nmos, pmos or none. An item is one of
#   {nmos|pmos W L fingers {net of each contact} gate|{gate of each finger}}
#   {cap size top bottom}
#   {res segments length first last}
proc draw_block {cell ports rows} {
    global pitch gap
    puts "modulator: drawing $cell"
    load $cell

    # Find the nets of each row and choose the spines
    set row_nets {}
    foreach row $rows {
        lassign $row ring ring_net items
        set nets {}
        if {$ring ne "none"} { lappend nets $ring_net }
        foreach item $items {
            foreach net [item_nets $item] {
                if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
            }
        }
        lappend row_nets $nets
    }
    set spines $ports
    foreach nets $row_nets {
        foreach net $nets {
            if {[lsearch -exact $spines $net] >= 0} continue
            set uses 0
            foreach other $row_nets {
                if {[lsearch -exact $other $net] >= 0} { incr uses }
            }
            if {$uses > 1} { lappend spines $net }
        }
    }
    set spine_x {}
    set index 0
    foreach net $spines {
        dict set spine_x $net [expr {2.0 + $index * $pitch}]
        incr index
    }
    set row_left [expr {2.0 + [llength $spines] * $pitch + 2.0}]

    # Draw rows from the bottom up
    set base 2.0
    set right_edge $row_left
    set spine_tracks {}
    foreach row $rows nets $row_nets {
        lassign $row ring ring_net items
        set half 0.0
        set width 0.0
        foreach item $items {
            set half [expr {max($half, [item_half_height $item])}]
            set width [expr {$width + [item_width $item] + $gap}]
        }
        set margin [expr {$ring eq "none" ? 0.5 : 0.8}]
        set centre [expr {$base + $margin + $half}]
        set ring_left $row_left
        set ring_right [expr {$row_left + 2 * $margin + $width}]
        set ring_top [expr {$centre + $half + $margin}]
        set right_edge [expr {max($right_edge, $ring_right + 1.0)}]

        # Place the items
        set terminals {}
        set x [expr {$row_left + $margin + $gap / 2.0}]
        foreach item $items {
            set item_w [item_width $item]
            set terminals [concat $terminals [draw_item $cell $item [expr {$x + $item_w / 2.0}] $centre]]
            set x [expr {$x + $item_w + $gap}]
        }
        load $cell

        # Ring and its tie
        if {$ring ne "none"} {
            guard $ring $ring_left $base $ring_right $ring_top
            lappend terminals [list [expr {$ring_left + 0.6}] $ring_top $ring_net li]
        }

        # Span of each net in the channel above the row
        set spans {}
        foreach net $nets {
            set xs {}
            foreach terminal $terminals {
                if {[lindex $terminal 2] eq $net} { lappend xs [lindex $terminal 0] }
            }
            if {[dict exists $spine_x $net]} { lappend xs [dict get $spine_x $net] }
            lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }

        # Share a track between nets whose spans are apart, from the left
        set track_y {}
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net low high
            set track [llength $ends]
            for {set index 0} {$index < [llength $ends]} {incr index} {
                if {[lindex $ends $index] + 1.0 < $low} {
                    set track $index
                    break
                }
            }
            if {$track == [llength $ends]} {
                lappend ends $high
            } else {
                lset ends $track $high
            }
            dict set track_y $net [expr {$ring_top + 1.2 + $track * $pitch}]
        }

        # Draw the stubs and tracks
        foreach span $spans {
            lassign $span net low high
            set y [dict get $track_y $net]
            foreach terminal $terminals {
                if {[lindex $terminal 2] eq $net} { stub $terminal $y }
            }
            if {[dict exists $spine_x $net]} { dict lappend spine_tracks $net $y }
            rect m3 [expr {$low - 0.25}] [expr {$y - 0.2}] [expr {$high + 0.25}] [expr {$y + 0.2}]
        }
        set base [expr {$ring_top + 1.2 + [llength $ends] * $pitch + 0.6}]
    }

    # Spines, with the ports running to the top edge
    set top [expr {$base + 1.0}]
    foreach net $spines {
        set x [dict get $spine_x $net]
        set ys {}
        if {[dict exists $spine_tracks $net]} { set ys [dict get $spine_tracks $net] }
        foreach y $ys { via2 $x $y }
        if {[lsearch -exact $ports $net] >= 0} {
            lappend ys $top
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$ys]}]
        rect m2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        if {[lsearch -exact $ports $net] >= 0} {
            box values [on_grid [expr {$x - 0.15}]]um [on_grid [expr {$top - 0.3}]]um \
                [on_grid [expr {$x + 0.15}]]um [on_grid $top]um
            label $net n m2
        }
    }

    # Outer ring, tied where the vss spine crosses it
    set outer_right [expr {$right_edge + 1.0}]
    set outer_top [expr {$top - 0.6}]
    guard nmos 0.5 0.5 $outer_right $outer_top
    mcon [dict get $spine_x vss] $outer_top
    via1 [dict get $spine_x vss] $outer_top
    return [dict create width [expr {$outer_right + 1.0}] height $top spines $spine_x]
}

# Comparator, with the input pair common-centroid (AABBBBAA) between two
# dummies whose gates sit on tail, so that LVS drops them as shorted devices
set comparator_rows {
    {nmos vss {
        {nmos 2 1 2 {vss ib vss} ib}
        {nmos 2 1 4 {vss tail vss tail vss} ib}
        {nmos 2 1 2 {vss pb vss} ib}
        {nmos 2 1 10 {tail tail xp tail xn tail xn tail xp tail tail}
            {tail inp inp inn inn inn inn inp inp tail}}
        {nmos 2 1 2 {vss xm vss} xm}
        {nmos 2 1 2 {vss o2 vss} xm}
        {nmos 1 1 1 {o2 xm} o2}
        {nmos 2 1 2 {vss o3 vss} o2}
        {nmos 1 0.5 1 {vss o4} o3}
        {nmos 4 0.5 1 {vss out} o4}
    }}
    {pmos vdd {
        {pmos 2 1 2 {vdd pb vdd} pb}
        {pmos 2 1 2 {vdd xp vdd} xp}
        {pmos 2 1 2 {vdd xn vdd} xn}
        {pmos 2 1 4 {vdd o2 vdd o2 vdd} xn}
        {pmos 2 1 4 {vdd xm vdd xm vdd} xp}
        {pmos 2 1 4 {vdd o3 vdd o3 vdd} pb}
        {pmos 2.5 0.5 1 {vdd o4} o3}
        {pmos 5 0.5 2 {vdd out vdd} o4}
    }}
}
set comparator [draw_block comparator {inp inn out ib vdd vss} $comparator_rows]

# Carrier, with the up and down sources and the PMOS reference interdigitated
# and the MIM units in one array. The lower devices of the stacks share a
# source and sit in one diffusion (ABBA with dummies, or ABBA and BAAB over two
# rows); the upper devices have separate sources and are placed as two-finger
# units in ABBA and BAAB order. MNB feeds both sides and is kept apart.
set carrier_rows {
    {nmos vss {
        {nmos 5.8 20 10 {vss vss mnp_m vss mns_m vss mns_m vss mnp_m vss vss}
            {vss ib ib ib ib ib ib ib ib vss}}
    }}
    {nmos vss {
        {nmos 5.8 20 5 {mnb_m vss mnb_m vss mnb_m vss} ib}
        {nmos 5.8 20 5 {mnb_m ib mnb_m ib mnb_m ib} ib}
    }}
    {nmos vss {
        {nmos 5.8 20 2 {mnp_m pc mnp_m} ib}
        {nmos 5.8 20 2 {mns_m ns mns_m} ib}
        {nmos 5.8 20 2 {mns_m ns mns_m} ib}
        {nmos 5.8 20 2 {mnp_m pc mnp_m} ib}
        {nmos 2.9 20 1 {vss von_p} ib}
    }}
    {nmos vss {
        {nmos 2 1 2 {pc pref pc} von_n}
        {nmos 1 1 1 {rn1 von_n} von_n}
        {nmos 10 4 1 {vss rn1} rn1}
        {nmos 2 1 2 {ns car ns} gn1}
        {nmos 2 1 2 {ns vdd ns} gn2}
        {nmos 1 0.5 1 {vss clkb} clk}
        {nmos 1 0.5 1 {von_p gp1} clk}
        {nmos 1 0.5 1 {von_p gp2} clkb}
        {nmos 1 0.5 1 {vss gn1} clk}
        {nmos 1 0.5 1 {vss gn2} clkb}
        {nmos 4 8 1 {sa vdd} car}
        {nmos 4 8 1 {sb vdd} vcm_ref}
        {nmos 0.42 1 1 {oa pa} von_n}
        {nmos 0.42 1 1 {ob car} von_n}
        {nmos 1.45 20 1 {vss sa} ib}
        {nmos 1.45 20 1 {vss sb} ib}
        {nmos 1.5 20 1 {vss da} da}
        {nmos 1.5 20 1 {vss oa} da}
        {nmos 1.5 20 1 {vss ob} db}
        {nmos 1.5 20 1 {vss db} db}
    }}
    {pmos vdd {
        {pmos 9.125 20 10 {vdd vdd mpr_m vdd mps_m vdd mps_m vdd mpr_m vdd vdd}
            {vdd pref pref pref pref pref pref pref pref vdd}}
    }}
    {pmos vdd {
        {pmos 9.125 20 10 {vdd vdd mps_m vdd mpr_m vdd mpr_m vdd mps_m vdd vdd}
            {vdd pref pref pref pref pref pref pref pref vdd}}
    }}
    {pmos vdd {
        {pmos 9.125 20 2 {mpr_m pr mpr_m} pref}
        {pmos 9.125 20 2 {mps_m ps mps_m} pref}
        {pmos 9.125 20 2 {mps_m ps mps_m} pref}
        {pmos 9.125 20 2 {mpr_m pr mpr_m} pref}
    }}
    {pmos vdd {
        {pmos 9.125 20 2 {mps_m ps mps_m} pref}
        {pmos 9.125 20 2 {mpr_m pr mpr_m} pref}
        {pmos 9.125 20 2 {mpr_m pr mpr_m} pref}
        {pmos 9.125 20 2 {mps_m ps mps_m} pref}
    }}
    {pmos vdd {
        {pmos 9.125 20 1 {vdd von_n} pref}
        {pmos 4 1 2 {pr pref pr} von_p}
        {pmos 20 4 1 {vdd rp1} rp1}
        {pmos 2 1 1 {rp1 von_p} von_p}
        {pmos 4 1 2 {ps car ps} gp1}
        {pmos 4 1 2 {ps vss ps} gp2}
        {pmos 2 0.5 1 {vdd clkb} clk}
        {pmos 2 0.5 1 {vdd gp1} clk}
        {pmos 2 0.5 1 {vdd gp2} clkb}
        {pmos 1.825 8 1 {vdd tail} pref}
        {pmos 1.6 8 1 {tail da} fa}
        {pmos 1.6 8 1 {tail db} sb}
        {pmos 2 20 1 {vdd pa} pa}
        {pmos 2 20 1 {vdd qb} pa}
        {pmos 0.42 1 1 {qb car} von_p}
        {pmos 0.5 20 1 {vdd st} vss}
        {pmos 0.5 20 1 {st von_n} vss}
        {cap 20 von_p vdd}
        {cap 20 von_n vss}
    }}
    {pmos von_n {
        {pmos 2 0.5 1 {von_n gn1} clk}
        {pmos 2 0.5 1 {von_n gn2} clkb}
    }}
    {nmos vss {
        {cap 35.2 car vdd}
        {cap 35.2 car vss}
        {cap 35.2 fa vss}
        {cap 35.2 car vss}
        {cap 35.2 car vdd}
        {res 24 33.335 sa fa}
    }}
}
set carrier [draw_block carrier {clk vcm_ref car ib vdd vss} $carrier_rows]

# Core: the comparators above the carrier, mirrored about its middle and
# turned so that their ports face the channel between them and the carrier
set carrier_width [dict get $carrier width]
set carrier_height [dict get $carrier height]
set comparator_width [dict get $comparator width]
set comparator_height [dict get $comparator height]
set middle [on_grid [expr {$carrier_width / 2.0}]]
set left [expr {$middle - 3.0}]
set right [expr {$middle + 3.0}]
set ports {clk int2p int2n outa outb vcm_ref ib_car ib_cmpa ib_cmpb vdd vss}
set tracks [concat car_feed car $ports]
set channel_top [expr {$carrier_height + 1.5 + [llength $tracks] * $pitch}]
load modulator
place modulator carrier 0 0
place modulator comparator $left [expr {$channel_top + $comparator_height}] 180
place modulator comparator $right [expr {$channel_top + $comparator_height}] v

# Port spines of the three cells, in the core's coordinates
proc spine {info net offset mirrored} {
    set x [dict get [dict get $info spines] $net]
    return [expr {$mirrored ? $offset - $x : $offset + $x}]
}
set terminals {}
foreach {net port} {clk clk vcm_ref vcm_ref ib_car ib vdd vdd vss vss} {
    lappend terminals [list $net [spine $carrier $port 0 0] $carrier_height]
}
foreach {net port} {car inp int2p inn outa out ib_cmpa ib vdd vdd vss vss} {
    lappend terminals [list $net [spine $comparator $port $left 1] $channel_top]
}
foreach {net port} {car inp int2n inn outb out ib_cmpb ib vdd vdd vss vss} {
    lappend terminals [list $net [spine $comparator $port $right 0] $channel_top]
}

# Channel, with car fed to the middle and split there so that both
# comparators see the same length of wire
set track_y {}
set index 0
foreach net $tracks {
    dict set track_y $net [expr {$carrier_height + 1.2 + $index * $pitch}]
    incr index
}
set feed_x [spine $carrier car 0 0]
set feed_y [dict get $track_y car_feed]
set branch_y [dict get $track_y car]
rect m2 [expr {$feed_x - 0.14}] $carrier_height [expr {$feed_x + 0.14}] $feed_y
via2 $feed_x $feed_y
rect m3 [expr {$feed_x - 0.25}] [expr {$feed_y - 0.2}] [expr {$middle + 0.25}] [expr {$feed_y + 0.2}]
via2 $middle $feed_y
rect m2 [expr {$middle - 0.14}] $feed_y [expr {$middle + 0.14}] $branch_y
via2 $middle $branch_y
foreach net [concat car $ports] {
    set y [dict get $track_y $net]
    set xs {}
    foreach terminal $terminals {
        lassign $terminal terminal_net x edge
        if {$terminal_net ne $net} continue
        rect m2 [expr {$x - 0.14}] $edge [expr {$x + 0.14}] $y
        via2 $x $y
        lappend xs $x
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]

    # Bring each port to the side of its own comparator
    if {$net eq "car"} {
        set pin $middle
    } elseif {[lsearch -exact {int2n outb ib_cmpb} $net] >= 0} {
        set high $carrier_width
        set pin [expr {$high - 0.4}]
    } else {
        set low 0
        set pin $low
    }
    rect m3 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
    box values [on_grid $pin]um [on_grid [expr {$y - 0.2}]]um \
        [on_grid [expr {$pin + 0.4}]]um [on_grid [expr {$y + 0.2}]]um
    label $net e m3
}

# Report and write the layout
select top cell
set core_width [magic::i2u [box width]]
set core_height [magic::i2u [box height]]
puts "modulator: carrier [format %.1f $carrier_width] x [format %.1f $carrier_height] um,\
 comparator [format %.1f $comparator_width] x [format %.1f $comparator_height] um"
puts "modulator: core [format %.1f $core_width] x [format %.1f $core_height] um,\
 [format %.0f [expr {$core_width * $core_height}]] um2"
gds write build/layout/modulator.gds
puts "modulator: wrote build/layout/modulator.gds"
quit -noprompt
