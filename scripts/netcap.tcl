#!/usr/bin/env tclsh
# Prints the capacitance that a netlist's capacitors put on each named net of one subcircuit.
# usage: netcap.tcl NETLIST SUBCKT NET [NET ...]
# Each capacitor with a terminal on the net counts once at its full value, so a coupling
# capacitor to another net counts on both. A net that devices use but no capacitor touches reads
# 0 fF. A missing file or subcircuit, a net that nothing in the subcircuit uses, or a capacitor
# value that can't be read is an error.

proc fail {message} {
    puts stderr "netcap: $message"
    exit 1
}

proc farads {text} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([afpnum]?)f?$} $text -> number prefix]} {
        fail "can't read the capacitor value '$text'"
    }
    set factor 1.0
    if {$prefix ne ""} {set factor [dict get $scale [string tolower $prefix]]}
    return [expr {$number * $factor}]
}

if {[llength $argv] < 3} {
    fail "usage: netcap.tcl NETLIST SUBCKT NET \[NET ...\]"
}
set nets [lassign $argv path subckt]
if {![file readable $path]} {fail "can't read $path"}
set handle [open $path]
set text [read $handle]
close $handle

# JOIN CONTINUATION LINES
set lines {}
foreach line [split $text "\n"] {
    if {[string index $line 0] eq "+" && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# FIND THE SUBCIRCUIT
set inside 0
set found 0
set used {}
set total {}
foreach net $nets {dict set total [string tolower $net] 0.0}
foreach line $lines {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
    set first [lindex $words 0]
    if {$first eq ".subckt"} {
        set inside [expr {[lindex $words 1] eq [string tolower $subckt]}]
        if {$inside} {
            set found 1
            foreach port [lrange $words 2 end] {dict set used $port 1}
        }
        continue
    }
    if {$first eq ".ends"} {
        set inside 0
        continue
    }
    if {!$inside} continue
    foreach word [lrange $words 1 end] {dict set used $word 1}
    if {[string index $first 0] eq "c"} {
        if {[llength $words] < 4} {fail "can't read the capacitor line '$line'"}
        lassign $words name plus minus value
        set farad [farads $value]
        foreach net [lsort -unique [list $plus $minus]] {
            if {[dict exists $total $net]} {
                dict set total $net [expr {[dict get $total $net] + $farad}]
            }
        }
    }
}
if {!$found} {fail "no subcircuit $subckt in $path"}

# FIGURES
foreach net $nets {
    set key [string tolower $net]
    if {![dict exists $used $key]} {fail "no net $net in $subckt"}
    puts [format "%s_wire_ff = %.4g" $key [expr {[dict get $total $key] * 1e15}]]
}
