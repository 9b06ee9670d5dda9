# ORIGIN
# Coordinates are in um from the origin that a block's procedure sets, so a block can be placed
# anywhere in the column.
set ::origin_x 0.0
set ::origin_y 0.0

proc origin {x y} {
    set ::origin_x $x
    set ::origin_y $y
}

proc at_x {x} {return [format %.3fum [expr {$::origin_x + $x}]]}
proc at_y {y} {return [format %.3fum [expr {$::origin_y + $y}]]}

# PAINT
proc rect {layer x1 y1 x2 y2} {
    box [at_x $x1] [at_y $y1] [at_x $x2] [at_y $y2]
    paint $layer
}

# A square cut of the given type, centred on (x, y), with its own size.
proc cut {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# LABELS
# A port label on the given layer at (x, y). A small square of that layer is painted under
# it, so that the label always sits on a drawn shape of the cell being drawn.
proc port {name layer x y} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    box [at_x $x] [at_y $y] [at_x $x] [at_y $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# DEVICES
# Places one of the kit's device generators with its lower left corner at (x, y) and returns
# the instance name. The arguments after the instance name are the generator's parameters.
proc device {generator name x y args} {
    box [at_x $x] [at_y $y] [at_x $x] [at_y $y]
    magic::gencell sky130::$generator $name {*}$args
    return $name
}
