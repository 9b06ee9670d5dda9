# DEVICE SIZES
# Netlist values (sa.spice, pre.spice, bodydrv.spice). A device drawn in halves gives the half.
array set sense_size {
    clamp     {w 2 l 0.5}
    switch    {w 0.5 l 0.15}
    tail      {w 0.5 l 0.15}
    input     {w 1 l 0.5}
    cross     {w 1 l 0.3}
    pull      {w 1 l 0.15}
    reset     {w 0.42 l 0.15}
    charge    {w 1 l 0.15}
    saeinv    {w 0.42 l 0.15}
    firep     {w 1.26 l 0.15}
    firen     {w 0.84 l 0.15}
    drive     {w 0.42 l 0.15}
    couple    {w 2.05 l 2.05}
    load      {w 4.13 l 4.13}
}
set sense_height 27.5 ;# block height H
set sense_vss_rails {{0.40 0.88} {9.50 9.98} {23.17 23.65}}
set sense_vdd_rails {{18.40 18.88}}

# HELPERS
proc sense_nmos {name x y size args} {
    device sky130_fd_pr__nfet_01v8 sense_$name $x $y {*}$::sense_size($size) guard 0 {*}$args
}

proc sense_pmos {name x y size args} {
    device sky130_fd_pr__pfet_01v8 sense_$name $x $y {*}$::sense_size($size) guard 0 {*}$args
}

# end_spacing 0.6 lets the coupling and load MIMs sit side by side.
proc sense_mim {name x y size args} {
    device sky130_fd_pr__cap_mim_m3_1 sense_$name $x $y {*}$::sense_size($size) \
        end_spacing 0.6 {*}$args
}

# via1 with metal1 stretched along x (orient h) or y (orient v); metal2 always along y
proc sense_via1 {x y {orient h}} {
    if {$orient eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 $x $y 0.26
}

proc sense_via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cut via2 $x $y 0.28
}

proc sense_via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cut via3 $x $y 0.32
}

proc sense_mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    cut viali $x $y 0.17
}

# Vertical wire of the given width centred on x
proc sense_vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# The same shape on the left and mirrored about the centre line x = 7
proc sense_pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {14.0 - $x2}] $y1 [expr {14.0 - $x1}] $y2
}

proc sense_pair_via1 {x y {orient h}} {
    sense_via1 $x $y $orient
    sense_via1 [expr {14.0 - $x}] $y $orient
}

# A tap strip: diffusion, a contact every 0.5 um, locali over them and mcon to metal1
proc sense_tap {diff cont x1 x2 yc {half 0.17}} {
    rect $diff $x1 [expr {$yc - $half}] $x2 [expr {$yc + $half}]
    rect locali $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
    for {set x [expr {$x1 + 0.22}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        cut $cont $x $yc 0.17
        sense_mcon $x $yc
    }
}

proc draw_sense {x y} {
    origin $x $y

    # SUPPLY RAILS AND CONTROL LINES
    set lines {
        vss     0.40  0.88
        sen     1.02  1.25
        vclamp  6.04  6.27
        vss     9.50  9.98
        vdd    18.40 18.88
        pre_n  20.99 21.25
        sae    21.39 21.65
        vss    23.17 23.65
        bpulse 24.42 24.68
        vddb   26.56 27.04
    }
    foreach {name y1 y2} $lines {
        rect metal1 0 $y1 14.0 $y2
    }

    # vss rails joined by metal2
    # The right column stops under the sae buffer, where fire crosses it, and is a shield above vss2.
    sense_vwire metal2 2.45 0.48 23.57
    sense_vwire metal2 11.55 0.48 17.8
    foreach {column rail} {2.45 0.64 2.45 9.74 2.45 23.41 11.55 0.64 11.55 9.74} {
        sense_via1 $column $rail v
    }

    # SUBSTRATE AND WELL TAPS
    sense_tap psubdiff psubdiffcont 1.6 12.4 0.64
    sense_tap psubdiff psubdiffcont 2.3 11.7 23.435 0.135
    sense_tap nsubdiff nsubdiffcont 2.3 11.7 18.69

    # ISOLATION AND DRAIN SWITCHES
    # Both pairs open with sen, whose line runs under their gate contacts.
    foreach {device x} {xisolate 3.855 xcasc 4.86 xcascb 8.41 xisolateb 9.415} {
        sense_nmos $device $x 0.97 switch topc 0
    }

    # CLAMP PAIR, COMMON CENTROID
    # Halves placed A B over B A. Each column shares one gate contact on the vclamp line.
    set column_x {5.785 7.135}
    foreach {device column row} {xclamp 0 1 xclampb 1 1 xclampb 0 0 xclamp 1 0} {
        set x [lindex $column_x $column]
        if {$row} {
            sense_nmos ${device}_${column}$row $x 5.99 clamp topc 0
        } else {
            sense_nmos ${device}_${column}$row $x 3.75 clamp botc 0
        }
    }

    # DEEP N-WELL AND ISOLATED P-WELL
    set hole {3.225 10.23 10.775 16.20}
    lassign $hole hx1 hy1 hx2 hy2
    rect dnwell 2.19 9.20 11.81 20.95
    rect nwell 1.79 8.80 12.21 $hy1
    rect nwell 1.79 $hy2 12.21 21.35
    rect nwell 1.79 $hy1 $hx1 $hy2
    rect nwell $hx2 $hy1 12.21 $hy2
    rect pwell {*}$hole

    # TAIL
    foreach x {6.135 7.135} index {0 1} {
        sense_nmos xtail_$index $x 10.13 tail topc 0
    }

    # BODY TAP
    # One p+ block under the input levels keeps the well in one piece between the tail and the quad.
    rect psubdiff 3.40 11.34 10.60 12.75

    # INPUT QUAD WITH DUMMIES
    # Rows A B over B A. The lower row has its gate contacts below, the upper one above.
    # The lower row's gate contacts stop at locali, since metal1 there would face only the top level.
    foreach {row y contacts} {lower 12.91 {topc 0 viagate 0} upper 14.69 {botc 0}} {
        sense_nmos xinput_$row 6.065 $y input nf 2 {*}$contacts
        foreach side {left right} x {4.715 8.205} {
            sense_nmos dummy_${row}_$side $x $y input {*}$contacts viasrc 0 viadrn 0 viagate 0
        }
    }

    # CROSS NMOS
    foreach {device x} {xcross 3.565 xcrossb 9.555} {
        sense_nmos $device $x 13.645 cross topc 0
    }

    # CROSS AND RESET PMOS
    foreach {device x size} {
        xpull 3.385 pull  xresetqb 4.385 reset  xresetdrain 5.445 reset
        xresetdrainb 7.465 reset  xresetq 8.525 reset  xpullb 9.525 pull
    } {
        sense_pmos $device $x 16.75 $size topc 0
    }

    # PRECHARGE AND SAE BUFFER PMOS
    foreach {device x size} {
        xcharge 5.455 charge  xequal 6.455 charge  xchargeb 7.455 charge
        xsaeinvp 9.3 saeinv  xfirep 10.3 firep
    } {
        sense_pmos $device $x 18.82 $size botc 0
    }

    # SAE BUFFER NMOS
    foreach {device x size} {xsaeinvn 9.48 saeinv xfiren 10.48 firen} {
        sense_nmos $device $x 21.75 $size topc 0
    }

    # BODY DRIVER
    foreach {device x} {xreset 2.455 xdrvn 3.455} {
        sense_nmos $device $x 23.71 drive botc 0
    }
    sense_pmos xdrvp 3.275 25.50 drive topc 0
    rect nwell 2.37 25.50 4.49 26.73
    rect nsubdiff 2.55 26.0 2.95 26.42
    cut nsubdiffcont 2.75 26.21 0.17
    rect locali 2.665 26.04 2.835 26.90
    sense_mcon 2.75 26.80

    # MIM CAPACITORS
    sense_mim xcouple 1.6 24.55 couple
    sense_mim xload 6.1 22.5 load

    # INTERFACE STRIPS
    foreach {net column} {bl 4.0 q 6.0 qb 8.0 blr 10.0} {
        rect metal2 [expr {$column - 0.15}] 0 [expr {$column + 0.15}] 1.885
    }
    sense_via1 4.0 1.66 v
    sense_via1 10.0 1.66 v
    foreach column {6.0 8.0} {
        sense_via2 $column 1.70
    }

    # SOURCE AND MID LEVELS
    # Top-row halves come down on metal2, bottom-row halves on locali, so every net reaches its own level.
    # Every column spans all four levels, so each net crosses the same neighbours as its mirror.
    rect metal1 5.30 2.10 8.215 2.36 ;# mid
    rect metal1 4.325 2.55 7.425 2.81 ;# source
    rect metal1 6.575 3.00 9.675 3.26 ;# sourceb
    rect metal1 5.785 3.45 8.70 3.71 ;# midb
    sense_pair metal1 4.325 1.41 4.555 3.26
    foreach {column level} {5.445 2.23 8.555 3.58} {
        rect locali [expr {$column - 0.085}] 1.39 [expr {$column + 0.085}] 3.71
        sense_mcon $column $level
    }
    foreach {column level} {5.93 2.23 6.72 2.68 7.28 3.13 8.07 3.58} {
        sense_via1 $column 7.43
        sense_vwire metal2 $column 2.07 7.43 0.26
        sense_via1 $column $level
    }
    foreach {column level} {5.93 3.58 6.72 3.13 7.28 2.68 8.07 2.23} {
        rect locali [expr {$column - 0.085}] 2.10 [expr {$column + 0.085}] 3.90
        sense_mcon $column $level
    }

    # SENSE NODES TO THE WELL
    foreach column {5.005 8.995} {
        sense_via1 $column 1.66 v
        sense_vwire metal2 $column 1.5 16.26
    }

    # TAIL, FIRE AND VSS
    rect metal1 1.59 10.15 12.41 10.41 ;# fire
    sense_via1 12.25 10.28
    sense_vwire metal2 12.25 10.12 22.74
    foreach column {6.28 7.72} {
        sense_via1 $column 10.73 v
        sense_vwire metal2 $column 9.74 10.73 0.26
        sense_via1 $column 9.74
    }
    rect metal1 6.605 10.60 7.395 10.86 ;# tail
    sense_via1 7.0 10.73
    sense_vwire metal2 7.0 10.73 13.6 0.26
    rect metal2 6.49 12.45 7.51 13.3 ;# faces the top level as the tail row faces the bottom one
    sense_via1 7.0 13.6 v
    rect metal1 6.885 14.35 7.115 14.82

    # BODY TAP CONTACTS
    foreach column {3.6 10.4} {
        rect locali [expr {$column - 0.085}] 11.43 [expr {$column + 0.085}] 12.57
        foreach row {11.6 12.0 12.4} {
            cut psubdiffcont $column $row 0.17
        }
    }
    sense_mcon 3.6 12.0
    sense_mcon 10.4 12.0
    rect metal1 1.59 11.87 3.745 12.13
    rect metal1 10.255 11.87 11.9 12.13 ;# dummy, mirrors the strap to the body column
    sense_via1 1.75 12.0
    sense_vwire metal2 1.75 11.84 24.21

    # DUMMIES TO BODY
    # Every terminal of a dummy sits on body, so LVS drops it.
    sense_pair locali 4.775 12.99 5.735 13.35
    sense_pair locali 4.775 15.84 5.735 16.18
    sense_pair locali 4.775 14.37 4.945 14.80
    sense_pair locali 5.565 14.37 5.735 14.80
    sense_pair locali 4.775 12.38 4.945 12.99
    foreach column {4.86 9.14} {
        cut psubdiffcont $column 12.55 0.17
    }

    # LEVELS UNDER THE QUAD
    # The lower row's gates and drains cross to the far side here. The gate levels sit in the
    # middle. Each drain net runs half its length on the bottom level and half on the top one,
    # changing level at its own jog column, so that the stack is the same after a half turn and
    # the tail row below and the quad above load drain and drainb alike. The drain runs across
    # the centre narrow to the stack side, away from the tail contacts and the gate contacts.
    set lower 11.42
    set upper 12.62
    set level {d 12.22 db 11.82}
    foreach {net x1 x2} {d 4.845 7.54 db 6.46 9.155} {
        set y [dict get $level $net]
        rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }
    foreach {x1 x2 y} [list 4.14 5.76 $upper 8.24 9.86 $lower] {
        rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }
    foreach {x1 x2 y narrow} [list 5.44 7.95 $lower {-0.01 0.13} 6.05 8.56 $upper {-0.13 0.01}] {
        rect metal1 $x1 [expr {$y - 0.13}] [expr {$x1 + 0.32}] [expr {$y + 0.13}]
        rect metal1 [expr {$x2 - 0.32}] [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        lassign $narrow bottom top
        rect metal1 $x1 [expr {$y + $bottom}] $x2 [expr {$y + $top}]
    }
    foreach {column top y} [list 6.21 13.6 $upper 7.79 13.6 $lower 4.30 14.35 $upper 9.70 14.35 $lower] {
        sense_vwire metal2 $column 11.26 $top 0.26
        sense_via1 $column $y
        sense_via1 $column $top v
    }
    foreach column {5.6 8.4} {
        sense_vwire metal2 $column 11.26 12.78 0.26
        sense_via1 $column $lower
        sense_via1 $column $upper
    }
    foreach {net column} {d 7.395 db 6.605} {
        rect locali [expr {$column - 0.085}] 11.29 [expr {$column + 0.085}] 12.99
        sense_mcon $column [dict get $level $net]
    }
    sense_via1 5.005 [dict get $level d]
    sense_via1 8.995 [dict get $level db]

    # LEVELS OVER THE QUAD
    sense_pair metal1 4.845 15.97 6.835 16.23 ;# d, db
    sense_pair_via1 5.005 16.10
    sense_pair_via1 6.6 16.10
    sense_pair metal1 4.185 16.41 6.37 16.67 ;# drain, drainb
    sense_pair metal1 4.185 15.085 4.415 16.67
    sense_pair_via1 6.21 15.32 v
    sense_pair_via1 6.21 16.54
    sense_pair_via1 6.21 17.46 v
    sense_pair metal2 6.11 15.16 6.31 17.62
    sense_pair metal2 6.5 15.94 6.7 19.79

    # LATCH CROSS-COUPLING
    # Each side's gates meet on an outer metal2 column, its drains on an inner one, with a vss
    # column between them. The metal3 runs between the sides swap levels at the twist, where qb
    # crosses q on metal4, so each net spends half its run on either level. A vss run on the
    # middle level keeps them apart, broken at the twist for the jog of q.
    set gate_column 2.84
    set drain_column 3.71
    set shield_column 3.28
    sense_pair metal1 2.68 13.695 4.15 13.925
    sense_pair metal1 2.68 16.815 4.075 17.045
    sense_pair_via1 $gate_column 13.81
    sense_pair_via1 $gate_column 16.93
    sense_pair metal2 [expr {$gate_column - 0.1}] 13.65 [expr {$gate_column + 0.1}] 17.09
    sense_pair metal2 [expr {$shield_column - 0.14}] 13.65 [expr {$shield_column + 0.14}] 17.09
    set twist 7.3 ;# equal runs on the upper level, which faces the fire line
    set low 14.1
    set middle 14.85
    set high 15.6
    sense_pair_via1 $drain_column 14.6 v
    sense_pair_via1 $drain_column 17.46 v
    sense_pair_via1 4.71 17.46 v
    sense_pair metal2 3.61 14.44 3.81 [expr {$high + 0.185}]
    sense_pair metal2 3.58 17.33 4.84 17.59

    # The drains climb over the upper gate strap on metal3 rather than metal2.
    foreach column [list $drain_column [expr {14.0 - $drain_column}]] {
        sense_via2 $column 17.46
        rect metal3 [expr {$column - 0.165}] $high [expr {$column + 0.165}] 17.625
    }
    set right_gate [expr {14.0 - $gate_column}]
    set right_drain [expr {14.0 - $drain_column}]
    foreach {column level} [list $gate_column $low $drain_column $high $right_drain $high $right_gate $low \
                                $shield_column $middle [expr {14.0 - $shield_column}] $middle 2.45 $middle 11.55 $middle] {
        sense_via2 $column $level
    }
    rect metal3 [expr {$gate_column - 0.165}] [expr {$low - 0.165}] [expr {$twist + 0.15}] [expr {$low + 0.165}] ;# q
    rect metal3 [expr {$twist - 0.15}] [expr {$low - 0.165}] [expr {$twist + 0.15}] [expr {$high + 0.165}]
    rect metal3 [expr {$twist - 0.15}] [expr {$high - 0.165}] [expr {$right_drain + 0.165}] [expr {$high + 0.165}]
    rect metal3 [expr {$drain_column - 0.165}] [expr {$high - 0.165}] [expr {$twist - 0.55}] [expr {$high + 0.165}] ;# qb
    rect metal3 [expr {$twist + 0.55}] [expr {$low - 0.165}] [expr {$right_gate + 0.165}] [expr {$low + 0.165}]
    rect metal3 2.285 [expr {$middle - 0.28}] [expr {$twist - 0.45}] [expr {$middle + 0.28}] ;# vss
    rect metal3 [expr {$twist + 0.45}] [expr {$middle - 0.28}] 11.715 [expr {$middle + 0.28}]

    # qb crosses the jog of q square on, along the middle level.
    set bridge {-0.79 0.79}
    lassign $bridge left right
    sense_via3 [expr {$twist + $left}] $high
    sense_via3 [expr {$twist + $right}] $low
    rect metal4 [expr {$twist + $left - 0.165}] [expr {$middle - 0.165}] [expr {$twist + $left + 0.165}] [expr {$high + 0.165}]
    rect metal4 [expr {$twist + $left - 0.165}] [expr {$middle - 0.165}] [expr {$twist + $right + 0.165}] [expr {$middle + 0.165}]
    rect metal4 [expr {$twist + $right - 0.165}] [expr {$low - 0.165}] [expr {$twist + $right + 0.165}] [expr {$middle + 0.165}]

    # OUTPUT COLUMNS
    # q and qb drop to the write block on metal3 either side of a vss column.
    foreach column {6.0 8.0} {
        rect metal3 [expr {$column - 0.15}] 1.535 [expr {$column + 0.15}] $low
    }
    foreach level {0.64 9.74} {
        sense_via1 7.0 $level v
        sense_via2 7.0 $level
    }
    rect metal2 6.86 0 7.14 1.885
    rect metal3 6.85 0.475 7.15 [expr {$low - 0.5}]

    # RESET GATES
    rect metal1 4.785 16.815 9.215 17.045 ;# fire
    sense_via1 7.0 16.93
    sense_vwire metal2 7.0 16.77 18.9
    sense_via2 7.0 18.9
    rect metal3 1.585 18.735 12.415 19.065
    sense_via2 12.25 18.9

    # PMOS SOURCES
    foreach {column bottom} {4.15 18.25 5.15 17.67 5.77 17.67} {
        sense_pair metal1 [expr {$column - 0.115}] $bottom [expr {$column + 0.115}] 18.40
    }
    foreach column {5.78 8.22 9.625 10.625} {
        rect metal1 [expr {$column - 0.115}] 18.88 [expr {$column + 0.115}] 19.13
    }

    # PRECHARGE
    foreach column {6.22 6.78 7.22 7.78} {
        sense_via1 $column 19.63 v
    }
    sense_pair metal2 6.09 19.5 6.91 19.76
    foreach column {6.0 7.0 8.0} {
        rect metal1 [expr {$column - 0.145}] 20.335 [expr {$column + 0.145}] 20.99
    }

    # SAE BUFFER
    rect metal1 9.04 19.755 9.99 19.985 ;# sae
    sense_via1 9.2 19.87
    sense_vwire metal2 9.2 19.71 21.68
    sense_via1 9.2 21.52
    rect metal1 9.70 21.65 9.99 21.80
    sense_via1 10.065 19.34 v ;# sae_n
    sense_via1 10.065 22.40 v
    sense_vwire metal2 10.065 19.18 22.56
    rect metal2 9.965 21.17 10.975 21.43
    sense_via1 10.845 20.71
    sense_via1 10.845 21.92
    sense_vwire metal2 10.845 20.55 22.08
    sense_via1 11.065 19.76 v ;# fire
    rect metal2 10.935 19.63 12.35 19.89
    sense_via1 11.065 22.61 v
    rect metal2 10.935 22.48 12.35 22.74
    rect metal1 9.51 22.61 9.74 23.17
    rect metal1 10.51 23.03 10.74 23.17

    # BODY DRIVER WIRING
    foreach column {3.04 3.60} {
        rect metal1 [expr {$column - 0.115}] 23.65 [expr {$column + 0.115}] 23.84
    }
    sense_via1 2.6 24.05 v ;# body
    rect metal2 1.65 23.89 2.73 24.21
    sense_via2 2.6 24.20
    rect metal3 2.435 24.0 2.765 24.6
    sense_via1 4.04 24.05 v ;# kick
    sense_via1 4.04 26.21 v
    sense_vwire metal2 4.04 22.945 26.37
    rect metal2 3.47 22.945 4.14 23.205
    sense_via2 3.6 23.075
    rect metal3 3.3 22.8 3.9 23.35
    sense_via3 3.6 23.075
    rect metal4 3.44 22.9 3.76 25.2
    rect metal1 3.675 24.68 3.965 25.565 ;# bpulse
    rect metal1 3.485 26.42 3.715 26.56 ;# vddb

    # MIM CONNECTIONS
    rect metal4 4.41 25.4 6.6 25.8 ;# body
    sense_via1 11.2 23.41
    sense_via2 11.2 23.41

    # PORT LABELS
    foreach {name y1 y2} $lines {
        port $name metal1 0.75 [expr {($y1 + $y2) / 2.0}]
    }
    foreach {name column} {bl 4.0 q 6.0 qb 8.0 blr 10.0} {
        port $name metal2 $column 0.2
    }
}
