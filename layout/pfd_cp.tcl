set script_dir [file dirname [file normalize [info script]]]
set out_dir [file join [file dirname $script_dir] build gds]
file mkdir $out_dir
scalegrid 1 2
snap internal

# ROW GEOMETRY, um from the foot of a row
set vss_rail {0 0.48}
set vdd_rail {8.06 8.54}
set ntop 3.42                       ;# top of every NMOS diffusion
set pbottom 4.4                     ;# foot of every PMOS diffusion
set gate_y 3.91                     ;# gate contacts between the two halves
set well_foot 3.95
set well_top 8.65
set band_foot 0.5                   ;# first track over a tile row
set pitch 0.65                      ;# met3 track pitch

# PAINTING
proc q {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.17}] [expr {$x + 0.165}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Rail to met4: a full via stack on a met1 rail.
proc stack {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    label $name n $layer
    port make
}

# DEVICES
# The generator centres a device on its gate; a PMOS carries 0.18 um of its own well sideways
# and 0.31 um lengthways.
set device_count 0
proc device {kind w l xc y_edge} {
    global device_count
    incr device_count
    if {$kind eq "n"} {
        set half_x [expr {$l / 2.0 + 0.29}]
        set half_y [expr {$w / 2.0 + 0.13}]
        set yc [expr {$y_edge - $w / 2.0}]
        set model sky130_fd_pr__nfet_01v8
    } else {
        set half_x [expr {$l / 2.0 + 0.47}]
        set half_y [expr {$w / 2.0 + 0.31}]
        set yc [expr {$y_edge + $w / 2.0}]
        set model sky130_fd_pr__pfet_01v8
    }
    set x [q [expr {$xc - $half_x}]]
    set y [q [expr {$yc - $half_y}]]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model d$device_count w $w l $l nf 1 guard 0 topc 0 botc 0
}

# Rails, taps and well of a row from x0 to x1
proc base {x0 x1} {
    global vss_rail vdd_rail well_foot well_top
    rect metal1 $x0 [lindex $vss_rail 0] $x1 [lindex $vss_rail 1]
    rect metal1 $x0 [lindex $vdd_rail 0] $x1 [lindex $vdd_rail 1]
    rect psubdiff $x0 0.095 $x1 0.385
    rect nsubdiff $x0 8.16 $x1 8.45
    rect locali $x0 0.155 $x1 0.325
    rect locali $x0 8.22 $x1 8.39
    for {set tap [expr {$x0 + 0.25}]} {$tap + 0.25 < $x1} {set tap [expr {$tap + 0.5}]} {
        rect psc $tap 0.155 [expr {$tap + 0.17}] 0.325
        rect viali $tap 0.155 [expr {$tap + 0.17}] 0.325
        rect nsc $tap 8.22 [expr {$tap + 0.17}] 8.39
        rect viali $tap 8.22 [expr {$tap + 0.17}] 8.39
    }
    rect nwell [expr {$x0 - 0.2}] $well_foot [expr {$x1 + 0.2}] $well_top
}

# TILES
# A tile is a list of columns {l pmos nmos ?flip?}, each device {w gate drain source} or empty.
# Drains sit left of the gate, sources right, the gate contact right of the source in the gap
# between the halves; a flipped column is the mirror image. Nets starting with _ join a source to the next column's drain by a met1 bar;
# VDD and VSS sources strap to the rails; every other terminal gets a via1 pin for the rows.
set pins [dict create]
set widths [dict create]
set tops [dict create]                ;# first free track height of each cell

proc tile {name columns} {
    global pins widths tops ntop pbottom gate_y vss_rail vdd_rail
    load $name
    set tile_pins {}
    set count [llength $columns]
    # A flipped column at either end keeps 0.3 um more from its neighbours' gates and diffusion.
    set x [expr {[lindex $columns 0 3] eq "flip" ? 0.3 : 0.0}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $columns $index] l pmos nmos flip
        set hl [expr {$l / 2.0}]
        if {$flip eq "flip"} {
            set gate [expr {$x + 0.215}]
            set source [expr {$gate + 0.43}]
            set xc [expr {$source + $hl + 0.145}]
            set drain [expr {$xc + $hl + 0.145}]
        } else {
            set drain [expr {$x + 0.215}]
            set xc [expr {$drain + $hl + 0.145}]
            set source [expr {$xc + $hl + 0.145}]
            set gate [expr {$source + 0.43}]
        }

        # devices and their terminals
        foreach kind {p n} dev [list $pmos $nmos] {
            if {$dev eq {}} continue
            lassign $dev w g d s
            if {$kind eq "n"} {
                device n $w $l $xc $ntop
                set bottom [expr {$ntop - $w}]
                set top $ntop
                set pin_y [expr {$ntop - 0.21}]
            } else {
                device p $w $l $xc $pbottom
                set bottom $pbottom
                set top [expr {$pbottom + $w}]
                set pin_y [expr {$pbottom + 0.21}]
            }
            foreach {net px} [list $d $drain $s $source] {
                if {$net eq "VDD"} {
                    rect metal1 [expr {$px - 0.115}] [expr {$top - 0.05}] [expr {$px + 0.115}] [expr {[lindex $vdd_rail 0] + 0.1}]
                } elseif {$net eq "VSS"} {
                    rect metal1 [expr {$px - 0.115}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$px + 0.115}] [expr {$bottom + 0.05}]
                } elseif {[string index $net 0] ne "_"} {
                    via1 $px $pin_y
                    lappend tile_pins [list $net $px $pin_y]
                }
            }
            # series bar to the next column's drain
            if {[string index $s 0] eq "_"} {
                set bar_y [expr {$kind eq "n" ? $ntop - 0.19 : $pbottom + 0.19}]
                rect metal1 [expr {$source - 0.1}] [expr {$bar_y - 0.115}] [expr {$source + 1.0}] [expr {$bar_y + 0.115}]
            }
        }

        # gate poly from the devices to the contact
        set foot [expr {$nmos ne {} ? $ntop : $gate_y - 0.075}]
        set head [expr {$pmos ne {} ? $pbottom : $gate_y + 0.075}]
        rect poly [expr {$xc - $hl}] $foot [expr {$xc + $hl}] $head
        rect poly [expr {$xc - $hl}] [expr {$gate_y - 0.075}] $gate [expr {$gate_y + 0.075}]
        rect poly [expr {$gate - 0.165}] [expr {$gate_y - 0.165}] [expr {$gate + 0.165}] [expr {$gate_y + 0.165}]
        rect polycont [expr {$gate - 0.085}] [expr {$gate_y - 0.085}] [expr {$gate + 0.085}] [expr {$gate_y + 0.085}]
        rect locali [expr {$gate - 0.165}] [expr {$gate_y - 0.085}] [expr {$gate + 0.165}] [expr {$gate_y + 0.085}]
        rect viali [expr {$gate - 0.085}] [expr {$gate_y - 0.085}] [expr {$gate + 0.085}] [expr {$gate_y + 0.085}]
        set g [lindex [expr {$pmos ne {} ? $pmos : $nmos}] 1]
        if {[string index $g 0] eq "_"} {
            rect metal1 [expr {$gate - 0.13}] [expr {$gate_y - 0.16}] [expr {$gate + 0.13}] [expr {$gate_y + 0.16}]
        } else {
            via1 $gate $gate_y
            lappend tile_pins [list $g $gate $gate_y]
        }

        # link from a flipped column's drain to the next column's gate, across the gap
        set d [lindex $pmos 2]
        if {$flip eq "flip" && [string index $d 0] eq "_"} {
            rect metal1 [expr {$drain - 0.115}] [expr {$ntop - 0.05}] [expr {$drain + 0.115}] [expr {$pbottom + 0.05}]
            rect metal1 [expr {$drain - 0.115}] [expr {$gate_y - 0.115}] [expr {$drain + 0.56}] [expr {$gate_y + 0.115}]
        }
        set x [expr {$x + 2 * $hl + 1.15}]
    }

    if {[lindex $columns end 3] eq "flip"} { set x [expr {$x + 0.3}] }
    base 0 $x

    dict set pins $name $tile_pins
    dict set widths $name $x
    dict set tops $name $::band_foot
}

# ROWS
# A row places tiles side by side and gives each net with more than one pin, or named in
# keep, a met3 track; tracks are packed left to right above the tracks of the cells placed.
# Each pin's met2 stub runs straight to its track. Items are {cell mirror netmap}, or
# {gap width} for a filler; netmap maps the cell's pin nets to the row's nets, and the
# others stay inside the row. Extend gives x positions, such as spines, a track must reach.
proc row {items keep {extend {}} {foot 0.5}} {
    global pins widths pitch tops
    set track_foot $foot
    foreach item $items {
        set cell [lindex $item 0]
        if {$cell ne "gap"} { set track_foot [expr {max($track_foot, [dict get $tops $cell])}] }
    }
    set x 0.0
    set points [dict create]
    set number 0
    foreach item $items {
        incr number
        lassign $item cell mirror netmap
        if {$cell eq "gap"} {
            base $x [expr {$x + $mirror}]
            set x [expr {$x + $mirror}]
            continue
        }
        set width [dict get $widths $cell]
        if {$mirror} {
            box values [q [expr {$x + $width}]]um 0um [q [expr {$x + $width}]]um 0um
            getcell $cell h child 0 0 parent [q [expr {$x + $width}]]um 0um
        } else {
            box values [q $x]um 0um [q $x]um 0um
            getcell $cell child 0 0 parent [q $x]um 0um
        }
        foreach pin [dict get $pins $cell] {
            lassign $pin net px py
            if {[dict exists $netmap $net]} {
                set net [dict get $netmap $net]
            } else {
                set net "*$number.$net"
            }
            set px [expr {$mirror ? $x + $width - $px : $x + $px}]
            dict lappend points $net [list $px $py]
        }
        set x [expr {$x + $width}]
    }

    # track intervals, including the spines a net reaches
    set spans {}
    dict for {net list} $points {
        if {[llength $list] < 2 && [lsearch -exact $keep $net] < 0} continue
        set xs {}
        foreach point $list { lappend xs [lindex $point 0] }
        if {[dict exists $extend $net]} { lappend xs {*}[dict get $extend $net] }
        set xs [lsort -real $xs]
        set right [expr {max([lindex $xs end], [lindex $xs 0] + 0.45)}]
        lappend spans [list $net [lindex $xs 0] $right]
    }
    set ends {}
    set tracks [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $left - 1.0} { incr index }
        if {$index == [llength $ends]} { lappend ends $right } else { lset ends $index $right }
        set y [expr {$track_foot + $index * $pitch}]
        dict set tracks $net $y
        rect metal3 [expr {$left - 0.2}] [expr {$y - 0.17}] [expr {$right + 0.2}] [expr {$y + 0.17}]
        foreach point [dict get $points $net] {
            lassign $point px py
            rect metal2 [expr {$px - 0.14}] [expr {min($py, $y)}] [expr {$px + 0.14}] [expr {max($py, $y)}]
            via2 $px $y
        }
    }
    set exported [dict create]
    dict for {net list} $points {
        if {[string index $net 0] ne "*"} { dict set exported $net [lindex $list 0] }
    }
    return [list $x $exported $tracks [expr {$track_foot + [llength $ends] * $pitch}]]
}

# A row as its own cell, with the pins of its ports (one point a net) for the level above.
# Returns the cell's width, its height and the track of each net.
proc composite {name ports items {keep {}} {extend {}} {foot 0.5}} {
    global pins widths tops well_top
    load $name
    lassign [row $items $keep $extend $foot] width exported tracks top
    set cell_pins {}
    foreach net $ports { lappend cell_pins [list $net {*}[dict get $exported $net]] }
    dict set pins $name $cell_pins
    dict set widths $name $width
    dict set tops $name $top
    puts "ROW $name: width $width, tracks up to $top"
    return [list $width [expr {max($well_top, $top)}] $tracks]
}

# GATE TILES
# A chain of minimum inverters in flipped columns, each drain linked in met1 to the next gate.
proc chain_tile {name stages} {
    set columns {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set in [expr {$stage == 1 ? "IN" : "_n$stage"}]
        set out [expr {$stage == $stages ? "OUT" : "_n[expr {$stage + 1}]"}]
        lappend columns [list 0.15 [list 0.84 $in $out VDD] [list 0.42 $in $out VSS] flip]
    }
    tile $name $columns
}
chain_tile chain_4 4
chain_tile chain_5 5
chain_tile chain_6 6
chain_tile chain_9 9
proc inv_tile {name wn wp} {
    tile $name [list [list 0.15 [list $wp IN OUT VDD] [list $wn IN OUT VSS]]]
}
inv_tile inv_1 0.42 0.84
inv_tile inv_2 0.84 1.68
inv_tile inv_3 1.26 2.52
inv_tile inv_4 1.68 3.36
inv_tile inv_rise 0.42 1.68
inv_tile inv_fall 1.26 0.84
# The direction flip-flop's first clock inverter, long for its delay.
tile inv_2_slow {{0.4 {1.68 IN OUT VDD} {0.84 IN OUT VSS}}}
proc nand2_tile {name wn wp} {
    tile $name [list [list 0.15 [list $wp A OUT VDD] [list $wn A OUT _mid]] \
        [list 0.15 [list $wp B OUT VDD] [list $wn B _mid VSS]]]
}
nand2_tile nand2_1 0.84 0.84
nand2_tile nand2_3 2.52 2.52
tile nand3 {
    {0.15 {0.84 A OUT VDD} {1.26 A OUT _mid1}}
    {0.15 {0.84 B OUT VDD} {1.26 B _mid1 _mid2}}
    {0.15 {0.84 C OUT VDD} {1.26 C _mid2 VSS}}
}
proc nor2_tile {name wn wp} {
    tile $name [list [list 0.15 [list $wp B OUT _mid] [list $wn B OUT VSS]] \
        [list 0.15 [list $wp A _mid VDD] [list $wn A OUT VSS]]]
}
nor2_tile nor2_1 0.42 1.68
nor2_tile nor2_2 0.84 3.36
nor2_tile nor2_3 2.52 2.52
proc tgate_tile {name w} {
    tile $name [list [list 0.15 {} [list $w EN A Z]] [list 0.15 [list $w EN_B A Z] {}]]
}
tgate_tile tgate_1 0.42
tgate_tile tgate_2 0.84

# Raw devices of the detector cell: M3 over M4, M5, M1, M2, M6, the keepers and M7.
tile pfd_core {
    {0.15 {0.84 A LAG VDD} {0.84 A LAG _lag_n}}
    {0.15 {} {0.84 B_D _lag_n VSS}}
    {0.15 {2 A_B X VDD} {}}
    {0.15 {} {2 B_D X VSS}}
    {0.15 {} {2 LAG_B X VSS}}
    {1 {0.42 LAG_B LAG VDD} {0.42 LAG_B LAG VSS}}
    {0.15 {0.84 OUT_B LAG VDD} {}}
}

# FLIP-FLOP, rising edge with asynchronous clear, in four sizings
# The four transmission gates flank the clock inverters, to keep the clock nets short.
proc dffr {name ck_inv slave_tgate nor {ck_first ""}} {
    if {$ck_first eq ""} { set ck_first $ck_inv }
    composite $name {D CK R Q} [list \
        [list inv_1 0 {IN R OUT R_B}] \
        [list nand2_1 0 {A M B R_B OUT M_B}] \
        [list inv_1 0 {IN M_B OUT M_FB}] \
        [list tgate_1 0 {A M_FB Z M EN CK_I EN_B CK_B}] \
        [list tgate_1 0 {A D Z M EN CK_B EN_B CK_I}] \
        [list $ck_first 0 {IN CK OUT CK_B}] \
        [list $ck_inv 0 {IN CK_B OUT CK_I}] \
        [list $slave_tgate 0 {A M_B Z S EN CK_I EN_B CK_B}] \
        [list tgate_1 0 {A S_FB Z S EN CK_B EN_B CK_I}] \
        [list $nor 0 {A S B R OUT Q}] \
        [list inv_1 0 {IN Q OUT S_FB}]]
}
dffr pfd_dffr inv_1 tgate_1 nor2_1
dffr pfd_dffr_dir inv_2 tgate_1 nor2_1 inv_2_slow
dffr pfd_dffr_watch inv_1 tgate_1 nor2_2
dffr pfd_dffr_hold inv_3 tgate_2 nor2_2

# DETECTOR CELL AND ITS PUMP GATES, one side of the pump
# The cell's tracks start level with its pins, so its delay chain and ratioed node carry the
# shortest stubs.
composite pfd_cell {A B OUT} [list \
    {inv_2 0 {IN A OUT A_B}} \
    {chain_6 0 {IN B OUT B_D}} \
    {pfd_core 0 {A A A_B A_B B_D B_D X X LAG LAG LAG_B LAG_B OUT_B OUT_B}} \
    {inv_1 0 {IN LAG OUT LAG_B}} \
    {inv_2 0 {IN X OUT OUT_B}} \
    {inv_4 0 {IN OUT_B OUT OUT}}] {} {} 2.6
lassign [composite pfd_side {A B OUT OUT_B FORCE_B P} [list \
    {pfd_cell 0 {A A B B OUT OUT}} \
    {inv_3 0 {IN OUT OUT OUT_B}} \
    {nand2_3 0 {A OUT_B B FORCE_B OUT P}}]] side_width side_top

# FLOORPLAN
# The pump sits in the middle of the bottom row, the UP side left of it and the DN side, its
# mirror image, right of it. Two logic rows above hold the watch, direction, hold and enable
# logic. Spines on met4 join a net's tracks in different rows; those reaching a side row stand
# over that side, so none crosses the pump. Power spines run at both ends.
set gap 2.0
set pump_pins [dict create]
set has_pump [file exists [file join $script_dir cp.tcl]]
if {$has_pump} {
    source [file join $script_dir cp.tcl]
    draw_cp
    load cp
    select top cell
    lassign [box values] pump_llx pump_lly pump_urx pump_ury
    set pump_width [expr {($pump_urx - $pump_llx) * 0.005}]
    set pump_height [expr {($pump_ury - $pump_lly) * 0.005}]
    foreach name {UP DN EN ICP2 ICP1 ICP0 IBIAS VCTRL VDDCP VSS} {
        box values 0 0 0 0
        if {[catch {findlabel $name}]} { error "cp: no label $name" }
        lassign [box values] x1 y1 x2 y2
        select area
        set layer [lindex [setlabel layer] 0]
        dict set pump_pins $name [list [expr {($x1 + $x2 - 2 * $pump_llx) * 0.0025}] \
            [expr {($y1 + $y2 - 2 * $pump_lly) * 0.0025}] $layer \
            [expr {($x1 - $pump_llx) * 0.005}] [expr {($y1 - $pump_lly) * 0.005}] \
            [expr {($x2 - $pump_llx) * 0.005}] [expr {($y2 - $pump_lly) * 0.005}]]
    }
} else {
    set pump_width 40.0
    set pump_height 20.0
}
set pump_x [expr {$side_width + $gap}]
set dn_x [q [expr {$pump_x + $pump_width + $gap}]]
set total_width [expr {$dn_x + $side_width}]
# VSS runs inside VDD on the left and outside it on the right, so each tie reaches its own
# spine without crossing the other's rail stacks.
set vdd_spine -2.0
set vss_spine -1.0
set vdd_spine_right [expr {$total_width + 1.0}]
set vss_spine_right [expr {$total_width + 2.0}]
proc left_slot {index} { return [expr {0.6 + 0.8 * $index}] }
proc right_slot {index} { return [expr {$::total_width - 0.6 - 0.8 * $index}] }
proc inner_left_slot {index} { return [expr {$::side_width - 0.6 - 0.8 * $index}] }
proc inner_right_slot {index} { return [expr {$::dn_x + 0.6 + 0.8 * $index}] }

# spines: net, x, rows joined
# The hold latch's nets stand on the right, where those gates are; C1_D, MISS and RESET rise
# between the cells that use them, clear of the pump's pins. The pump's inputs are matched:
# UP_B and DN_B, FORCE_UP_B and FORCE_DN_B rise on mirrored spines beside the pump to gates at
# the middle of the first logic row, and UP and DN stay inside their side rows.
set spines [list \
    [list REF [left_slot 0] {side_up logic2}] \
    [list FB [left_slot 1] {side_up logic1 logic2}] \
    [list C1_D 56.0 {logic1 logic2}] \
    [list FB270 [left_slot 3] {logic1 logic2}] \
    [list LAGS [left_slot 4] {logic1 logic2}] \
    [list LEADS [left_slot 5] {logic1 logic2}] \
    [list CLR [left_slot 6] {logic1}] \
    [list MISS 80.0 {logic1 logic2}] \
    [list RESET 70.0 {logic1 logic2}] \
    [list HOLD_N [right_slot 3] {logic1 logic2}] \
    [list ARM [right_slot 4] {logic1 logic2}] \
    [list HOLD [right_slot 5] {logic1}] \
    [list FREEZE [right_slot 6] {logic2}] \
    [list UP_B [inner_left_slot 2] {side_up logic1}] \
    [list FORCE_UP_B [inner_left_slot 3] {side_up logic1}] \
    [list REF [right_slot 0] {side_dn logic2}] \
    [list FB [right_slot 1] {side_dn logic1}] \
    [list DN_B [inner_right_slot 2] {side_dn logic1}] \
    [list FORCE_DN_B [inner_right_slot 3] {side_dn logic1}] \
    [list VSS $vss_spine {logic2}] \
    [list VDD $vdd_spine_right {logic2}]]
set row_x [dict create side_up 0.0 side_dn $dn_x logic1 0.0 logic2 0.0]

proc reach {row} {
    global spines row_x
    set extend [dict create]
    set keep {}
    foreach spine $spines {
        lassign $spine net x rows
        if {[lsearch -exact $rows $row] < 0} continue
        dict lappend extend $net [expr {$x - [dict get $row_x $row]}]
        lappend keep $net
    }
    return [list $keep $extend]
}

# SIDE ROWS
lassign [reach side_up] keep extend
lappend keep UP_P
dict set extend UP_P [expr {$side_width + 0.5}]
lassign [composite side_up {} \
    {{pfd_side 0 {A REF B FB OUT UP OUT_B UP_B FORCE_B FORCE_UP_B P UP_P}}} \
    $keep $extend] width up_top up_tracks
lassign [reach side_dn] keep extend
lappend keep DN_P
dict set extend DN_P -0.5
lassign [composite side_dn {} \
    {{pfd_side 1 {A FB B REF OUT DN OUT_B DN_B FORCE_B FORCE_DN_B P DN_P}}} \
    $keep $extend] width dn_top dn_tracks

# LOGIC ROWS
# Pulse watch with its clear chain, the force gates and the hold latch's sticky latch; the
# seen gate sits at the middle of the block.
set logic1_left {
    {chain_4 0 {IN FB270 OUT F4}}
    {chain_5 0 {IN F4 OUT F9}}
    {nand2_3 0 {A F4 B F9 OUT SEEN_CLR_B}}
    {pfd_dffr 0 {D NONE_D CK FB270 R CLR Q NONE}}
    {nor2_1 0 {A SEEN B C1_D OUT NONE_D}}
    {nand3 0 {A NONE B LEADS C FB OUT FORCE_UP_B}}
}
set logic1_right {
    {nand3 0 {A UP_B B DN_B C SEEN_B OUT SEEN}}
    {nand2_1 0 {A SEEN B SEEN_CLR_B OUT SEEN_B}}
    {nand3 0 {A NONE B LAGS C FB OUT FORCE_DN_B}}
    {inv_1 0 {IN CLR OUT CLR_B}}
    {nand2_1 0 {A ARM B CLR_B OUT RESET}}
    {nor2_1 0 {A MISS B HOLD_I OUT HOLD_N}}
    {nor2_1 0 {A HOLD_N B RESET OUT HOLD_I}}
    {inv_1 0 {IN HOLD_I OUT HOLD_B}}
    {inv_2 0 {IN HOLD_B OUT HOLD}}
}
set left_width 0.0
foreach item $logic1_left { set left_width [expr {$left_width + [dict get $widths [lindex $item 0]]}] }
set middle_gap [q [expr {$total_width / 2.0 - $left_width - [dict get $widths nand3] / 2.0}]]
if {$middle_gap < 0} { error "logic1: the left half is [expr {-$middle_gap}] um too wide" }
lassign [reach logic1] keep extend
lassign [composite logic1 {} [concat $logic1_left [list [list gap $middle_gap]] $logic1_right] \
    $keep $extend] logic1_width logic1_top logic1_tracks

# The direction flip-flop, the reference watch and its count, the hold flip-flop and the
# enable. The direction flip-flop stands at the left end, near the spines, so FB's track here
# stays short and REF and FB carry about the same wire. The hold flip-flop follows the first
# count stage, and the enable gate stands over the pump's EN pin.
lassign [reach logic2] keep extend
lappend keep EN
if {$has_pump} { dict lappend extend EN [expr {$pump_x + [lindex [dict get $pump_pins EN] 0]}] }
lassign [composite logic2 {} {
    {pfd_dffr_dir 0 {D FB CK REF R VSS Q LAGS}}
    {inv_1 0 {IN LAGS OUT LEADS}}
    {inv_2 0 {IN REF OUT REF_B}}
    {chain_9 0 {IN REF_B OUT REF_LATE}}
    {nor2_2 0 {A REF_B B REF_LATE OUT REF_PULSE}}
    {inv_2 0 {IN REF_PULSE OUT REF_PULSE_B}}
    {inv_4 0 {IN REF_PULSE_B OUT REF_ROSE}}
    {pfd_dffr_watch 0 {D VDD CK FB270 R REF_ROSE Q C1}}
    {inv_rise 0 {IN C1 OUT C1_B}}
    {inv_fall 0 {IN C1_B OUT C1_D}}
    {pfd_dffr_hold 0 {D C1_D CK FB270 R RESET Q MISS}}
    {nor2_3 0 {A MISS B OFF OUT EN}}
    {pfd_dffr 0 {D C1_D CK FB270 R REF_ROSE Q C2}}
    {inv_1 0 {IN ARM OUT ARM_B}}
    {nand2_1 0 {A C2 B ARM_B OUT STOP_B}}
    {inv_1 0 {IN FREEZE OUT FREEZE_B}}
    {nand3 0 {A FREEZE_B B STOP_B C HOLD_N OUT OFF}}
} $keep $extend] logic2_width logic2_top logic2_tracks
if {$logic2_width > $total_width} { error "logic2: [expr {$logic2_width - $total_width}] um too wide" }

# TOP CELL
load pfd_cp
set bottom_top [expr {max($up_top, $pump_height)}]
set logic1_y [q [expr {$bottom_top + 3.0}]]
set logic2_y [q [expr {$logic1_y + $logic1_top + $gap}]]
# The side rows stand at the top of the pump's sides, just under the first logic row, so REF,
# FB, DN and the pump gates' nets reach the logic on short spines; UP_P and DN_P run down the
# gaps to the pump's inputs.
set side_y [q [expr {$bottom_top - max($up_top, $dn_top)}]]
set row_y [dict create side_up $side_y side_dn $side_y logic1 $logic1_y logic2 $logic2_y]
set row_tracks [dict create side_up $up_tracks side_dn $dn_tracks logic1 $logic1_tracks logic2 $logic2_tracks]
foreach {cell x y} [list side_up 0.0 $side_y side_dn $dn_x $side_y logic1 0.0 $logic1_y logic2 0.0 $logic2_y] {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0 parent [q $x]um [q $y]um
}

# spines and their vias to the tracks
foreach spine $spines {
    lassign $spine net x rows
    set ys {}
    foreach row $rows {
        set y [expr {[dict get $row_y $row] + [dict get $row_tracks $row $net]}]
        if {[llength $rows] > 1 || $net eq "VDD" || $net eq "VSS"} { via3 $x $y }
        lappend ys $y
    }
    set ys [lsort -real $ys]
    if {[llength $ys] > 1} {
        rect metal4 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys end]
    }
}

# power: rails to the spines at both ends
set top_y [expr {$logic2_y + $logic2_top}]
foreach spine [list $vdd_spine $vdd_spine_right $vss_spine $vss_spine_right] {
    rect metal4 [expr {$spine - 0.3}] $side_y [expr {$spine + 0.3}] $top_y
}
foreach {row left right} [list side_up 1 0 side_dn 0 1 logic1 1 1 logic2 1 1] {
    set y0 [dict get $row_y $row]
    set x0 [dict get $row_x $row]
    set x1 [expr {$row eq "side_up" || $row eq "side_dn" ? $x0 + $side_width : $total_width}]
    if {$row ne "side_up" && $row ne "side_dn"} { set x1 [expr {max([set ${row}_width], $total_width)}] }
    foreach {net rail spine spine_right} [list VDD $vdd_rail $vdd_spine $vdd_spine_right VSS $vss_rail $vss_spine $vss_spine_right] {
        set ya [expr {$y0 + [lindex $rail 0]}]
        set yb [expr {$y0 + [lindex $rail 1]}]
        set xa [expr {$left ? $spine - 0.3 : $x0}]
        set xb [expr {$right ? $spine_right + 0.3 : $x1}]
        rect metal1 $xa $ya $xb $yb
        if {$left} { stack $spine [expr {($ya + $yb) / 2.0}] }
        if {$right} { stack $spine_right [expr {($ya + $yb) / 2.0}] }
    }
}

# PUMP
# The pump's own layers are left alone: its top-edge pins rise on met2 to clear its outline
# before the via stacks, its side pins are met by met2 in the gaps, and its supply and ground
# rise on met4 straps of their own over the top edge.
proc pump_pin {name} {
    global pump_pins pump_x
    lassign [dict get $pump_pins $name] x y layer x1 y1 x2 y2
    return [list [expr {$pump_x + $x}] $y $layer [expr {$pump_x + $x1}] $y1 [expr {$pump_x + $x2}] $y2]
}
proc rise {name} {
    global pump_height
    lassign [pump_pin $name] x y layer x1 y1 x2 y2
    set y_top [expr {$pump_height + 0.8}]
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y_top
    rect metal3 [expr {$x - 0.3}] [expr {$y_top - 0.2}] [expr {$x + 0.3}] [expr {$y_top + 0.2}]
    via2 $x $y_top
    via3 $x $y_top
    return [list $x $y_top]
}
if {$has_pump} {
    box values [q $pump_x]um 0um [q $pump_x]um 0um
    getcell cp child [expr {$pump_llx * 0.005}]um [expr {$pump_lly * 0.005}]um parent [q $pump_x]um 0um

    # inputs from the pump gates, through the gaps beside the pump
    foreach {name row net x_turn} [list UP side_up UP_P [expr {$pump_x - 1.0}] DN side_dn DN_P [expr {$dn_x - 1.0}]] {
        lassign [pump_pin $name] x y layer x1 y1 x2 y2
        set y_track [expr {[dict get $row_y $row] + [dict get $row_tracks $row $net]}]
        set x_end [expr {$row eq "side_up" ? $side_width + 0.5 : $dn_x - 0.5}]
        rect metal3 [expr {min($x_end, $x_turn) - 0.2}] [expr {$y_track - 0.17}] [expr {max($x_end, $x_turn) + 0.2}] [expr {$y_track + 0.17}]
        via2 $x_turn $y_track
        rect metal2 [expr {$x_turn - 0.15}] [expr {min($y, $y_track)}] [expr {$x_turn + 0.15}] [expr {max($y, $y_track)}]
        rect metal2 [expr {min($x_turn, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($x_turn, $x) + 0.15}] [expr {$y + 0.15}]
    }

    # enable, down from the logic row
    lassign [rise EN] x y
    set y_track [expr {$logic2_y + [dict get $logic2_tracks EN]}]
    via3 $x $y_track
    rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y_track

    # code, bias and control pins, up to the top edge
    foreach name {ICP2 ICP1 ICP0 IBIAS VCTRL} {
        lassign [rise $name] x y
        rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$top_y + 1.0}]
        port_label $name metal4 $x [expr {$top_y + 0.6}]
    }

    # power: a stack from each label to met4, then a strap of its own over the top edge
    # VDDCP is the pump's alone. The pump's VSS runs on met3 over the top edge to the top of the
    # left VSS spine, where the VSS pin stands, so the pump's and the logic's grounds meet only at
    # that pin.
    set star_y [expr {$top_y + 1.4}]
    foreach name {VDDCP VSS} {
        lassign [pump_pin $name] x y layer x1 y1 x2 y2
        set levels {metal1 metal2 metal3 metal4}
        set from [lsearch -exact $levels $layer]
        if {$from < 0} { error "cp: $name labelled on $layer" }
        if {$from <= 2} { rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}] }
        if {$from <= 0} { via1 $x $y }
        if {$from <= 1} { via2 $x $y }
        if {$from <= 2} { via3 $x $y }
        if {$name eq "VDDCP"} {
            rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$top_y + 1.0}]
            port_label VDDCP metal4 $x [expr {$top_y + 0.6}]
        } else {
            rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$star_y + 0.25}]
            rect metal3 [expr {$vss_spine - 0.3}] [expr {$star_y - 0.25}] [expr {$x + 0.3}] [expr {$star_y + 0.25}]
            rect metal4 [expr {$vss_spine - 0.3}] $top_y [expr {$vss_spine + 0.3}] [expr {$star_y + 0.25}]
            via3 $x $star_y
            via3 $vss_spine $star_y
        }
    }

    # Probe labels on the slices' source nodes, named as the schematic's nets once flattened
    foreach node [lsort [array names cp_nodes]] {
        lassign $cp_nodes($node) x y
        set x [expr {$pump_x + $x - $pump_llx * 0.005}]
        set y [expr {$y - $pump_lly * 0.005}]
        box values [q [expr {$x - 0.05}]]um [q [expr {$y - 0.05}]]um [q [expr {$x + 0.05}]]um [q [expr {$y + 0.05}]]um
        label xcp_[string tolower $node] c metal1
    }
}

# PORTS
foreach {net row x} [list REF logic2 [left_slot 0] FB logic1 [left_slot 1] FB270 logic1 [left_slot 3] \
        CLR logic1 [left_slot 6] ARM logic1 [right_slot 4] FREEZE logic2 [right_slot 6] HOLD logic1 [right_slot 5]] {
    port_label $net metal3 $x [expr {[dict get $row_y $row] + [dict get $row_tracks $row $net]}]
}
port_label VDD metal4 $vdd_spine [expr {$top_y - 0.5}]
port_label VSS metal4 $vss_spine [expr {$has_pump ? $star_y : $top_y - 0.5}]

gds write [file join $out_dir pfd_cp.gds]
quit -noprompt
