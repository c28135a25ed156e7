proc cp_um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Shapes are placed in the drawing's frame, which the guard ring's 1 um margin shifts from the cell's
proc cp_box {x1 y1 x2 y2} {
    box values [cp_um [expr {$x1 + 1.0}]]um [cp_um [expr {$y1 + 1.0}]]um [cp_um [expr {$x2 + 1.0}]]um [cp_um [expr {$y2 + 1.0}]]um
}

proc cp_rect {layer x1 y1 x2 y2} {
    cp_box $x1 $y1 $x2 $y2
    paint $layer
}

# VIAS, centred, with their metal pads
proc cp_via1 {x y {pad across}} {
    if {$pad eq "across"} {
        cp_rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        cp_rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    cp_rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    cp_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cp_via2 {x y} {
    cp_rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    cp_rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    cp_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc cp_via3 {x y} {
    cp_rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    cp_rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    cp_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A kit device from its generator, its centre moved to (x, y)
proc cp_device {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.0025}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.0025}]
    move to [cp_um [expr {$x + 1.0 - $half_width}]]um [cp_um [expr {$y + 1.0 - $half_height}]]um
    select clear
}

# DEVICE ROWS
# A row places kit devices in their own guard rings, 0.3 um apart. A PMOS row has its channel
# below it and an NMOS row above it; each drain, source and gate rises or falls on metal 2 to
# the track of its net, which runs on metal 3 across the channel. Only the gate contacts facing
# the channel are used; a gate of 0.15 um reaches its via by metal 1 beside the drain, and its
# far contact gets metal enough for the minimum area. A tap entry starts a new group: a PMOS
# group gets one n-well over all its rings.
proc cp_row {channel kind x base devices} {
    global cp_pins
    set tap ""
    set group_left $x
    set group_top $base
    set group_right ""
    foreach entry [concat $devices {{tap ""}}] {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1] - 0.3}]
            continue
        }
        if {[lindex $entry 0] eq "tap"} {
            if {$kind eq "p" && $group_right ne ""} {
                cp_rect nwell [expr {$group_left - 0.18}] [expr {$base - 0.18}] [expr {$group_right + 0.18}] [expr {$group_top + 0.18}]
            }
            set tap [lindex $entry 1]
            set group_left $x
            set group_top $base
            set group_right ""
            continue
        }
        lassign $entry name model w l left gate right
        set half_l [expr {$l / 2.0}]
        set half_w [expr {$w / 2.0}]
        set cx [expr {$x + $half_l + 0.8}]
        if {$kind eq "p"} {
            set cy [expr {$base + $half_w + 0.915}]
            set pad_y [expr {$cy - $half_w - 0.32}]
            set far_pad [list [expr {$cy + $half_w + 0.205}] [expr {$cy + $half_w + 0.505}]]
            set ring_y [expr {$base + 0.085}]
            set group_top [expr {max($group_top, $cy + $half_w + 0.915)}]
        } else {
            set cy [expr {$base - $half_w - 0.87}]
            set pad_y [expr {$cy + $half_w + 0.275}]
            set far_pad [list [expr {$cy - $half_w - 0.46}] [expr {$cy - $half_w - 0.16}]]
            set ring_y [expr {$base - 0.085}]
        }
        cp_device $name sky130_fd_pr__$model $cx $cy w $w l $l nf 1 m 1

        set stripe [expr {$half_l + 0.145}]
        cp_via1 [expr {$cx - $stripe}] $cy along
        lappend cp_pins($channel) [list $left [expr {$cx - $stripe}] $cy]
        cp_via1 [expr {$cx + $stripe}] $cy along
        lappend cp_pins($channel) [list $right [expr {$cx + $stripe}] $cy]
        if {$l >= 0.5} {
            cp_via1 $cx $pad_y
            lappend cp_pins($channel) [list $gate $cx $pad_y]
        } else {
            cp_rect m1 [expr {$cx - 0.145}] [expr {$pad_y - 0.115}] [expr {$cx + 0.67}] [expr {$pad_y + 0.115}]
            cp_via1 [expr {$cx + 0.67}] $pad_y
            lappend cp_pins($channel) [list $gate [expr {$cx + 0.67}] $pad_y]
            cp_rect m1 [expr {$cx - 0.145}] [lindex $far_pad 0] [expr {$cx + 0.145}] [lindex $far_pad 1]
        }

        # Well or substrate tap on the ring's corner toward the channel
        if {$tap ne ""} {
            set tap_x [expr {$cx - $half_l - 0.55}]
            cp_rect mcon [expr {$tap_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$tap_x + 0.085}] [expr {$ring_y + 0.085}]
            cp_via1 $tap_x $ring_y
            lappend cp_pins($channel) [list $tap $tap_x $ring_y]
            set tap ""
        }
        set group_right [expr {$cx + $half_l + 0.8}]
        set x [expr {$group_right + 0.3}]
    }
    return [expr {$x - 0.3}]
}

# PUMP SLICES
# A slice is a source with its own switch and dump beside it: the switch and dump abut with no
# ring between them, their shared source stripes are joined in metal 1, and a metal 1 bar past
# the dump's far gate contact reaches the source's drain. Slices come in mirrored pairs about a
# tap between the two sources: on the UP side the sources share an n-well at VB and the taps are
# the well's, the switches and dumps sit in n-wells at VDDCP with their own taps; on the DN side
# the tap is a substrate tap. Only the drive, bias and supply nets reach the tracks, so a slice's
# source node is the bar alone.
proc cp_tap {kind net x y1 y2 pin_y channel} {
    global cp_pins
    set diffusion [expr {$kind eq "p" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    cp_rect $diffusion [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    cp_rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    cp_rect li [expr {$x - 0.085}] [expr {$y1 + 0.02}] [expr {$x + 0.085}] [expr {$y2 - 0.02}]
    cp_rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    cp_rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.09}] [expr {$x + 0.145}] [expr {$y2 - 0.09}]
    cp_via1 $x $pin_y along
    lappend cp_pins($channel) [list $net $x $pin_y]
}

# A bare device of a slice; side is where its gate pin goes (-1 left, 1 right). A switch's gate
# pin stands on its source's side, away from its VCTRL drain.
proc cp_bare {channel kind name model w l cx left gate right side} {
    global cp_pins
    set half_w [expr {$w / 2.0}]
    set half_l [expr {$l / 2.0}]
    set cy [cp_slice_y $kind $w]
    if {$kind eq "p"} {
        set pad_y [expr {$cy - $half_w - 0.32}]
        set far_pad [list [expr {$cy + $half_w + 0.205}] [expr {$cy + $half_w + 0.505}]]
    } else {
        set pad_y [expr {$cy + $half_w + 0.275}]
        set far_pad [list [expr {$cy - $half_w - 0.46}] [expr {$cy - $half_w - 0.16}]]
    }
    cp_device $name sky130_fd_pr__$model $cx $cy w $w l $l nf 1 m 1 guard 0
    set stripe [expr {$half_l + 0.145}]
    foreach net [list $left $right] x [list [expr {$cx - $stripe}] [expr {$cx + $stripe}]] {
        if {$net ne ""} {
            cp_via1 $x $cy along
            lappend cp_pins($channel) [list $net $x $cy]
        }
    }
    if {$l >= 0.5} {
        cp_via1 $cx $pad_y
        lappend cp_pins($channel) [list $gate $cx $pad_y]
    } else {
        set pin_x [expr {$cx + $side * 0.67}]
        cp_rect m1 [expr {min($cx - $side * 0.145, $pin_x)}] [expr {$pad_y - 0.115}] [expr {max($cx - $side * 0.145, $pin_x)}] [expr {$pad_y + 0.115}]
        cp_via1 $pin_x $pad_y
        lappend cp_pins($channel) [list $gate $pin_x $pad_y]
        cp_rect m1 [expr {$cx - 0.145}] [lindex $far_pad 0] [expr {$cx + 0.145}] [lindex $far_pad 1]
    }
}

# Centre height of a slice device: a PMOS row's devices stand on its foot, an NMOS row's hang
proc cp_slice_y {kind w} {
    global cp_slice_base
    if {$kind eq "p"} {
        return [expr {$cp_slice_base + $w / 2.0 + 0.915}]
    }
    return [expr {$cp_slice_base - $w / 2.0 - 0.87}]
}

# Four slices in two mirrored pairs, the pairs centred at first and first + pitch. Each source
# node's riser and bar meet at the point kept in cp_nodes, in the cell's frame.
proc cp_slices {channel kind first base} {
    global cp_slice_base cp_nodes
    set cp_slice_base $base
    if {$kind eq "p"} {
        set side UP
        set src_model pfet_01v8
        set switch_model pfet_01v8
        set src_w 9.6
        set switch_w 1.5
        set supply VDDCP
        set src_gate PCODE
        set switch_gate UP_SW_B
        set dump_gate UP_SW
        set src_offset 1.3          ;# 0.3 um of diffusion clear of the VB tap
        set dump_offset 4.1         ;# n-well spacing from the sources' well
        set pitch 12.6
    } else {
        set side DN
        set src_model nfet_01v8
        set switch_model nfet_01v8
        set src_w 4
        set switch_w 0.42
        set supply VSS
        set src_gate NCODE
        set switch_gate DN_SW
        set dump_gate DN_DUMP
        set src_offset 1.3
        set dump_offset 3.2         ;# the dump's gate pin clear of the sink's gate contact
        set pitch 10.4
    }
    set switch_offset [expr {$dump_offset + 1.3}]   ;# room for both gate pins between the two
    set src_y [cp_slice_y $kind $src_w]
    set switch_y [cp_slice_y $kind $switch_w]
    set half_switch [expr {$switch_w / 2.0}]
    set bar_y [expr {$kind eq "p" ? $switch_y + $half_switch + 0.77 : $switch_y - $half_switch - 0.77}]
    set slice 0
    foreach centre [list $first [expr {$first + $pitch}]] {
        foreach s {-1 1} {
            incr slice
            set src_x [expr {$centre + $s * $src_offset}]
            set dump_x [expr {$centre + $s * $dump_offset}]
            set switch_x [expr {$centre + $s * $switch_offset}]
            # outer and inner stripes, by the slice's side
            if {$s < 0} {
                cp_bare $channel $kind x[string tolower $side]_sw$slice $switch_model $switch_w 0.15 $switch_x VCTRL $switch_gate "" 1
                cp_bare $channel $kind x[string tolower $side]_dump$slice $switch_model $switch_w 0.15 $dump_x "" $dump_gate DUMP 1
                cp_bare $channel $kind x[string tolower $side]_src$slice $src_model $src_w 1 $src_x "" $src_gate $supply 0
            } else {
                cp_bare $channel $kind x[string tolower $side]_sw$slice $switch_model $switch_w 0.15 $switch_x "" $switch_gate VCTRL -1
                cp_bare $channel $kind x[string tolower $side]_dump$slice $switch_model $switch_w 0.15 $dump_x DUMP $dump_gate "" -1
                cp_bare $channel $kind x[string tolower $side]_src$slice $src_model $src_w 1 $src_x $supply $src_gate "" 0
            }

            # source node: the switch's and dump's stripes, a riser between their far gate
            # contacts, and the bar to the source's drain
            set switch_stripe [expr {$switch_x - $s * 0.22}]
            set dump_stripe [expr {$dump_x + $s * 0.22}]
            set src_stripe [expr {$src_x + $s * 0.645}]
            set riser [expr {($switch_stripe + $dump_stripe) / 2.0}]
            cp_rect m1 [expr {min($switch_stripe, $dump_stripe) - 0.115}] [expr {$switch_y - $half_switch}] [expr {max($switch_stripe, $dump_stripe) + 0.115}] [expr {$switch_y + $half_switch}]
            cp_rect m1 [expr {$riser - 0.115}] [expr {min($switch_y, $bar_y)}] [expr {$riser + 0.115}] [expr {max($switch_y, $bar_y)}]
            cp_rect m1 [expr {min($riser, $src_stripe) - 0.115}] [expr {$bar_y - 0.115}] [expr {max($riser, $src_stripe) + 0.115}] [expr {$bar_y + 0.115}]
            set cp_nodes(${side}_S$slice) [list [expr {$riser + 1.0}] [expr {$bar_y + 1.0}]]
        }

        # tap between the two sources
        set src_bottom [expr {$src_y - $src_w / 2.0}]
        set src_top [expr {$src_y + $src_w / 2.0}]
        if {$kind eq "p"} {
            cp_tap p VB $centre $src_bottom $src_top [expr {$src_bottom + 0.4}] $channel
            cp_rect nwell [expr {$centre - $src_offset - 0.97}] [expr {$src_y - $src_w / 2.0 - 0.5}] [expr {$centre + $src_offset + 0.97}] [expr {$src_y + $src_w / 2.0 + 0.5}]
        } else {
            cp_tap n VSS $centre $src_bottom $src_top [expr {$src_top - 0.4}] $channel
        }
    }

    # The switches and dumps of the UP side sit in three n-wells at VDDCP, each with a tap at its
    # outer end or in its middle.
    if {$kind eq "p"} {
        set tap_offset [expr {$switch_offset + 0.9}]
        set well_y1 [expr {$switch_y - $half_switch - 0.5}]
        set well_y2 [expr {$switch_y + $half_switch + 0.5}]
        set tap_y1 [expr {$switch_y - $half_switch}]
        set tap_y2 [expr {$switch_y + $half_switch}]
        set left_tap [expr {$first - $tap_offset}]
        set middle_tap [expr {$first + $pitch / 2.0}]
        set right_tap [expr {$first + $pitch + $tap_offset}]
        foreach x [list $left_tap $middle_tap $right_tap] {
            cp_tap p VDDCP $x $tap_y1 $tap_y2 $switch_y $channel
        }
        cp_rect nwell [expr {$left_tap - 0.385}] $well_y1 [expr {$first - $dump_offset + 0.545}] $well_y2
        cp_rect nwell [expr {$first + $dump_offset - 0.545}] $well_y1 [expr {$first + $pitch - $dump_offset + 0.545}] $well_y2
        cp_rect nwell [expr {$first + $pitch + $dump_offset - 0.545}] $well_y1 [expr {$right_tap + 0.385}] $well_y2
    }
}

# CHANNELS
# Each pin falls or rises on metal 2 to its track, and a track spans its pins and the straps
# that reach it on metal 3. The tracks of a PMOS row lie above those of its NMOS row, so no
# pin of one row crosses a pin of the other; a net on both rows joins its two tracks by a strap.
# Tracks are 0.7 um apart, counted from the row; nets on one track have their own spans.
proc cp_tracks {channel kind base levels} {
    global cp_track
    set step [expr {$kind eq "p" ? -0.7 : 0.7}]
    set y $base
    foreach level $levels {
        set y [expr {$y + $step}]
        foreach net $level {
            set cp_track($channel,$net) $y
        }
    }
}

# A strap's end is a number, a channel (the net's track there) or the top edge
proc cp_end {net end} {
    global cp_track cp_top
    if {[string is double -strict $end]} {
        return $end
    }
    if {$end eq "top"} {
        return [expr {$cp_top - 0.6}]
    }
    return $cp_track($end,$net)
}

proc cp_channel {channel} {
    global cp_pins cp_track cp_straps
    set last_net ""
    set last_x -100
    foreach pin [lsort -real -index 1 $cp_pins($channel)] {
        lassign $pin net x y
        set track $cp_track($channel,$net)
        if {$y > $track} {
            cp_rect m2 [expr {$x - 0.07}] $track [expr {$x + 0.07}] $y
        } else {
            cp_rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $track
        }
        # A pin beside one of its own net shares that pin's via
        if {$net eq $last_net && $x - $last_x < 0.6} {
            cp_rect m2 $last_x [expr {$track - 0.14}] $x [expr {$track + 0.14}]
        } else {
            cp_via2 $x $track
            set last_x $x
        }
        set last_net $net
        lappend span($net) $x
    }
    foreach strap $cp_straps {
        lassign $strap net x from to
        if {[info exists cp_track($channel,$net)]} {
            set y $cp_track($channel,$net)
            if {$y >= [cp_end $net $from] && $y <= [cp_end $net $to]} {
                lappend span($net) $x
            }
        }
    }
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        set y $cp_track($channel,$net)
        set x1 [expr {[lindex $xs 0] - 0.19}]
        set x2 [expr {[lindex $xs end] + 0.19}]
        if {$x2 - $x1 < 0.8} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.4}]
            set x2 [expr {$middle + 0.4}]
        }
        cp_rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    }
}

# A vertical metal 4 strap, with a via to each track of its net that it crosses
proc cp_strap {net x from to} {
    global cp_track
    set y1 [cp_end $net $from]
    set y2 [cp_end $net $to]
    cp_rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    foreach key [array names cp_track *,$net] {
        set y $cp_track($key)
        if {$y >= $y1 && $y <= $y2} {
            cp_via3 $x $y
        }
    }
}

# A port pin on metal 2 at the top edge, reached down to its strap
proc cp_top_port {net x top edge} {
    set y [expr {$top - 0.6}]
    cp_via3 $x $y
    cp_via2 $x $y
    cp_rect m3 [expr {$x - 0.4}] [expr {$y - 0.17}] [expr {$x + 0.4}] [expr {$y + 0.17}]
    cp_rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $edge
    cp_label $net [expr {$x - 0.14}] [expr {$edge - 0.3}] [expr {$x + 0.14}] $edge
}

# Substrate ring, its contacts in four strips that stop short of the corners, its metal 1 whole
proc cp_ring {x1 y1 x2 y2} {
    cp_rect psubdiff $x1 $y1 $x2 [expr {$y1 + 0.4}]
    cp_rect psubdiff $x1 [expr {$y2 - 0.4}] $x2 $y2
    cp_rect psubdiff $x1 $y1 [expr {$x1 + 0.4}] $y2
    cp_rect psubdiff [expr {$x2 - 0.4}] $y1 $x2 $y2
    cp_rect m1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y1 + 0.315}]
    cp_rect m1 [expr {$x1 + 0.085}] [expr {$y2 - 0.315}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    cp_rect m1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x1 + 0.315}] [expr {$y2 - 0.085}]
    cp_rect m1 [expr {$x2 - 0.315}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    foreach {left bottom right top} [list \
            [expr {$x1 + 0.6}] [expr {$y1 + 0.115}] [expr {$x2 - 0.6}] [expr {$y1 + 0.285}] \
            [expr {$x1 + 0.6}] [expr {$y2 - 0.285}] [expr {$x2 - 0.6}] [expr {$y2 - 0.115}] \
            [expr {$x1 + 0.115}] [expr {$y1 + 0.6}] [expr {$x1 + 0.285}] [expr {$y2 - 0.6}] \
            [expr {$x2 - 0.285}] [expr {$y1 + 0.6}] [expr {$x2 - 0.115}] [expr {$y2 - 0.6}]] {
        cp_rect psubdiffcont $left $bottom $right $top
        if {$right - $left > $top - $bottom} {
            cp_rect li [expr {$left - 0.1}] $bottom [expr {$right + 0.1}] $top
        } else {
            cp_rect li $left [expr {$bottom - 0.1}] $right [expr {$top + 0.1}]
        }
        cp_rect mcon $left $bottom $right $top
        cp_rect m1 [expr {$left - 0.06}] [expr {$bottom - 0.03}] [expr {$right + 0.06}] [expr {$top + 0.03}]
    }
}

proc cp_label {net x1 y1 x2 y2} {
    cp_box $x1 $y1 $x2 $y2
    label $net c metal2
    port make
}

proc draw_cp {} {
    global cp_pins cp_track cp_straps cp_top cp_nodes
    array unset cp_pins
    array unset cp_track
    array unset cp_nodes
    load cp
    set old_units [units]
    units internal

    # FLOORPLAN, from the bottom
    # The reservoir and replica capacitors and the load resistor sit at the bottom, away from
    # the detector cells. Above them the bias row pair (NMOS row D, PMOS row C) shares the lower
    # channel, and the switch row pair (NMOS row B, PMOS row A) the upper one. The UP path lies
    # on the left, next to the UP cell, and the DN path on the right, next to the DN cell: the
    # drive gates at the two ends of rows A and B, the UP slices in row A and the DN slices in
    # row B inward of them.
    set base_d 41.7
    set base_c 58.6
    set base_b 82.95
    set base_a 97.65
    set cp_top 110.45
    set dn_drive 54.1            ;# DN drive's last three gates where EN's and DN's straps meet them

    # ROW A, PMOS: UP drive, the UP slices, DN drive
    set up_drive [cp_row upper_p p 1.0 $base_a {
        {tap VDDCP}
        {xup_nand_pa pfet_01v8 5.04 0.15 VDDCP UP UP_NAND}
        {xup_nand_pb pfet_01v8 5.04 0.15 UP_NAND EN VDDCP}
        {xup_pass_p pfet_01v8 3.78 0.15 UP_NAND VSS UP_SW_B}
        {xup_inv_p pfet_01v8 1.26 0.15 VDDCP UP_SW_B UP_SW}
    }]
    set up_first [expr {$up_drive + 8.4}]
    cp_slices upper_p p $up_first $base_a
    set row_a [cp_row upper_p p $dn_drive $base_a {
        {tap VDDCP}
        {xdn_dump_inv_p pfet_01v8 0.84 0.15 DN_DUMP DN_SW VDDCP}
        {xdn_inv_p pfet_01v8 2.52 0.15 DN_SW DN_SW_B VDDCP}
        {xdn_nand_pb pfet_01v8 2.52 0.15 VDDCP EN DN_SW_B}
        {xdn_nand_pa pfet_01v8 2.52 0.15 DN_SW_B DN VDDCP}
    }]

    # ROW B, NMOS: UP drive, the DN slices next to the DN drive
    cp_row upper_n n 1.0 $base_b {
        {tap VSS}
        {xup_nand_na nfet_01v8 3.78 0.15 UP_NAND UP UP_MID}
        {xup_nand_nb nfet_01v8 3.78 0.15 UP_MID EN VSS}
        {xup_pass_n nfet_01v8 3.78 0.15 UP_NAND VDDCP UP_SW_B}
        {xup_inv_n nfet_01v8 0.63 0.15 VSS UP_SW_B UP_SW}
    }
    set dn_first [expr {$dn_drive - 15.8}]
    cp_slices upper_n n $dn_first $base_b
    set row_b [cp_row upper_n n $dn_drive $base_b {
        {tap VSS}
        {xdn_dump_inv_n nfet_01v8 0.42 0.15 DN_DUMP DN_SW VSS}
        {xdn_inv_n nfet_01v8 1.26 0.15 DN_SW DN_SW_B VSS}
        {xdn_nand_nb nfet_01v8 2.52 0.15 VSS EN DN_MID}
        {xdn_nand_na nfet_01v8 2.52 0.15 DN_MID DN DN_SW_B}
    }]

    # ROW C, PMOS: references, follower loads, the replica source in its own well at VB, the
    # follower and amplifier pairs in wells at their tails
    set row_c [cp_row lower_p p 1.0 $base_c {
        {tap VDDCP}
        {xib pfet_01v8_lvt 4 1 VDDCP IBIAS IBIAS}
        {xref_p pfet_01v8_lvt 4 1 NREF IBIAS VDDCP}
        {xf_tail pfet_01v8_lvt 8 1 VDDCP IBIAS F_TAIL}
        {xamp_tail pfet_01v8_lvt 0.8 1 TAIL IBIAS VDDCP}
        {xpcode pfet_01v8 12 1 VDDCP PCODE PCODE}
        {xncode_p pfet_01v8 12 1 NCODE PCODE VDDCP}
        {xg_dio pfet_01v8_lvt 16 1 VDDCP G_M G_M}
        {xg_mir pfet_01v8_lvt 16 1 DUMP G_M VDDCP}
        {xamn_dummy pfet_01v8_lvt 1 1 VDDCP AMN_X AMN_X}
        {xamn_dio pfet_01v8_lvt 1 1 AMN_D AMN_D VDDCP}
        {xamn_mir pfet_01v8_lvt 1 1 VDDCP AMN_D AMP_D}
        {xrep_psw pfet_01v8 1.5 0.15 REP VSS REP_S}
        {gap 1.7}
        {tap VB}
        {xrep_src pfet_01v8 9.6 1 REP_S PCODE VDDCP}
        {gap 1.7}
        {tap F_TAIL}
        {xf_in pfet_01v8_lvt 4 0.5 F_M VCTRL F_TAIL}
        {xf_fb pfet_01v8_lvt 4 0.5 F_TAIL DUMP DUMP}
        {gap 1.7}
        {tap TAIL}
        {xamp_rep pfet_01v8_lvt 4 0.5 AMP_D REP TAIL}
        {xamp_ctl pfet_01v8_lvt 4 0.5 TAIL VCTRL AMP_X}
    }]

    # ROW D, NMOS: reference, code legs, sink diode, follower sinks, replica sink, amplifier
    set row_d [cp_row lower_n n 1.0 $base_d {
        {tap VSS}
        {xref_n nfet_01v8 4 1 VSS NREF NREF}
        {xleg_base nfet_01v8 2 1 VSS NREF PCODE}
        {xsw2 nfet_01v8 1 0.15 PCODE ICP2 LEG2}
        {xleg2 nfet_01v8 0.92 1 LEG2 NREF VSS}
        {xleg1 nfet_01v8 0.42 1 VSS NREF LEG1}
        {xsw1 nfet_01v8 1 0.15 LEG1 ICP1 PCODE}
        {xsw0 nfet_01v8 1 0.15 PCODE ICP0 LEG0}
        {xleg0 nfet_01v8 0.42 2.5 LEG0 NREF VSS}
        {xncode nfet_01v8 4 1 VSS NCODE NCODE}
        {tap VSS}
        {xf_dio nfet_01v8 8 1 F_M F_M VSS}
        {xf_mir nfet_01v8 8 1 VSS F_M DUMP}
        {xg_fb nfet_01v8 4 0.5 DUMP DUMP G_TAIL}
        {xg_in nfet_01v8 4 0.5 G_TAIL VCTRL G_M}
        {xg_tail nfet_01v8 8 1 G_TAIL NREF VSS}
        {xrep_nsw nfet_01v8 0.42 0.15 REP VDDCP REP_N}
        {xrep_snk nfet_01v8 4 1 REP_N NCODE VSS}
        {xamp_dummy nfet_01v8 1 1 VSS AMP_X AMP_X}
        {xamn_tail nfet_01v8 0.8 1 VSS NREF NTAIL}
        {xamn_ctl nfet_01v8 4 0.5 NTAIL VCTRL AMN_D}
        {xamn_rep nfet_01v8 4 0.5 AMN_X REP NTAIL}
        {xamp_dio nfet_01v8 1 1 VSS AMP_D AMP_D}
        {xamp_out nfet_01v8 2 1 VB AMP_D LIM}
        {xamp_lim nfet_01v8 1.6 1 LIM NREF VSS}
    }]

    # CAPACITORS AND LOAD
    # Each capacitor's metal 4 is its top plate, and the bar at its right its bottom plate.
    cp_device xcdump sky130_fd_pr__cap_mim_m3_1 16.93 16.2 w 30 l 30
    cp_device xcrep sky130_fd_pr__cap_mim_m3_1 40.29 6.2 w 10 l 10
    set load_x [expr {$row_d + 1.5}]
    set right_x [expr {$load_x + 1.15}]
    set right [expr {$right_x + 0.35}]
    cp_device xamp_load sky130_fd_pr__res_high_po_0p35 $load_x 27.91 l 48
    cp_via1 $load_x 2.9          ;# VDDCP end
    cp_via2 $load_x 2.9
    cp_via3 $load_x 2.9
    cp_rect m3 [expr {$load_x - 0.4}] 2.73 [expr {$load_x + 0.4}] 3.07

    # STRAPS
    # Long straps run on metal 4 to the top edge, to the capacitors and to the load; short
    # ones join a net's two tracks inside a channel.
    set cp_straps [subst {
        {UP 0.35 upper_n upper_p}
        {UP_NAND 3.705 upper_n upper_p}
        {IBIAS 5.2 lower_p top}
        {ICP2 8.345 lower_n top}
        {UP_SW_B 9.8 upper_n upper_p}
        {UP_SW 10.6 upper_n upper_p}
        {ICP1 16.195 lower_n top}
        {PCODE 17.355 lower_n upper_p}
        {ICP0 18.245 lower_n top}
        {NREF 20.05 lower_n lower_p}
        {G_M 22.6 lower_n lower_p}
        {F_M 25.205 lower_n lower_p}
        {AMN_X 26.145 lower_n lower_p}
        {NCODE 28.25 lower_n upper_n}
        {DUMP 29.395 16.0 upper_p}
        {AMN_D 31.3 lower_n lower_p}
        {VSS 32.6 1.2 top}
        {VCTRL 33.8 lower_n top}
        {AMP_D 34.87 lower_n lower_p}
        {VB 36.6 lower_n upper_p}
        {REP 40 6.2 lower_p}
        {AMP_X 44.945 lower_n lower_p}
        {VSS 45.96 1.2 lower_p}
        {VSS 37.3 upper_n upper_p}
        {DN_DUMP 54.755 upper_n upper_p}
        {DN_SW 55.645 upper_n upper_p}
        {DN_SW_B 57.695 upper_n upper_p}
        {EN 59.745 upper_n top}
        {VDDCP $load_x 2.9 top}
        {DN $right_x upper_n upper_p}
    }]

    # TRACKS, counted from each row
    # VB has a track of its own between VDDCP and VSS, away from the switch drive; VCTRL and DUMP
    # lie farthest from the rows, behind the supply tracks.
    cp_tracks upper_p p $base_a {
        {UP EN DN}
        {UP_NAND DN_SW_B}
        {UP_SW_B DN_SW}
        {UP_SW DN_DUMP}
        VDDCP
        VB
        VSS
        PCODE
        DUMP
        VCTRL
    }
    cp_tracks upper_n n $base_b {
        {UP EN DN}
        {UP_MID DN_MID}
        {UP_NAND DN_SW_B}
        {UP_SW_B DN_SW}
        {UP_SW DN_DUMP}
        VDDCP
        VSS
        NCODE
        DUMP
        VCTRL
    }
    cp_tracks lower_p p $base_c {
        VDDCP
        {IBIAS PCODE AMP_X}
        {NREF DUMP}
        F_TAIL
        TAIL
        {NCODE AMP_D}
        {G_M F_M}
        {AMN_X AMN_D VSS}
        REP
        VCTRL
        REP_S
        VB
    }
    cp_tracks lower_n n $base_d {
        VSS
        NREF
        {PCODE G_M VB LIM}
        {LEG2 LEG1 LEG0 NCODE AMP_X NTAIL}
        {ICP2 ICP1 ICP0 F_M AMN_D}
        AMN_X
        {DUMP VCTRL}
        {G_TAIL REP}
        AMP_D
        REP_N
        VDDCP
    }

    foreach channel {upper_p upper_n lower_p lower_n} {
        cp_channel $channel
    }
    foreach strap $cp_straps {
        cp_strap {*}$strap
    }

    # LOAD'S VB END
    set vb_track $cp_track(lower_p,VB)
    cp_via1 $load_x 52.9         ;# VB end, down to its track
    cp_rect m2 [expr {$load_x - 0.07}] $vb_track [expr {$load_x + 0.07}] 52.9
    cp_via2 $load_x $vb_track
    cp_rect m3 36.6 [expr {$vb_track - 0.17}] [expr {$load_x + 0.19}] [expr {$vb_track + 0.17}]

    # PORTS
    # UP enters on the left edge and DN on the right, each on metal 2 at its upper track.
    # The others, VDDCP and VSS included, are metal 2 pins on the top edge; the guard ring's
    # metal 1 all round the cell is VSS as well.
    set y $cp_track(upper_p,UP)
    cp_via2 0.35 $y
    cp_rect m2 -1.0 [expr {$y - 0.14}] 0.49 [expr {$y + 0.14}]
    cp_label UP -1.0 [expr {$y - 0.14}] -0.72 [expr {$y + 0.14}]
    set y $cp_track(upper_p,DN)
    cp_via2 $right_x $y
    cp_rect m2 [expr {$right_x - 0.14}] [expr {$y - 0.14}] [expr {$right + 1.0}] [expr {$y + 0.14}]
    cp_label DN [expr {$right + 0.72}] [expr {$y - 0.14}] [expr {$right + 1.0}] [expr {$y + 0.14}]
    foreach {net x} [list IBIAS 5.2 ICP2 8.345 ICP1 16.195 ICP0 18.245 VSS 32.6 VCTRL 33.8 EN 59.745 VDDCP $load_x] {
        cp_top_port $net $x $cp_top [expr {$cp_top + 1.0}]
    }

    # GUARD RING
    # A substrate ring at VSS runs round the whole pump, tied to the VSS strap at the bottom and
    # to the VSS pin at the top.
    cp_ring -1.0 -1.0 [expr {$right + 1.0}] [expr {$cp_top + 1.0}]
    cp_rect m4 32.45 -0.8 32.75 1.2
    cp_via3 32.6 -0.8
    cp_via2 32.6 -0.8
    cp_via1 32.6 -0.8
    cp_rect m3 32.2 -0.97 33.0 -0.63
    cp_via1 32.6 [expr {$cp_top + 0.8}]
    units {*}$old_units
}
