# Run from the project root: magic -dnull -noconsole -rcfile $MAGICRC layout/column.tcl
set here [file dirname [file normalize [info script]]]
foreach block {common array write sense} {
    source [file join $here $block.tcl]
}

# FLOORPLAN
# Blocks stack from the array up, 1 um apart. The margins either side of the column carry the
# supply straps on metal2.
set column_gap 1.0
set column_vss_strap {0.3 0.9}
set column_vdd_strap {13.1 13.7}
set column_array_y 0.0
set column_write_y [expr {$column_array_y + [array_height] + $column_gap}]
set column_sense_y [expr {$column_write_y + $write_height + $column_gap}]
set column_top [expr {$column_sense_y + $sense_height}]

drc off
cellname rename (UNNAMED) hembi_column

# BLOCKS
draw_array 0 $column_array_y
draw_write 0 $column_write_y
draw_sense 0 $column_sense_y

# JOINS ACROSS THE GAPS
origin 0 0
foreach x {4.0 10.0} {
    rect metal2 [expr {$x - 0.15}] [expr {$column_write_y - $column_gap}] [expr {$x + 0.15}] $column_write_y
}
foreach x {4.0 6.0 8.0 10.0} {
    rect metal2 [expr {$x - 0.15}] [expr {$column_sense_y - $column_gap}] [expr {$x + 0.15}] $column_sense_y
}

# SUPPLY STRAPS
# One via1 array on every rail that a block labels, from the rail lists below (block y, rail).
proc column_strap {strap rails} {
    lassign $strap x1 x2
    set low 1e9
    set high -1e9
    foreach {base rail} $rails {
        lassign $rail y1 y2
        set y1 [expr {$base + $y1}]
        set y2 [expr {$base + $y2}]
        rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    rect metal2 $x1 $low $x2 $high
}
column_strap $column_vss_strap [list $column_array_y $array_rail \
    $column_write_y $write_vss_low $column_write_y $write_vss_high \
    {*}[concat {*}[lmap rail $sense_vss_rails {list $column_sense_y $rail}]]]
column_strap $column_vdd_strap [list $column_write_y $write_vdd \
    {*}[concat {*}[lmap rail $sense_vdd_rails {list $column_sense_y $rail}]]]

# OUTPUT
file mkdir build/layout
gds write build/layout/hembi_column.gds
quit -noprompt
