# GRID AND PAINT
proc q {value} {return [format %.3f [expr {round($value * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc vline {layer x y1 y2 width} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# VIA STACKS
proc m1_to_m3 {x y} {
    pad m1 $x $y 0.32 0.32
    pad via1 $x $y 0.26 0.26
    pad m2 $x $y 0.38 0.38
    pad via2 $x $y 0.28 0.28
    pad m3 $x $y 0.38 0.38
}

proc li_to_m3 {x y} {
    pad li $x $y 0.33 0.33
    pad mcon $x $y 0.17 0.17
    m1_to_m3 $x $y
}

# Substrate and well ties are drawn as wires, so LVS sees no device there.
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} {set contact psc; set diffusion psd} else {set contact nsc; set diffusion nsd}
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# DEVICE GENERATORS
array set made {}
proc device {model args} {
    global made
    set key [concat $model $args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$model {*}$args]
    }
    return $made($key)
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [q $x]um [q $y]um
    select clear
}

# Every transistor is a set of nf=1 columns of nrow devices stacked on shared
# poly contacts. Gate contacts carry no metal, so the source and drain lines
# of a column run past them in metal1.
proc column_geometry {model w l nrow} {
    if {[string match *pfet* $model]} {set poly_gap 0.32} else {set poly_gap 0.275}
    set pitch [expr {$w + 2 * $poly_gap}]
    set far_diff [expr {($nrow - 1) / 2.0 * $pitch + $w / 2.0}]
    set far_contact [expr {$far_diff + $poly_gap}]
    return [dict create sd [expr {$l / 2.0 + 0.145}] width [expr {$l + 0.58}] \
        far_diff $far_diff far_contact $far_contact half [expr {$far_contact + 0.2}]]
}

proc mos_cell {model w l nrow} {
    return [device $model w $w l $l nf 1 m $nrow guard 0 topc 1 botc 1 \
        poverlap 1 viagate 0 viasrc 100 viadrn 100]
}

# ITEMS
# An item sits in the row above its tier's channel (pfets) or below it. Its
# pins are wires to the channel: metal1 from a source or drain line, metal3
# from a gate strap, a resistor's far end or a capacitor plate. A pin offset
# is measured from the item's centre towards its far side.
proc new_item {row left right half_near half_far} {
    return [dict create row $row left $left right $right near $half_near far $half_far pins {} draw {}]
}

proc add_pin {itemvar net x offset layer} {
    upvar $itemvar item
    dict lappend item pins [list $net $x $offset $layer]
}

proc mos_item {x model w l ncol nrow drain gate source} {
    set g [column_geometry $model $w $l $nrow]
    set row [expr {[string match *pfet* $model] ? "top" : "bottom"}]
    set pitch [expr {[dict get $g width] + 0.27}]
    set first [expr {$x + [dict get $g width] / 2.0}]
    set last [expr {$first + ($ncol - 1) * $pitch}]
    set strap_end [expr {$last + [dict get $g sd] + 0.5}]
    set item [new_item $row $x [expr {$strap_end + 0.25}] [dict get $g half] [dict get $g half]]
    for {set column 0} {$column < $ncol} {incr column} {
        set centre [expr {$first + $column * $pitch}]
        add_pin item $drain [expr {$centre - [dict get $g sd]}] [dict get $g far_diff] m1
        add_pin item $source [expr {$centre + [dict get $g sd]}] [dict get $g far_diff] m1
    }
    add_pin item $gate $strap_end [dict get $g far_contact] m3
    dict set item draw [list draw_mos $model $w $l $ncol $nrow $first $pitch $strap_end]
    return $item
}

proc draw_mos {model w l ncol nrow first pitch strap_end yc side} {
    set g [column_geometry $model $w $l $nrow]
    set cell [mos_cell $model $w $l $nrow]
    for {set column 0} {$column < $ncol} {incr column} {
        place $cell [expr {$first + $column * $pitch}] $yc
    }
    set y [expr {$yc + $side * [dict get $g far_contact]}]
    set reach [expr {max($l / 2.0, 0.165)}]
    rect li [expr {$first - $reach}] [expr {$y - 0.085}] $strap_end [expr {$y + 0.085}]
    li_to_m3 $strap_end $y
}

# An inverter's pfet sits straight above its nfet. The supply tracks are the
# outermost ones, so the two source lines never meet.
proc inv_item {x wp wn input output} {
    set top [mos_item $x sky130_fd_pr__pfet_01v8 $wp 0.15 1 1 $output $input vdd]
    set bottom [mos_item $x sky130_fd_pr__nfet_01v8 $wn 0.15 1 1 $output $input vss]
    return [list $top $bottom]
}

proc res_item {x near far} {
    set item [new_item bottom $x [expr {$x + 1.41}] 8.45 8.45]
    set centre [expr {$x + 0.705}]
    add_pin item $near $centre -7.35 m1
    add_pin item $far $centre 7.35 m3
    dict set item draw [list draw_res $centre]
    return $item
}

proc draw_res {centre yc side} {
    place [device sky130_fd_pr__res_high_po_1p41 w 1.41 l 12.7 guard 0] $centre $yc
    m1_to_m3 $centre [expr {$yc + $side * 7.35}]
}

# The top plate leaves through a metal4 tab over the bottom plate's edge, long
# enough to keep its via 1.34 um from the capacitor. Other metal3 is kept as
# far from the bottom plate. The generator centres the bottom plate, which is
# 1.86 um wider than the top plate and carries its own contact strip on the right.
proc mim_item {x width length top bottom} {
    set half [expr {($width + 1.86) / 2.0}]
    set plate [expr {$length / 2.0 + 0.2}]
    set item [new_item bottom $x [expr {$x + 2 * $half + 1.5}] [expr {$plate + 2.0}] $plate]
    set centre [expr {$x + 1.5 + $half}]
    set tab [expr {$centre - 0.73 - $width / 4.0}]
    add_pin item $top $tab [expr {-($plate + 1.5)}] m3
    add_pin item $bottom [expr {$centre + $half - 0.26}] [expr {-($plate - 0.1)}] m3
    dict set item draw [list draw_mim $width $length $centre $tab $plate]
    return $item
}

proc draw_mim {width length centre tab plate yc side} {
    place [device sky130_fd_pr__cap_mim_m3_1 w $width l $length] $centre $yc
    vline m4 $tab [expr {$yc + $plate - 0.5}] [expr {$yc + $plate + 1.75}] 0.5
    pad via3 $tab [expr {$yc + $plate + 1.5}] 0.32 0.32
    pad m3 $tab [expr {$yc + $plate + 1.5}] 0.42 0.42
}

# Accumulation capacitor: a pfet whose well, source and drain are all tied to
# the bulk net through its own well tap, and whose gate leaves from the middle.
proc capfet_item {x w l nrow gate bulk} {
    set g [column_geometry sky130_fd_pr__pfet_01v8 $w $l $nrow]
    set tap [expr {$x + 0.6}]
    set centre [expr {$tap + 0.085 + 0.12 + 0.27 + [dict get $g width] / 2.0}]
    set right [expr {$centre + [dict get $g width] / 2.0 + 0.6}]
    set item [new_item bottom $x $right [dict get $g half] [dict get $g half]]
    add_pin item $bulk [expr {$centre - [dict get $g sd]}] [dict get $g far_diff] m1
    add_pin item $bulk [expr {$centre + [dict get $g sd]}] [dict get $g far_diff] m1
    add_pin item $gate $centre 0 m3
    dict set item draw [list draw_capfet $w $l $nrow $tap $centre $x $right]
    dict set item notap 1
    return $item
}

proc draw_capfet {w l nrow tap centre left right yc side} {
    set g [column_geometry sky130_fd_pr__pfet_01v8 $w $l $nrow]
    place [mos_cell sky130_fd_pr__pfet_01v8 $w $l $nrow] $centre $yc
    set span [dict get $g far_diff]
    rect nwell [expr {$left + 0.2}] [expr {$yc - $span - 0.8}] [expr {$right - 0.2}] [expr {$yc + $span + 0.8}]
    rect nsd [expr {$tap - 0.085}] [expr {$yc - $span - 0.12}] [expr {$tap + 0.085}] [expr {$yc + $span + 0.12}]
    rect nsc [expr {$tap - 0.085}] [expr {$yc - $span}] [expr {$tap + 0.085}] [expr {$yc + $span}]
    rect li [expr {$tap - 0.085}] [expr {$yc - $span - 0.08}] [expr {$tap + 0.085}] [expr {$yc + $span + 0.08}]
    rect mcon [expr {$tap - 0.085}] [expr {$yc - $span}] [expr {$tap + 0.085}] [expr {$yc + $span}]
    rect m1 [expr {$tap - 0.115}] [expr {$yc - $span - 0.06}] [expr {$centre - [dict get $g sd]}] [expr {$yc + $span + 0.06}]
    li_to_m3 $centre $yc
}

# MATCHED ARRAY ROW
# One row of lvt unit cells. Nets come from the centroid table, and the row
# below is offset by a quarter pitch so that the two rows' source and drain
# lines interleave over the shared channel. Core units share a gate strap on
# ibias. Dummies have gate, source and drain on vdd, so LVS drops them.
set unit_pitch 2.58
proc unit_row {x0 row nets} {
    global unit_pitch
    set g [column_geometry sky130_fd_pr__pfet_01v8_lvt 1 1 1]
    set shift [expr {$row eq "top" ? 0.0 : $unit_pitch / 4.0}]
    set first [expr {$x0 + 0.79 + $shift}]
    set last [expr {$first + ([llength $nets] - 1) * $unit_pitch}]
    set item [new_item $row $x0 [expr {$last + 1.0}] [dict get $g half] [dict get $g half]]
    set core {}
    set index 0
    foreach net $nets {
        set centre [expr {$first + $index * $unit_pitch}]
        if {$net eq "dummy"} {
            add_pin item vdd [expr {$centre - 0.645}] 0.5 m1
        } else {
            add_pin item $net [expr {$centre - 0.645}] 0.5 m1
            lappend core $centre
        }
        add_pin item vdd [expr {$centre + 0.645}] 0.5 m1
        incr index
    }
    set strap_end ""
    if {[llength $core]} {
        # The strap's via stack sits between the last core unit and the dummy
        # beside it, a little further right in the lower row to keep the two
        # rows' metal3 apart.
        set strap_end [expr {[lindex $core end] + $unit_pitch / 2.0 + ($row eq "top" ? 0.0 : 0.1)}]
        add_pin item ibias $strap_end 0.82 m3
    }
    dict set item draw [list draw_unit_row $first $nets $strap_end]
    return $item
}

proc draw_unit_row {first nets strap_end yc side} {
    global unit_pitch
    set cell [mos_cell sky130_fd_pr__pfet_01v8_lvt 1 1 1]
    set y [expr {$yc + $side * 0.82}]
    set core_first ""
    set index 0
    foreach net $nets {
        set centre [expr {$first + $index * $unit_pitch}]
        place $cell $centre $yc
        if {$net eq "dummy"} {
            pad mcon [expr {$centre + 0.25}] $y 0.17 0.17
            rect m1 [expr {$centre + 0.135}] [expr {$y - 0.145}] [expr {$centre + 0.775}] [expr {$y + 0.145}]
            vline m1 [expr {$centre + 0.645}] [expr {$yc + $side * 0.5}] $y 0.26
        } elseif {$core_first eq ""} {
            set core_first $centre
        }
        incr index
    }
    if {$strap_end ne ""} {
        rect li [expr {$core_first - 0.5}] [expr {$y - 0.085}] $strap_end [expr {$y + 0.085}]
        li_to_m3 $strap_end $y
    }
}

# CHANNELS AND TIERS
set track_pitch 0.44
set risers {}
array set riser_points {}

proc riser_x {net} {
    global risers
    set index [lsearch -exact $risers $net]
    if {$index < 0} {return ""}
    return [expr {-1.5 - $index * 0.9}]
}

proc riser_point {net y kind} {
    global riser_points
    lappend riser_points($net) [list $y $kind]
}

# Tracks are metal2. vss takes the lowest track and vdd the highest; other
# nets are packed from the left, and a net with a riser starts at it. A
# shielded net gets vss tracks on both sides over its whole length.
set shielded {vth dac cs qs}
proc assign_tracks {items} {
    global shielded
    set spans [dict create]
    foreach item $items {
        foreach pin [dict get $item pins] {
            lassign $pin net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span low high
        set start [riser_x $net]
        if {$start ne ""} {set low [expr {$start - 0.3}]}
        lappend order [list $net [expr {$low - 0.3}] [expr {$high + 0.3}]]
    }
    set tracks [dict create]
    set ends {}
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry net low high
        if {$net eq "vss" || $net eq "vdd"} continue
        if {$net in $shielded} {
            # Shields reach back to the vss riser, which ties them.
            set reach [expr {min($low, [riser_x vss] - 0.3)}]
            lappend ends $high $high $high
            set chosen [llength $ends]
            dict set tracks shield_below_$net [list [expr {$chosen - 2}] $reach $high]
            dict set tracks $net [list [expr {$chosen - 1}] $low $high]
            dict set tracks shield_above_$net [list $chosen $reach $high]
            continue
        }
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] < $low - 0.4} {set chosen $k; break}
        }
        if {$chosen < 0} {lappend ends $high; set chosen [expr {[llength $ends] - 1}]} else {lset ends $chosen $high}
        dict set tracks $net [list [expr {$chosen + 1}] $low $high]
    }
    set count [expr {[llength $ends] + 2}]
    foreach entry $order {
        lassign $entry net low high
        if {$net eq "vss"} {dict set tracks vss [list 0 $low $high]}
        if {$net eq "vdd"} {dict set tracks vdd [list [expr {$count - 1}] $low $high]}
    }
    return [list $tracks $count]
}

# A tier is a row of items below a metal2 channel and a row above it, with
# tie strips along both outer edges. Returns the tier's top edge.
proc tier {y0 items bottom_tap top_tap {well_all 0}} {
    global track_pitch
    set bottom_height 0
    set top_height 0
    set right 0
    set left 1e9
    foreach item $items {
        set height [expr {[dict get $item near] + [dict get $item far]}]
        if {[dict get $item row] eq "top"} {
            set top_height [expr {max($top_height, $height)}]
        } else {
            set bottom_height [expr {max($bottom_height, $height)}]
        }
        set right [expr {max($right, [dict get $item right])}]
        set left [expr {min($left, [dict get $item left])}]
    }
    lassign [assign_tracks $items] tracks count

    # ROWS AND CHANNEL
    set bottom_tap_y [expr {$y0 + 0.385}]
    set bottom_near [expr {$y0 + 1.0 + $bottom_height}]
    set channel [expr {$bottom_near + 0.2}]
    set top_near [expr {$channel + $count * $track_pitch + 0.2}]
    set top_tap_y [expr {$top_near + $top_height + 0.6}]
    set y1 [expr {$top_tap_y + 0.6}]

    # DEVICES AND PINS
    foreach item $items {
        # Items sit against their tie strip, which keeps every diffusion
        # within 15 um of a tie, and reach the channel over longer wires.
        if {[dict get $item row] eq "top"} {
            set side 1
            set yc [expr {$top_tap_y - 0.6 - [dict get $item far]}]
        } else {
            set side -1
            set yc [expr {$y0 + 1.0 + [dict get $item far]}]
        }
        {*}[dict get $item draw] $yc $side
        foreach pin [dict get $item pins] {
            lassign $pin net x offset layer
            set y [expr {$yc + $side * $offset}]
            set track_y [expr {$channel + 0.15 + [lindex [dict get $tracks $net] 0] * $track_pitch}]
            set end [expr {$track_y - $side * 0.16}]
            if {$layer eq "m1"} {
                vline m1 $x $y $end 0.26
                pad via1 $x $track_y 0.26 0.26
            } else {
                vline m3 $x $y [expr {$track_y - $side * 0.19}] 0.38
                pad via2 $x $track_y 0.28 0.28
            }
        }
    }

    # TRACKS
    dict for {net track} $tracks {
        lassign $track index low high
        set y [expr {$channel + 0.15 + $index * $track_pitch}]
        rect m2 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
        if {[riser_x $net] ne ""} {riser_point $net $y via2}
        if {[string match shield_* $net]} {riser_point vss $y via2}
    }

    # TIES AND WELLS
    foreach {tap_kind tap_y} [list $bottom_tap $bottom_tap_y $top_tap $top_tap_y] {
        if {$tap_kind eq ""} continue
        set net [expr {$tap_kind eq "p" ? "vss" : "vdd"}]
        set row [expr {$tap_y < $channel ? "bottom" : "top"}]
        foreach item $items {
            if {[dict get $item row] ne $row || [dict exists $item notap]} continue
            tap_strip $tap_kind [expr {[dict get $item left] - 0.2}] [expr {[dict get $item right] + 0.2}] $tap_y
        }
        rect m1 [expr {[riser_x $net] - 0.2}] [expr {$tap_y - 0.115}] [expr {$right + 0.4}] [expr {$tap_y + 0.115}]
        riser_point $net $tap_y stack
    }
    if {$well_all} {
        rect nwell [expr {$left - 1.0}] $y0 [expr {$right + 1.0}] $y1
    } elseif {$top_tap eq "n"} {
        rect nwell [expr {$left - 1.0}] [expr {$top_near - 0.3}] [expr {$right + 1.0}] $y1
    }
    return $y1
}

proc draw_risers {} {
    global risers riser_points
    foreach net $risers {
        set ys {}
        set x [riser_x $net]
        foreach point $riser_points($net) {
            lassign $point y kind
            lappend ys $y
            if {$kind eq "via2"} {pad via2 $x $y 0.28 0.28} else {m1_to_m3 $x $y}
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.19, $low + 1.0)}]
        if {$net in {vdd vss ref c0 c1 c2 c3 c4 c5 c6 ibias out}} {set low 0.0}
        vline m3 $x $low $high 0.38
        box values [q [expr {$x - 0.19}]]um [q $low]um [q [expr {$x + 0.19}]]um [q [expr {$low + 0.38}]]um
        if {$net in {vdd vss ref c0 c1 c2 c3 c4 c5 c6 ibias out}} {label $net c m3}
    }
}

# CENTROID TABLE
# The 23 x 23 core holds 529 lvt units on ibias. Point-symmetric pairs are
# dealt to the nets in proportion to their counts, so every net has its
# centroid at the array centre; the centre unit is the odd one of ds0.
proc centroid_table {} {
    set counts {ds6 192 ds5 96 rs 90 ds4 48 cs 30 ds3 24 qs 18 ds2 12 ibias 10 ds1 6 ds0 3}
    set size 23
    set pairs [expr {($size * $size - 1) / 2}]
    set dealt [dict create]
    foreach {net count} $counts {dict set dealt $net 0}
    set middle [expr {$size / 2}]
    set table [lrepeat $size [lrepeat $size ""]]
    lset table $middle $middle ds0
    dict set dealt ds0 0.5
    set k 0
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            if {$row * $size + $column >= $pairs} break
            set best ""
            set best_lag -1e9
            foreach {net count} $counts {
                set lag [expr {($count / 2.0) * ($k + 1) / $pairs - [dict get $dealt $net]}]
                if {$lag > $best_lag} {set best $net; set best_lag $lag}
            }
            dict set dealt $best [expr {[dict get $dealt $best] + 1}]
            lset table $row $column $best
            lset table [expr {$size - 1 - $row}] [expr {$size - 1 - $column}] $best
            incr k
        }
    }
    return $table
}

# TOP CELL
cellname create dtc
load dtc
# The threshold riser sits between the supply risers, and qs, the source of
# its cascode, away from the comparator tail that follows the ramp. The code
# lines must not face or cross ibias, because a kick on ibias recovers only
# through the bias block and carries into the next codes. The ref riser,
# whose edges come at the same time in every cycle, stands between them.
set risers {cs vss vth vdd out c0 c1 c2 c3 c4 c5 c6 ref ibias qs ds0 ds1 ds2 ds3 ds4 ds5 ds6 rs dac}
set x0 1.0

# LOGIC TIER
# Comparator, reference edge, steering and output gates, then the ramp
# devices and the ramp capacitor at the far right, away from the code lines.
set items {}
set x $x0
proc advance {itemsvar xvar new {gap 1.0}} {
    upvar $itemsvar items $xvar x
    foreach item $new {
        lappend items $item
        set x [expr {max($x, [dict get $item right] + $gap)}]
    }
}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
advance items x [inv_item $x 2 1 ref rb]
advance items x [inv_item $x 0.84 0.42 rb r]
advance items x [list [mos_item $x $pfet 1.5 0.15 1 1 outb r vdd]]
advance items x [list [mos_item $x $nfet 2 0.15 1 1 outb r so]]
advance items x [list [mos_item $x $pfet 1.5 0.15 1 1 outb cmp vdd]]
advance items x [list [mos_item $x $nfet 2 0.15 1 1 so cmp vss]]
advance items x [inv_item $x 6 3 outb out]
advance items x [list [mos_item $x $pfet 0.84 0.15 1 1 sx r vdd]]
advance items x [list [mos_item $x $nfet 0.84 0.15 1 1 sx r sd]]
advance items x [list [mos_item $x $pfet 0.84 0.15 1 1 sx cmpb vdd]]
advance items x [list [mos_item $x $nfet 0.84 0.15 1 1 sd cmpb vss]]
advance items x [inv_item $x 0.84 0.42 sx gon]
advance items x [inv_item $x 0.84 0.42 sx sy]
advance items x [inv_item $x 0.84 0.42 sy gdump]
advance items x [inv_item $x 1.5 0.84 cmpb cmp]
advance items x [inv_item $x 0.84 0.42 o5 cmpb]
advance items x [list [mos_item $x $pfet 2 0.15 1 1 o5 o3 vdd]]
advance items x [list [mos_item $x $nfet 1 0.15 1 1 o5 o1 vss]]
advance items x [list [mos_item $x $nfet 1 0.15 1 1 o5 o2 vss]]
advance items x [list [mos_item $x $pfet 4 0.15 1 1 o3 p4 vdd]]
advance items x [list [mos_item $x $nfet 1 0.15 1 2 o3 o2 vss]]
advance items x [list [mos_item $x $pfet 4 0.15 1 1 p4 p4 vdd]]
advance items x [list [mos_item $x $nfet 1 0.15 1 2 p4 o1 vss]]
advance items x [list [mos_item $x $nfet 1 0.15 1 1 o1 o1 vss]]
advance items x [list [mos_item $x $nfet 1 0.15 1 1 o2 o2 vss]]
advance items x [list [mos_item $x $pfet 4 0.35 1 1 o2 vth cs]]
advance items x [list [capfet_item $x 10 12 2 vth vss]]
set resistor_chain {vth rq1 rq2 rq3 rq4 rq5 rq6 vss}
for {set k 0} {$k < 7} {incr k} {
    advance items x [list [res_item $x [lindex $resistor_chain $k] [lindex $resistor_chain [expr {$k + 1}]]]] 1.5
}
advance items x [list [mos_item $x $pfet 4 0.35 1 1 o1 ramp cs]]

# The ramp cascode sits beside its two switches, which keeps rx a short wire
# within this tier.
advance items x [list [mos_item $x $pfet 1 0.5 11 2 rx vss rs]]
advance items x [list [mos_item $x $nfet 6 0.15 1 1 rx gdump dac]]
advance items x [list [mos_item $x $nfet 6 0.15 1 1 rx gon ramp]]
advance items x [list [mos_item $x $nfet 5 0.15 1 1 ramp rb dac]]
advance items x [list [mim_item $x 22.4 22.4 ramp vss]]
set y [tier 0 $items p n]

# DAC TIER
# Per bit: cascode, the switch to the load, the dump switch and the code
# inverter. Columns stop at eight devices, which keeps every nfet within
# 15 um of the substrate tie.
set items {}
set x $x0
for {set bit 0} {$bit < 7} {incr bit} {
    set units [expr {1 << $bit}]
    set cascode_rows [expr {min($units, 8)}]
    set switch_rows [expr {min($units, 8)}]
    advance items x [list [mos_item $x $pfet 1 0.5 [expr {$units / $cascode_rows}] $cascode_rows dx$bit vss ds$bit]]
    advance items x [list [mos_item $x $nfet 0.42 0.15 [expr {$units / $switch_rows}] $switch_rows dx$bit cb$bit dac]]
    advance items x [list [mos_item $x $nfet 0.42 0.15 [expr {$units / $switch_rows}] $switch_rows dx$bit c$bit vss]]
    advance items x [inv_item $x 0.84 0.42 c$bit cb$bit]
}
advance items x [list [mos_item $x $pfet 1 0.5 1 4 vth vss qs]]
for {set k 0} {$k < 4} {incr k} {
    advance items x [list [res_item $x dac vss]] 1.5
}
set y [tier $y $items p n]

# MATCHED ARRAY
# A ring of dummy units, shorted and tied to vdd, surrounds the core, with
# one extra dummy row so the rows pair up over 13 channels.
set table [centroid_table]
set dummy_row [lrepeat 25 dummy]
set rows [list $dummy_row $dummy_row]
foreach core_row $table {lappend rows [concat dummy $core_row dummy]}
lappend rows $dummy_row
for {set pair 0} {$pair < 13} {incr pair} {
    set below [unit_row $x0 bottom [lindex $rows [expr {2 * $pair}]]]
    set above [unit_row $x0 top [lindex $rows [expr {2 * $pair + 1}]]]
    set y [tier $y [list $below $above] n n 1]
}

draw_risers
select top cell
gds write build/layout/dtc.gds
quit -noprompt
