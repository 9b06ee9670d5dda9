#!/usr/bin/env tclsh
# Runs scripts/netcap.tcl on netlists with known answers and on broken inputs.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts netcap.tcl]
set cases [file join $here cases]
set failures 0

proc run {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

proc expect {name result status pattern} {
    global failures
    lassign $result got output
    if {($got != 0) != $status || ![regexp -- $pattern $output]} {
        puts "FAIL $name: status $got, output '$output'"
        incr failures
    } else {
        puts "ok   $name"
    }
}

# KNOWN ANSWERS
set column [file join $cases netcap_column.spice]
set result [run $column hembi_column bl blr d db]
expect "bitline sums both orders and a coupling" $result 0 {bl_wire_ff = 2.5\n}
expect "reference line with a continued value" $result 0 {blr_wire_ff = 2.5\n}
expect "atto prefix" $result 0 {d_wire_ff = 0.75\n}
expect "net with no capacitor reads zero" $result 0 {db_wire_ff = 0$}
expect "other subcircuit left out" [run $column other bl] 0 {^bl_wire_ff = 100$}

# BROKEN INPUTS
expect "missing file" [run [file join $cases nofile.spice] hembi_column bl] 1 {can't read}
expect "missing subcircuit" [run $column nothere bl] 1 {no subcircuit}
expect "missing net" [run $column hembi_column wl0] 1 {no net wl0}
expect "garbled value" [run [file join $cases netcap_garbled.spice] hembi_column bl] 1 {can't read the capacitor value}
expect "no nets asked" [run $column hembi_column] 1 {usage}

if {$failures} {
    puts "$failures netcap cases failed"
    exit 1
}
puts "all netcap cases passed"
