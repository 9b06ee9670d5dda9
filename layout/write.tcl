# DEVICE SIZES
set write_length 0.15
array set write_width {
    valuep 0.42  valuen 0.42
    upper 1      upperen 1      loweren 0.5   lower 0.5
    selp 0.84    seln 0.42
    aoip1 0.84   aoip2 0.84     aoip3 0.84    aoip4 0.84
    aoin1 0.42   aoin2 0.42     aoin3 0.42    aoin4 0.42
    onep 0.42    onen 0.42      zerop 0.42    zeron 0.42
}

# FLOORPLAN
set write_height 10.1
set write_column_width 14.0
set write_core {1.5 12.5}
set write_bl_x 4.0
set write_blr_x 10.0
set write_centre 7.0
set write_latch_offset 1.0          ;# q and qb strips either side of the centre
set write_turn 0.7                  ;# an output inverter's drain wire turns this far out
set write_strip 0.15                ;# half width of an interface strip

set write_vss_low {0.40 0.88}
set write_vdd {6.45 6.93}
set write_vss_high {9.22 9.70}
set write_tap_y {0.69 6.69 9.40}    ;# off the vss rails' centres, so the p+ implant stays 0.4 inside
# Over the output inverters the well is symmetric about the centre, so the fringe of q and qb
# sees the same well and substrate on both sides.
set write_well {{5.45 4.62 12.05 7.1} {5.45 7.1 8.55 8.12}}

set write_n_top 2.15                ;# diffusion tops of the lower nmos row, gate pads above
set write_p_bottom 5.12             ;# diffusion bottoms of the lower pmos row, gate pads below
set write_inverter_p 7.41           ;# diffusion centres of the output inverters
set write_inverter_n 8.71
set write_upper_y 6.21              ;# strap over the pmos row that joins the node upper

# Metal1 tracks between the two lower rows. drop is the level of the pads that go up to metal3.
array set write_track {
    value 2.81  data 3.21  wsel 3.61  wsel_n 4.01  drop 4.41
}

# Port lines on metal3, across the core. wde, which is static while the latch decides, is the
# one nearest the ends of the q and qb strips, so neither output line couples to one strip more.
array set write_line {
    din 4.75  wsel 5.45  one 6.15  zero 6.85  wde 7.55
}

# GENERATOR OFFSETS
# A one-finger device with guard 0 has its diffusion 0.29 past the gate on each side, and the
# pfet's well 0.18 past that and past the poly. A gate pad is centred 0.275 (nfet) or 0.32 (pfet)
# past the diffusion, and the pad's poly (nfet) or the well over it (pfet) ends 0.44 or 0.5 past
# it. Without a pad the poly ends 0.13 past the diffusion.
set write_contact 0.22              ;# diffusion contact centre from the gate centre
set write_n_pad 0.275
set write_p_pad 0.32

# HELPERS
proc write_box {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# A straight wire of the given half width from one point to another, square ended.
proc write_wire {layer x1 y1 x2 y2 half} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc write_middle {span} {
    lassign $span low high
    return [expr {($low + $high) / 2.0}]
}

proc write_mcon {x y} {
    cut viali $x $y 0.17
}

# Metal1 is widened along x and metal2 along y, which suits metal1 tracks and metal2 drops.
proc write_via1 {x y} {
    write_box metal1 $x $y 0.16 0.13
    write_box metal2 $x $y 0.13 0.16
    cut via1 $x $y 0.26
}

proc write_via2 {x y} {
    write_box metal2 $x $y 0.14 0.185
    write_box metal3 $x $y 0.2 0.2
    cut via2 $x $y 0.28
}

# Places a transistor by the centre of its diffusion. pads is top, bottom or none; a pad is
# local interconnect only, since the generator's metal1 on it is under the minimum area.
proc write_mos {type name x y pads} {
    set w $::write_width($name)
    lassign [dict get {top {1 0} bottom {0 1} none {0 0}} $pads] top bottom
    if {$type eq "n"} {
        set half_x 0.365
        set below [expr {$w / 2.0 + ($bottom ? 0.44 : 0.13)}]
    } else {
        set half_x 0.545
        set below [expr {$w / 2.0 + ($bottom ? 0.5 : 0.31)}]
    }
    device sky130_fd_pr__${type}fet_01v8 write_$name [expr {$x - $half_x}] [expr {$y - $below}] \
        w $w l $::write_length nf 1 guard 0 topc $top botc $bottom viagate 0
}

# A row of taps under a rail: diffusion, contacts every 0.5 um, local interconnect and mcons.
proc write_taps {diffusion contact x1 x2 y first} {
    rect $diffusion $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x $first} {$x <= $x2 - 0.25} {set x [expr {$x + 0.5}]} {
        cut $contact $x $y 0.17
        write_mcon $x $y
    }
}

# From a gate's local interconnect to a metal3 port line: pad, mcon, via1, metal2, via2.
proc write_drop {x line} {
    set y $::write_track(drop)
    write_box metal1 $x $y 0.16 0.13
    write_mcon $x $y
    write_via1 $x $y
    write_wire metal2 $x $y $x $::write_line($line) 0.13
    write_via2 $x $::write_line($line)
}

proc draw_write {x y} {
    origin $x $y
    set c $::write_contact
    set height $::write_height
    lassign $::write_core core_left core_right
    set n_pad [expr {$::write_n_top + $::write_n_pad}]
    set p_pad [expr {$::write_p_bottom - $::write_p_pad}]

    # Diffusion centres of the lower rows, tops of the nmos and bottoms of the pmos aligned.
    foreach name [array names ::write_width] {
        set w $::write_width($name)
        set n_y($name) [expr {$::write_n_top - $w / 2.0}]
        set p_y($name) [expr {$::write_p_bottom + $w / 2.0}]
    }

    # WRITE DRIVER, BITLINE BETWEEN THE ENABLES
    set drivers {upper 2.5 upperen 3.5 loweren 4.5 lower 5.5}
    foreach {name column} $drivers {
        write_mos n $name $column $n_y($name) top
        set at($name) $column
    }

    # DATA SELECT AND VALUE INVERTER, ONE GATE PER COLUMN
    # The select's pull-down chain and the pull-up chain (upper, vdd, upper, data, upper) both
    # run in gate order din, wsel, wsel_n, one, so neighbours share a node.
    set columns {
        aoin2 aoip2 din     6.5
        aoin1 aoip1 wsel    7.5
        aoin3 aoip3 wsel_n  8.5
        aoin4 aoip4 one     9.5
        valuen valuep data  10.5
        seln selp wsel      11.5
    }
    foreach {nmos pmos gate column} $columns {
        write_mos n $nmos $column $n_y($nmos) top
        write_mos p $pmos $column $p_y($pmos) bottom
        set at($nmos) $column
        set at($pmos) $column
    }

    # OUTPUT INVERTERS, MIRRORED ABOUT THE CENTRE
    foreach {output side} {zero -1 one 1} {
        set column [expr {$::write_centre + $side * $::write_latch_offset}]
        write_mos p ${output}p $column $::write_inverter_p top
        write_mos n ${output}n $column $::write_inverter_n none
    }

    # Nodes reached from metal2: the value and wsel inverters' drains, and nodes between columns.
    set value_x [expr {$at(valuen) + $c}]
    set wsel_n_x [expr {$at(seln) + $c}]
    set vdd_x [expr {($at(aoip2) + $at(aoip1)) / 2.0}]
    set data_low_x [expr {($at(aoin1) + $at(aoin3)) / 2.0}]
    set data_high_x [expr {($at(aoip3) + $at(aoip4)) / 2.0}]

    # N-WELL, RAILS AND TAPS
    foreach well $::write_well {
        rect nwell {*}$well
    }
    foreach rail [list $::write_vss_low $::write_vdd $::write_vss_high] {
        rect metal1 0 [lindex $rail 0] $::write_column_width [lindex $rail 1]
    }
    set vss_low_y [write_middle $::write_vss_low]
    set vdd_y [write_middle $::write_vdd]
    set vss_high_y [write_middle $::write_vss_high]
    lassign $::write_tap_y tap_low tap_vdd tap_high
    write_taps psubdiff psubdiffcont 1.7 12.3 $tap_low 2.0
    write_taps psubdiff psubdiffcont 1.7 12.3 $tap_high 2.0
    # The vdd taps skip x = 7.0, where via1 lands on the rail for the select's pull-up.
    write_taps nsubdiff nsubdiffcont 5.8 11.8 $tap_vdd 6.25

    # SOURCES TO RAILS
    foreach {name offset} {lower 1 aoin2 -1 aoin4 1 valuen -1 seln -1} {
        set column [expr {$at($name) + $offset * $c}]
        write_wire metal1 $column [lindex $::write_vss_low 1] $column $n_y($name) 0.115
    }
    foreach {name offset} {valuep -1 selp -1} {
        set column [expr {$at($name) + $offset * $c}]
        write_wire metal1 $column $p_y($name) $column [lindex $::write_vdd 0] 0.115
    }
    write_via1 [expr {$at(upper) - $c}] $n_y(upper)
    write_wire metal2 [expr {$at(upper) - $c}] $n_y(upper) [expr {$at(upper) - $c}] $vdd_y 0.13
    write_via1 [expr {$at(upper) - $c}] $vdd_y
    write_via1 $vdd_x $p_y(aoip2)
    write_wire metal2 $vdd_x $p_y(aoip2) $vdd_x $vdd_y 0.13
    write_via1 $vdd_x $vdd_y

    # SHARED DIFFUSION NODES
    # Each pair is two facing contacts of neighbouring devices, joined level with the shorter one.
    foreach {left right} {upper upperen upperen loweren loweren lower aoin2 aoin1 aoin1 aoin3 aoin3 aoin4} {
        set level [expr {max($n_y($left), $n_y($right))}]
        write_wire metal1 [expr {$at($left) + $c}] $level [expr {$at($right) - $c}] $level 0.13
    }
    foreach {left right} {aoip2 aoip1 aoip1 aoip3 aoip3 aoip4} {
        write_wire metal1 [expr {$at($left) + $c}] $p_y($left) [expr {$at($right) - $c}] $p_y($left) 0.13
    }
    write_via1 $::write_bl_x [expr {max($n_y(upperen), $n_y(loweren))}]

    # NODE UPPER, OVER THE PMOS ROW
    set ends [list [expr {$at(aoip2) - $c}] [expr {$at(aoip1) + $c}] [expr {$at(aoip3) - $c}] [expr {$at(aoip4) + $c}]]
    foreach column $ends {
        write_wire metal1 $column $p_y(aoip1) $column $::write_upper_y 0.1
    }
    write_wire metal1 [lindex $ends 0] $::write_upper_y [lindex $ends end] $::write_upper_y 0.1

    # GATES, LOCAL INTERCONNECT UP THE CHANNEL
    foreach {name top} [list upper $::write_track(value) upperen $::write_track(drop) \
                             loweren $::write_track(drop) lower $::write_track(data)] {
        write_wire locali $at($name) $n_pad $at($name) $top 0.085
    }
    foreach {nmos pmos gate column} $columns {
        write_wire locali $column $n_pad $column $p_pad 0.085
    }

    # CHANNEL TRACKS
    set tracks [list \
        value  $at(upper) $value_x   [list $at(upper)]            [list $value_x] \
        data   $at(lower) $at(valuen) [list $at(lower) $at(valuen)] [list $data_low_x] \
        wsel   $at(aoin1) $at(seln)  [list $at(aoin1) $at(seln)]  {} \
        wsel_n $at(aoin3) $wsel_n_x  [list $at(aoin3)]            [list $wsel_n_x]]
    foreach {net from to gates vias} $tracks {
        set level $::write_track($net)
        rect metal1 [expr {$from - 0.16}] [expr {$level - 0.13}] [expr {$to + 0.16}] [expr {$level + 0.13}]
        foreach column $gates {write_mcon $column $level}
        foreach column $vias {write_via1 $column $level}
    }

    # CROSSINGS BETWEEN THE LOWER ROWS, METAL2
    # value and wsel_n from their inverters' drains; data from the pull-down's output node up to
    # the pull-up's.
    foreach {nmos pmos column} [list valuen valuep $value_x seln selp $wsel_n_x] {
        write_via1 $column $n_y($nmos)
        write_via1 $column $p_y($pmos)
        write_wire metal2 $column $n_y($nmos) $column $p_y($pmos) 0.13
    }
    set data_y $::write_track(data)
    write_via1 $data_low_x $n_y(aoin1)
    write_wire metal2 $data_low_x $n_y(aoin1) $data_low_x $data_y 0.13
    write_wire metal2 $data_low_x $data_y $data_high_x $data_y 0.13
    write_wire metal2 $data_high_x $data_y $data_high_x $p_y(aoip3) 0.13
    write_via1 $data_high_x $p_y(aoip3)

    # OUTPUT INVERTER WIRING, MIRRORED
    # The latch outputs land on the shared gate pad from above. Each output leaves on the outer
    # side, so the strips for q and qb see the same metal on the same side.
    foreach {output gate side} {zero q -1 one qb 1} {
        set column [expr {$::write_centre + $side * $::write_latch_offset}]
        set drain [expr {$column + $side * $c}]
        set source [expr {$column - $side * $c}]
        set turn [expr {$column + $side * $::write_turn}]
        set turn_y [expr {($::write_inverter_p + $::write_inverter_n) / 2.0}]
        set gate_y [expr {$::write_inverter_p + $::write_width(${output}p) / 2.0 + $::write_p_pad}]
        set n_bottom [expr {$::write_inverter_n - $::write_width(${output}n) / 2.0}]
        rect poly [expr {$column - 0.075}] $gate_y [expr {$column + 0.075}] [expr {$n_bottom - 0.05}]
        write_wire metal1 $source [lindex $::write_vdd 1] $source $::write_inverter_p 0.115
        write_wire metal1 $source $::write_inverter_n $source [lindex $::write_vss_high 0] 0.115
        write_wire metal1 $drain $::write_inverter_p $turn $::write_inverter_p 0.115
        write_wire metal1 $drain $::write_inverter_n $turn $::write_inverter_n 0.115
        write_wire metal1 $turn $::write_inverter_p $turn $::write_inverter_n 0.115
        write_via1 $turn $turn_y
        write_wire metal2 $turn $turn_y $turn $::write_line($output) 0.13
        write_via2 $turn $::write_line($output)
        write_mcon $column $gate_y
        write_via1 $column $gate_y
        rect metal2 [expr {$column - $::write_strip}] [expr {$gate_y - 0.16}] \
            [expr {$column + $::write_strip}] $height
        set strip_x($gate) $column
    }

    # vss strip between q and qb
    write_via1 $::write_centre $vss_high_y
    rect metal2 [expr {$::write_centre - 0.13}] [expr {$::write_inverter_p + 0.2}] \
        [expr {$::write_centre + 0.13}] $height

    # PORT DROPS
    foreach {name line} {upperen wde loweren wde aoin2 din aoin1 wsel aoin4 one} {
        write_drop $at($name) $line
    }

    # INTERFACE STRIPS
    foreach column [list $::write_bl_x $::write_blr_x] {
        rect metal2 [expr {$column - $::write_strip}] 0 [expr {$column + $::write_strip}] $height
    }

    # PORT LINES
    foreach {name level} [array get ::write_line] {
        rect metal3 $core_left [expr {$level - 0.2}] $core_right [expr {$level + 0.2}]
    }

    # LABELS
    port vss metal1 1.0 $vss_low_y
    port vss metal1 1.0 $vss_high_y
    port vdd metal1 1.0 $vdd_y
    port bl metal2 $::write_bl_x 0.3
    port blr metal2 $::write_blr_x 0.3
    port q metal2 $strip_x(q) [expr {$height - 0.3}]
    port qb metal2 $strip_x(qb) [expr {$height - 0.3}]
    foreach {name level} [array get ::write_line] {
        port $name metal3 2.0 $level
    }
}
