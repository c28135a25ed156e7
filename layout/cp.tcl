proc cp_um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc cp_rect {layer x1 y1 x2 y2} {
    box values [cp_um $x1]um [cp_um $y1]um [cp_um $x2]um [cp_um $y2]um
    paint $layer
}

# VIAS, centred, with their metal pads
proc cp_via1 {x y} {
    cp_rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    cp_rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    cp_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cp_via2 {x y} {
    cp_rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    cp_rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    cp_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc cp_via3 {x y} {
    cp_rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    cp_rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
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
    move to [cp_um [expr {$x - $half_width}]]um [cp_um [expr {$y - $half_height}]]um
    select clear
}

# DEVICE ROWS
# A row places kit devices in guard rings that share their sides. A PMOS row has its channel
# below it and an NMOS row above it; each drain, source and gate rises or falls on metal 2 to
# the track of its net, which runs on metal 3 across the channel. Only the gate contacts facing
# the channel are used; a gate of 0.15 um reaches its via by metal 1 beside the drain.
proc cp_row {channel kind x base devices} {
    global cp_pins
    set tap ""
    set x [expr {$x - 0.17}]
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1] + 0.17}]
            continue
        }
        if {[lindex $entry 0] eq "tap"} {
            set tap [lindex $entry 1]
            continue
        }
        lassign $entry name model w l left gate right
        set half_l [expr {$l / 2.0}]
        set half_w [expr {$w / 2.0}]
        set cx [expr {$x + $half_l + 0.8 - 0.17}]
        if {$kind eq "p"} {
            set cy [expr {$base + $half_w + 0.915}]
            set pad_y [expr {$cy - $half_w - 0.32}]
            set ring_y [expr {$base + 0.085}]
        } else {
            set cy [expr {$base - $half_w - 0.87}]
            set pad_y [expr {$cy + $half_w + 0.275}]
            set ring_y [expr {$base - 0.085}]
        }
        cp_device $name sky130_fd_pr__$model $cx $cy w $w l $l nf 1 m 1

        set stripe [expr {$half_l + 0.145}]
        cp_via1 [expr {$cx - $stripe}] $cy
        lappend cp_pins($channel) [list $left [expr {$cx - $stripe}] $cy]
        cp_via1 [expr {$cx + $stripe}] $cy
        lappend cp_pins($channel) [list $right [expr {$cx + $stripe}] $cy]
        if {$l >= 0.5} {
            cp_via1 $cx $pad_y
            lappend cp_pins($channel) [list $gate $cx $pad_y]
        } else {
            cp_rect m1 [expr {$cx - 0.145}] [expr {$pad_y - 0.115}] [expr {$cx + 0.67}] [expr {$pad_y + 0.115}]
            cp_via1 [expr {$cx + 0.67}] $pad_y
            lappend cp_pins($channel) [list $gate [expr {$cx + 0.67}] $pad_y]
        }

        # Well or substrate tap on the ring's corner toward the channel
        if {$tap ne ""} {
            set tap_x [expr {$cx - $half_l - 0.55}]
            cp_rect mcon [expr {$tap_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$tap_x + 0.085}] [expr {$ring_y + 0.085}]
            cp_via1 $tap_x $ring_y
            lappend cp_pins($channel) [list $tap $tap_x $ring_y]
            set tap ""
        }
        set x [expr {$cx + $half_l + 0.8}]
    }
    return [expr {$x - 0.17}]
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
    foreach pin $cp_pins($channel) {
        lassign $pin net x y
        set track $cp_track($channel,$net)
        if {$y > $track} {
            cp_rect m2 [expr {$x - 0.07}] $track [expr {$x + 0.07}] $y
        } else {
            cp_rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $track
        }
        cp_via2 $x $track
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
        cp_rect m3 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.15}]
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
proc cp_top_port {net x top} {
    set y [expr {$top - 0.6}]
    cp_via3 $x $y
    cp_via2 $x $y
    cp_rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $top
    cp_label $net [expr {$x - 0.14}] [expr {$top - 0.3}] [expr {$x + 0.14}] $top
}

proc cp_label {net x1 y1 x2 y2} {
    box values [cp_um $x1]um [cp_um $y1]um [cp_um $x2]um [cp_um $y2]um
    label $net c metal2
    port make
}

proc draw_cp {} {
    global cp_pins cp_track cp_straps cp_top
    array unset cp_pins
    array unset cp_track
    load cp
    units internal

    # FLOORPLAN, from the bottom
    # The reservoir and replica capacitors and the load resistor sit at the bottom, away from
    # the detector cells. Above them the bias row pair (NMOS row D, PMOS row C) shares the lower
    # channel, and the switch row pair (NMOS row B, PMOS row A) the upper one. The UP path lies
    # on the left, next to the UP cell, and the DN path on the right, next to the DN cell.
    set base_d 41.7
    set base_c 58.6
    set base_b 82.95
    set base_a 94.95
    set cp_top 107.75

    # ROW A, PMOS: UP drive and switches, the UP sources in their own well at VB, DN drive
    set row_a [cp_row upper_p p 1.0 $base_a {
        {tap VDD}
        {xup_nand_pa pfet_01v8 2.52 0.15 VDD UP UP_NAND}
        {xup_nand_pb pfet_01v8 2.52 0.15 UP_NAND EN VDD}
        {xup_pass_p pfet_01v8 1.26 0.15 UP_NAND VSS UP_SW_B}
        {xup_inv_p pfet_01v8 2.52 0.15 VDD UP_SW_B UP_SW}
        {xup_sw_1 pfet_01v8 1.5 0.15 VCTRL UP_SW_B UP_S}
        {xup_dump_1 pfet_01v8 1.5 0.15 UP_S UP_SW DUMP}
        {xup_sw_2 pfet_01v8 1.5 0.15 VCTRL UP_SW_B UP_S}
        {xup_dump_2 pfet_01v8 1.5 0.15 UP_S UP_SW DUMP}
        {xup_sw_3 pfet_01v8 1.5 0.15 VCTRL UP_SW_B UP_S}
        {xup_dump_3 pfet_01v8 1.5 0.15 UP_S UP_SW DUMP}
        {xup_sw_4 pfet_01v8 1.5 0.15 VCTRL UP_SW_B UP_S}
        {xup_dump_4 pfet_01v8 1.5 0.15 UP_S UP_SW DUMP}
        {gap 1.7}
        {tap VB}
        {xup_src_1 pfet_01v8 9.6 1 UP_S PCODE VDD}
        {xup_src_2 pfet_01v8 9.6 1 VDD PCODE UP_S}
        {xup_src_3 pfet_01v8 9.6 1 UP_S PCODE VDD}
        {xup_src_4 pfet_01v8 9.6 1 VDD PCODE UP_S}
        {gap 1.7}
        {tap VDD}
        {xdn_nand_pa pfet_01v8 2.52 0.15 VDD DN DN_SW_B}
        {xdn_nand_pb pfet_01v8 2.52 0.15 DN_SW_B EN VDD}
        {xdn_inv_p pfet_01v8 2.52 0.15 VDD DN_SW_B DN_SW}
        {xdn_late1_p pfet_01v8 0.84 0.15 VDD DN_SW_B DN_LATE}
        {xdn_late2_p pfet_01v8 2.52 0.15 VDD DN_LATE DN_DUMP_B}
    }]

    # ROW B, NMOS: UP drive, the DN sinks and switches, DN drive
    set row_b [cp_row upper_n n 1.0 $base_b {
        {tap VSS}
        {xup_nand_na nfet_01v8 2.52 0.15 UP_NAND UP UP_MID}
        {xup_nand_nb nfet_01v8 2.52 0.15 UP_MID EN VSS}
        {xup_pass_n nfet_01v8 1.26 0.15 UP_NAND VDD UP_SW_B}
        {xup_inv_n nfet_01v8 1.26 0.15 VSS UP_SW_B UP_SW}
        {tap VSS}
        {xdn_src_1 nfet_01v8 4 1 DN_S NCODE VSS}
        {xdn_src_2 nfet_01v8 4 1 VSS NCODE DN_S}
        {xdn_src_3 nfet_01v8 4 1 DN_S NCODE VSS}
        {xdn_src_4 nfet_01v8 4 1 VSS NCODE DN_S}
        {xdn_sw_1 nfet_01v8 0.42 0.15 VCTRL DN_SW DN_S}
        {xdn_dump_1 nfet_01v8 0.42 0.15 DN_S DN_DUMP_B DUMP}
        {xdn_sw_2 nfet_01v8 0.42 0.15 VCTRL DN_SW DN_S}
        {xdn_dump_2 nfet_01v8 0.42 0.15 DN_S DN_DUMP_B DUMP}
        {xdn_sw_3 nfet_01v8 0.42 0.15 VCTRL DN_SW DN_S}
        {xdn_dump_3 nfet_01v8 0.42 0.15 DN_S DN_DUMP_B DUMP}
        {xdn_sw_4 nfet_01v8 0.42 0.15 VCTRL DN_SW DN_S}
        {xdn_dump_4 nfet_01v8 0.42 0.15 DN_S DN_DUMP_B DUMP}
        {xdn_nand_na nfet_01v8 2.52 0.15 DN_SW_B DN DN_MID}
        {xdn_nand_nb nfet_01v8 2.52 0.15 DN_MID EN VSS}
        {xdn_inv_n nfet_01v8 1.26 0.15 VSS DN_SW_B DN_SW}
        {xdn_late1_n nfet_01v8 0.42 0.15 VSS DN_SW_B DN_LATE}
        {xdn_late2_n nfet_01v8 1.26 0.15 VSS DN_LATE DN_DUMP_B}
    }]

    # ROW C, PMOS: references, follower loads, the replica source in its own well at VB, the
    # follower and amplifier pairs in wells at their tails
    set row_c [cp_row lower_p p 1.0 $base_c {
        {tap VDD}
        {xib pfet_01v8_lvt 4 1 VDD IBIAS IBIAS}
        {xref_p pfet_01v8_lvt 4 1 NREF IBIAS VDD}
        {xf_tail pfet_01v8_lvt 8 1 VDD IBIAS F_TAIL}
        {xamp_tail pfet_01v8_lvt 0.8 1 TAIL IBIAS VDD}
        {xpcode pfet_01v8 12 1 VDD PCODE PCODE}
        {xncode_p pfet_01v8 12 1 NCODE PCODE VDD}
        {xg_dio pfet_01v8_lvt 16 1 VDD G_M G_M}
        {xg_mir pfet_01v8_lvt 16 1 DUMP G_M VDD}
        {xamn_dummy pfet_01v8_lvt 1 1 VDD AMN_X AMN_X}
        {xamn_dio pfet_01v8_lvt 1 1 AMN_D AMN_D VDD}
        {xamn_mir pfet_01v8_lvt 1 1 VDD AMN_D AMP_D}
        {xrep_psw pfet_01v8 1.5 0.15 REP VSS REP_S}
        {gap 1.7}
        {tap VB}
        {xrep_src pfet_01v8 9.6 1 REP_S PCODE VDD}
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
        {xleg2 nfet_01v8 2.2 1 LEG2 NREF VSS}
        {xleg1 nfet_01v8 1.1 1 VSS NREF LEG1}
        {xsw1 nfet_01v8 1 0.15 LEG1 ICP1 PCODE}
        {xsw0 nfet_01v8 1 0.15 PCODE ICP0 LEG0}
        {xleg0 nfet_01v8 0.55 1 LEG0 NREF VSS}
        {xncode nfet_01v8 4 1 VSS NCODE NCODE}
        {tap VSS}
        {xf_dio nfet_01v8 8 1 F_M F_M VSS}
        {xf_mir nfet_01v8 8 1 VSS F_M DUMP}
        {xg_fb nfet_01v8 4 0.5 DUMP DUMP G_TAIL}
        {xg_in nfet_01v8 4 0.5 G_TAIL VCTRL G_M}
        {xg_tail nfet_01v8 8 1 G_TAIL NREF VSS}
        {xrep_nsw nfet_01v8 0.42 0.15 REP VDD REP_N}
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
    cp_device xamp_load sky130_fd_pr__res_high_po_0p35 52.9 27.91 l 48
    cp_via1 52.9 2.9          ;# VDD end
    cp_via2 52.9 2.9
    cp_via3 52.9 2.9

    # STRAPS
    # Long straps run on metal 4 to the top edge, to the capacitors and to the load; short
    # ones join a net's two tracks inside a channel.
    set cp_straps {
        {IBIAS 3.2 lower_p top}
        {EN 5.2 upper_n top}
        {ICP2 7.065 lower_n top}
        {NCODE 11.0 lower_n upper_n}
        {ICP1 13.505 lower_n top}
        {ICP0 15.085 lower_n top}
        {DUMP 18.0 16.0 upper_p}
        {VCTRL 20.0 lower_n top}
        {PCODE 24.0 lower_n upper_p}
        {VB 30.0 lower_n upper_p}
        {VSS 32.6 1.2 top}
        {REP 40.0 6.2 lower_p}
        {VSS 45.96 1.2 lower_p}
        {VDD 52.9 2.9 top}
        {UP 0.35 upper_n upper_p}
        {DN 54.15 upper_n upper_p}
        {UP_NAND 1.315 upper_n upper_p}
        {UP_SW_B 8.525 upper_n upper_p}
        {UP_SW 10.105 upper_n upper_p}
        {DN_SW 21.405 upper_n upper_p}
        {DN_DUMP_B 22.985 upper_n upper_p}
        {DN_SW_B 34.045 upper_n upper_p}
        {DN_LATE 37.205 upper_n upper_p}
        {NREF 1.96 lower_n lower_p}
        {G_M 16.54 lower_n lower_p}
        {AMN_X 21.4 lower_n lower_p}
        {AMN_D 23.185 lower_n lower_p}
        {AMP_D 26.905 lower_n lower_p}
        {F_M 34.9 lower_n lower_p}
        {AMP_X 36.44 lower_n lower_p}
    }

    # TRACKS
    cp_tracks upper_p p $base_a {
        {UP EN DN_LATE}
        VDD
        {UP_NAND VSS DN_SW_B}
        {UP_SW_B DN_SW}
        {UP_SW VB DN}
        {VCTRL PCODE}
        UP_S
        {DUMP DN_DUMP_B}
    }
    cp_tracks upper_n n $base_b {
        {UP EN DN_LATE}
        VSS
        {UP_NAND VDD}
        {UP_MID UP_SW_B VCTRL DN_SW_B}
        {UP_SW DUMP DN_MID}
        {DN_S DN}
        {NCODE DN_SW}
        DN_DUMP_B
    }
    cp_tracks lower_p p $base_c {
        VDD
        {IBIAS NCODE G_M VCTRL}
        {NREF F_TAIL}
        TAIL
        {PCODE F_M}
        DUMP
        {AMN_X AMN_D REP}
        AMP_D
        {REP_S AMP_X}
        VSS
        VB
    }
    cp_tracks lower_n n $base_d {
        VSS
        NREF
        {PCODE G_TAIL REP LIM}
        {LEG2 NCODE AMP_X NTAIL}
        {ICP2 LEG1 ICP1 LEG0 DUMP AMP_D}
        {ICP0 G_M VB}
        VCTRL
        F_M
        AMN_X
        AMN_D
        REP_N
        VDD
    }
    foreach channel {upper_p upper_n lower_p lower_n} {
        cp_channel $channel
    }
    foreach strap $cp_straps {
        cp_strap {*}$strap
    }

    # LOAD'S VB END
    set vb_track $cp_track(lower_p,VB)
    cp_via1 52.9 52.9         ;# VB end, down to its track
    cp_rect m2 52.83 $vb_track 52.97 52.9
    cp_via2 52.9 $vb_track
    cp_rect m3 30.0 [expr {$vb_track - 0.15}] 53.09 [expr {$vb_track + 0.15}]

    # PORTS
    # UP enters on the left edge and DN on the right, each on metal 2 at its upper track.
    # The others, VDD and VSS included, are metal 2 pins on the top edge.
    set y $cp_track(upper_p,UP)
    cp_via2 0.35 $y
    cp_rect m2 0 [expr {$y - 0.14}] 0.49 [expr {$y + 0.14}]
    cp_label UP 0 [expr {$y - 0.14}] 0.28 [expr {$y + 0.14}]
    set y $cp_track(upper_p,DN)
    cp_via2 54.15 $y
    cp_rect m2 54.01 [expr {$y - 0.14}] 54.5 [expr {$y + 0.14}]
    cp_label DN 54.22 [expr {$y - 0.14}] 54.5 [expr {$y + 0.14}]
    foreach {net x} {IBIAS 3.2 EN 5.2 ICP2 7.065 ICP1 13.505 ICP0 15.085 VCTRL 20.0 VSS 32.6 VDD 52.9} {
        cp_top_port $net $x $cp_top
    }
    select top cell
    puts "ROWS $row_a $row_b $row_c $row_d"
}
