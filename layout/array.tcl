# DEVICE SIZES
set array_access {w 0.42 l 0.5}
set array_dummy {w 0.42 l 0.5}      ;# one of the sixteen units of the 6.72 um dummy load
set array_reset {w 0.42 l 0.15}
set array_store 3.02
set array_reference_store 2.3

# FLOORPLAN
set array_rows 16
set array_width 14.0
set array_core {1.5 12.5}
set array_pitch 3.86                ;# capm 3.02 plus capm spacing 0.84 on one shared bottom plate
set array_bl_x 4.0
set array_blr_x 10.0
set array_node_x 5.8
set array_tap_x 6.9
set array_store_x 7.62
set array_rail {0.4 1.0}
set array_reset_y 1.2
set array_reference_y 2.5
set array_reference_store_y 0.8
set array_first_row 4.44
set array_store_drop 0.5            ;# a cell's capacitor starts this far below its access device
set array_edge 0.4

# GENERATOR OFFSETS
# Terminals of a one-finger nfet drawn with guard 0 and its top gate contact only, measured
# from the lower left corner that "device" places.
set array_contact_inset 0.145
set array_contact_span 0.29         ;# from one diffusion contact centre to the other, less l
set array_diffusion_y 0.34
set array_gate_y 0.825

# HELPERS
proc array_box {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc array_erase {layer x1 y1 x2 y2} {
    box [at_x $x1] [at_y $y1] [at_x $x2] [at_y $y2]
    erase $layer
}

# Pads are widened on one axis for the one-direction enclosure rules.
proc array_via {level x y} {
    switch $level {
        1 {
            array_box metal1 $x $y 0.13 0.16
            array_box metal2 $x $y 0.13 0.16
            cut via1 $x $y 0.26
        }
        2 {
            array_box metal2 $x $y 0.14 0.185
            array_box metal3 $x $y 0.165 0.165
            cut via2 $x $y 0.28
        }
        3 {
            array_box metal3 $x $y 0.16 0.19
            array_box metal4 $x $y 0.165 0.165
            cut via3 $x $y 0.32
        }
    }
}

proc array_tap {x y} {
    array_box psubdiff $x $y 0.205 0.265
    array_box locali $x $y 0.085 0.18
    array_box metal1 $x $y 0.115 0.145
    cut psubdiffcont $x $y 0.17
    cut viali $x $y 0.17
}

# Places an nfet so that the diffusion contact on the side named (west or east) is centred on x.
proc array_nfet {name size side x y args} {
    set x1 [expr {$x - $::array_contact_inset}]
    if {$side eq "east"} {
        set x1 [expr {$x1 - [dict get $size l] - $::array_contact_span}]
    }
    device sky130_fd_pr__nfet_01v8 $name $x1 $y {*}$size nf 1 guard 0 topc 1 botc 0 {*}$args
}

proc array_far_contact {size side x} {
    set span [expr {[dict get $size l] + $::array_contact_span}]
    expr {$side eq "west" ? $x + $span : $x - $span}
}

proc array_row_y {row} {
    expr {$::array_first_row + $row * $::array_pitch}
}

proc array_height {} {
    set last [expr {[array_row_y [expr {$::array_rows - 1}]] - $::array_store_drop}]
    expr {$last + $::array_store + 2 * 0.2 + $::array_edge}   ;# the generator's metal3 surround
}

proc draw_array {x y} {
    global array_access array_dummy array_reset array_store array_reference_store
    global array_rows array_width array_core array_bl_x array_blr_x array_node_x array_tap_x
    global array_store_x array_rail array_reset_y array_reference_y array_reference_store_y
    global array_store_drop array_edge array_diffusion_y array_gate_y
    origin $x $y
    set height [array_height]
    lassign $array_core left right
    set lines [list bl $array_bl_x west blr $array_blr_x east]

    # LINE RESETS, MIRRORED
    foreach {line line_x side} $lines {
        array_nfet array_${line}_reset $array_reset $side $line_x $array_reset_y
    }

    # REFERENCE CELL
    array_nfet array_reference_access $array_access east $array_blr_x $array_reference_y
    array_nfet array_reference_reset $array_reset west $array_node_x $array_reset_y
    device sky130_fd_pr__cap_mim_m3_1 array_reference_store $array_store_x $array_reference_store_y \
        w $array_reference_store l $array_reference_store

    # CELLS AND DUMMY LOAD, MIRRORED
    # The dummy units sit where the access devices would on the other line, so both lines see the
    # same drains, vias and crossings.
    for {set row 0} {$row < $array_rows} {incr row} {
        set row_y [array_row_y $row]
        foreach {line line_x side} $lines {
            if {$line eq "bl"} {
                array_nfet array_access$row $array_access $side $line_x $row_y
            } else {
                array_nfet array_dummy$row $array_dummy $side $line_x $row_y viagate 0
            }
        }
        device sky130_fd_pr__cap_mim_m3_1 array_store$row $array_store_x \
            [expr {$row_y - $array_store_drop}] w $array_store l $array_store
    }

    # BOTTOM PLATE
    # One metal3 plate under every capacitor carries vss. Each storage node rises through its own
    # opening, which keeps 0.45 um of plate clearance for the large-metal halo rule.
    rect metal3 $left $array_edge $right [expr {$height - $array_edge}]
    set node_rows [list $array_reference_y]
    for {set row 0} {$row < $array_rows} {incr row} {
        lappend node_rows [array_row_y $row]
    }
    foreach row_y $node_rows {
        set node_y [expr {$row_y + $array_diffusion_y}]
        array_erase metal3 [expr {$array_node_x - 0.7}] [expr {$node_y - 0.7}] \
            [expr {$array_node_x + 0.7}] [expr {$node_y + 0.7}]
    }

    # VSS RAIL AND TAPS
    lassign $array_rail rail_bottom rail_top
    set rail_y [expr {($rail_bottom + $rail_top) / 2.0}]
    rect metal1 0 $rail_bottom $array_width $rail_top
    # The strip is kept narrow so that its p+ implant stays 0.4 um inside the block edge.
    rect psubdiff [expr {$left + 0.25}] [expr {$rail_y - 0.165}] [expr {$right - 0.25}] [expr {$rail_y + 0.165}]
    rect locali [expr {$left + 0.3}] [expr {$rail_y - 0.145}] [expr {$right - 0.3}] [expr {$rail_y + 0.145}]
    for {set tap_x [expr {$left + 0.5}]} {$tap_x < $right - 0.45} {set tap_x [expr {$tap_x + 0.5}]} {
        cut psubdiffcont $tap_x $rail_y 0.17
        cut viali $tap_x $rail_y 0.17
    }
    foreach stack_x {2.5 7.0 11.5} {
        array_via 1 $stack_x $rail_y
        array_via 2 $stack_x $rail_y
    }

    # BITLINE AND REFERENCE LINE
    set line_bottom [expr {$array_reset_y + 0.13}]
    foreach {line line_x side} $lines {
        rect metal2 [expr {$line_x - 0.15}] $line_bottom [expr {$line_x + 0.15}] $height
    }

    # LINE DRAINS
    # bl gets a drain pad in the reference row as well, opposite the reference access on blr.
    set device_rows [concat [list $array_reset_y] $node_rows]
    foreach row_y $device_rows {
        foreach {line line_x side} $lines {
            array_via 1 $line_x [expr {$row_y + $array_diffusion_y}]
        }
    }

    # RESET SOURCES TO THE RAIL
    foreach {side contact_x} [list west $array_bl_x east $array_blr_x west $array_node_x] {
        set source_x [array_far_contact $array_reset $side $contact_x]
        rect metal1 [expr {$source_x - 0.115}] [expr {$rail_top - 0.1}] [expr {$source_x + 0.115}] \
            [expr {$array_reset_y + 0.55}]
    }

    # GATE LINES
    foreach {name row_y} [list blrst $array_reset_y dwl $array_reference_y] {
        set gate_y [expr {$row_y + $array_gate_y}]
        rect metal1 $left [expr {$gate_y - 0.115}] $right [expr {$gate_y + 0.115}]
    }
    for {set row 0} {$row < $array_rows} {incr row} {
        set gate_y [expr {[array_row_y $row] + $array_gate_y}]
        rect metal1 $left [expr {$gate_y - 0.115}] $right [expr {$gate_y + 0.115}]
    }

    # STORAGE NODES
    # A node climbs from the access source through an island of metal3 to a metal4 strap that
    # lands on the capacitor's top plate.
    set strap_end [expr {$array_store_x + 0.6}]
    foreach row_y $node_rows {
        set node_y [expr {$row_y + $array_diffusion_y}]
        array_via 1 $array_node_x $node_y
        array_via 2 $array_node_x $node_y
        array_via 3 $array_node_x $node_y
        array_box metal3 $array_node_x $node_y 0.25 0.25
        rect metal4 [expr {$array_node_x - 0.25}] [expr {$node_y - 0.2}] $strap_end [expr {$node_y + 0.2}]
    }
    for {set row 0} {$row < $array_rows} {incr row} {
        set node_y [expr {[array_row_y $row] + $array_diffusion_y}]
        set source_x [array_far_contact $array_access west $array_bl_x]
        rect metal1 [expr {$source_x - 0.115}] [expr {$node_y - 0.16}] [expr {$array_node_x + 0.13}] \
            [expr {$node_y + 0.16}]
    }

    # REFERENCE STORAGE NODE
    # The reset sits in the row below, under the node stack, and joins it on metal2 across blrst.
    set node_y [expr {$array_reference_y + $array_diffusion_y}]
    set reset_y [expr {$array_reset_y + $array_diffusion_y}]
    set source_x [array_far_contact $array_access east $array_blr_x]
    rect metal1 [expr {$array_node_x - 0.13}] [expr {$node_y - 0.16}] [expr {$source_x + 0.115}] \
        [expr {$node_y + 0.16}]
    array_via 1 $array_node_x $reset_y
    rect metal2 [expr {$array_node_x - 0.14}] [expr {$reset_y - 0.185}] [expr {$array_node_x + 0.14}] \
        [expr {$node_y + 0.185}]

    # DUMMY LOAD TIES
    # Gate and source of every unit go to vss on locali, then over metal1 to a tap and a stack to
    # the plate.
    for {set row 0} {$row < $array_rows} {incr row} {
        set row_y [array_row_y $row]
        set node_y [expr {$row_y + $array_diffusion_y}]
        set source_x [array_far_contact $array_dummy east $array_blr_x]
        rect locali [expr {$source_x - 0.085}] [expr {$row_y + 0.5}] [expr {$source_x + 0.29}] \
            [expr {$row_y + 0.91}]
        array_tap $array_tap_x $node_y
        array_via 1 $array_tap_x $node_y
        array_via 2 $array_tap_x $node_y
        rect metal1 [expr {$array_tap_x - 0.13}] [expr {$node_y - 0.16}] [expr {$source_x + 0.115}] \
            [expr {$node_y + 0.16}]
    }

    # PORTS
    set label_x [expr {$left + 0.5}]
    foreach {line line_x side} $lines {
        port $line metal2 $line_x [expr {$height - 0.2}]
    }
    for {set row 0} {$row < $array_rows} {incr row} {
        port wl$row metal1 $label_x [expr {[array_row_y $row] + $array_gate_y}]
    }
    port dwl metal1 $label_x [expr {$array_reference_y + $array_gate_y}]
    port blrst metal1 $label_x [expr {$array_reset_y + $array_gate_y}]
    port vss metal1 $label_x $rail_y
}
