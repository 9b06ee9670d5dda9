#!/usr/bin/env tclsh
# Usage: netlist_spice.tcl <mapped.v> <kit cells .spice> <out.spice>

if {[llength $argv] != 3} {
    puts stderr "usage: netlist_spice.tcl mapped.v kit_cells.spice out.spice"
    exit 2
}
lassign $argv verilog_file kit_file spice_file

set subckt hembi_seq
set ports {vdd vss clk_32k clk en srf cs we}
foreach {name width} {addr 4 din 16} {
    for {set i 0} {$i < $width} {incr i} { lappend ports $name$i }
}
lappend ports clk_req ready
for {set i 0} {$i < 16} {incr i} { lappend ports row_sel$i }
lappend ports act wr burst ref_en
for {set i 0} {$i < 16} {incr i} { lappend ports din_q$i }

set supply {VPWR vdd VPB vdd VGND vss VNB vss}

proc fail {message} {
    puts stderr "netlist_spice: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Bus bits lose their brackets (addr[3] becomes addr3), and any other
# character that SPICE would take as a separator becomes an underscore.
proc node_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} { set name [string range $name 1 end] }
    regsub {\[([0-9]+)\]$} $name {\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# KIT CELL PORTS
set kit_text [string map {"\n+" " "} [read_text $kit_file]]
foreach line [split $kit_text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set cell_pins($cell) [regexp -all -inline {\S+} $pins]
    }
}
if {![array size cell_pins]} { fail "no .subckt found in $kit_file" }

# NETLIST STATEMENTS
set text [read_text $verilog_file]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text

set instances {}
set names {}
foreach statement [split $text \;] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} continue
    set keyword [lindex [split $statement] 0]
    switch -glob -- $keyword {
        module - input - output - wire - endmodule {}
        assign { fail "direct connection left in netlist: $statement" }
        sky130_fd_sc_hd__* {
            if {![regexp {^(\S+) (\\\S+ |\S+) ?\((.*)\)$} $statement -> cell instance body]} {
                fail "cannot parse instance: $statement"
            }
            if {![info exists cell_pins($cell)]} { fail "cell $cell not in $kit_file" }
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
                if {[regexp {'} $net]} { fail "constant on $cell $instance .$pin" }
                dict set pins $pin [node_name $net]
            }
            lappend instances [list $cell [node_name $instance] $pins]
        }
        default { fail "unexpected statement: $statement" }
    }
}
if {![llength $instances]} { fail "no kit cells in $verilog_file" }

# WRITE
set output [list ".subckt $subckt [join $ports]"]
set used {}
foreach item $instances {
    lassign $item cell instance pins
    set line "X$instance"
    foreach pin $cell_pins($cell) {
        if {[dict exists $supply $pin]} {
            set net [dict get $supply $pin]
        } elseif {[dict exists $pins $pin]} {
            set net [dict get $pins $pin]
            dict set used $net 1
        } else {
            set net nc_${instance}_$pin
        }
        append line " $net"
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $cell_pins($cell)} { fail "$cell has no pin $pin" }
    }
    lappend output "$line $cell"
}
foreach port [lrange $ports 2 end] {
    if {![dict exists $used $port]} { fail "port $port is not connected" }
}
lappend output ".ends"

set channel [open $spice_file w]
puts $channel [join $output \n]
close $channel
puts "netlist_spice: [llength $instances] cells written to $spice_file"
