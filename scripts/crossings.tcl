#!/usr/bin/env tclsh
# Runs each block's shortest bench once at the crossings of the specification's ranges and
# writes doc/crossings.md from the rows that the runs print.
# usage: crossings.tcl OUT_FOLDER DOC_FILE [--table]
# --table writes the table again from the runs already in OUT_FOLDER, without running them.
package require csv

set config crossings/hembi_crossings.toml
set corners {ss_cold_passives_low ff_hot_low_supply ff_hot_passives_high}
set benches {access refstart offset}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

if {[llength $argv] ni {2 3} || ([llength $argv] == 3 && [lindex $argv 2] ne "--table")} {
    fail "usage: crossings.tcl OUT_FOLDER DOC_FILE \[--table\]"
}
lassign $argv out doc table_only
set table_only [expr {$table_only eq "--table"}]
file mkdir $out

# RUNS
# Each run is started in the background and its status read back, so the runs share the cores.
set jobs {}
foreach bench $benches {
    foreach corner $corners {
        set folder [file join $out $bench.$corner]
        set log $folder.log
        set options {}
        # The offset deck asks for the statistical models, which signoff turns on only with samples.
        # Three show that the latch decides inside the bisection bounds at the crossing; the sigma
        # of the specification is the typical corner's 30 samples.
        if {$bench eq "offset"} {set options {--samples 3}}
        set command [list signoff sim $config $bench --corner $corner {*}$options --out $folder]
        if {$table_only} {
            lappend jobs [list $bench $corner $folder $log {}]
        } else {
            lappend jobs [list $bench $corner $folder $log [open |[concat $command [list 2>@1]] r]]
        }
    }
}
set broken {}
foreach job $jobs {
    lassign $job bench corner folder log channel
    if {$table_only} {
        # A run that failed printed an unmet row or an error and no "met" line for some row.
        if {![file exists $log]} {fail "no run in $folder"}
        set file [open $log]
        set text [read $file]
        close $file
        if {[regexp -line {^row .*(missed|not measured)|^ngspice: Error|SIGNOFF ERROR} $text]} {lappend broken "$bench at $corner"}
        continue
    }
    set text [read $channel]
    set failed [catch {close $channel}]
    set file [open $log w]
    puts -nonewline $file $text
    close $file
    if {$failed} {lappend broken "$bench at $corner"}
}

# TABLE
set rows {}
foreach job $jobs {
    lassign $job bench corner folder log
    set values [file join $folder spec values.csv]
    if {![file exists $values]} {
        lappend rows [list $bench $corner "no figure" "" "the run wrote no values (see $log)"]
        continue
    }
    set channel [open $values r]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {fail "unexpected header in $values: $header"}
    set count 0
    while {[gets $channel line] >= 0} {
        lassign [csv::split $line] row where value unit netlist
        # A sampled row's place reads "CORNER, sigma of N samples".
        if {[lindex [split $where ,] 0] ne $corner} continue
        lappend rows [list $bench $corner $row $value $unit]
        incr count
    }
    close $channel
    if {$count == 0} {lappend rows [list $bench $corner "no figure" "" "no row at this corner (see $log)"]}
}

set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain netlist benches]] ne "" ? " with uncommitted changes to netlist/ or benches/" : ""}]
set channel [open $doc w]
puts $channel "# Crossing runs"
puts $channel ""
puts $channel "This file is written by scripts/crossings.tcl (`make crossings`) from its own runs of signoff sim on crossings/hembi_crossings.toml, at commit $commit$dirty. Each bench ran once at each crossing, with the drawn column extracted and the blocks around it as schematics. The offset bench ran three mismatch samples, so its sigma says only that the latch decides inside the bisection bounds there. Every locked limit applies here as at the corners."
if {$table_only} {puts $channel "" ; puts $channel "The table was written again (crossings.tcl --table) from the runs already in [file tail $out]/, without running them anew."}
puts $channel ""
puts $channel "| Crossing | Process | Supply (V) | Temperature (C) | Passives |"
puts $channel "| --- | --- | --- | --- | --- |"
puts $channel "| ss_cold_passives_low | ss | 1.62 | 0 | res and cap low |"
puts $channel "| ff_hot_low_supply | ff | 1.62 | 70 | typical |"
puts $channel "| ff_hot_passives_high | ff | 1.98 | 70 | res and cap high |"
puts $channel ""
puts $channel "| Bench | Crossing | Row | Figure | Unit |"
puts $channel "| --- | --- | --- | --- | --- |"
foreach row $rows {puts $channel "| [join $row { | }] |"}
if {[llength $broken]} {
    puts $channel ""
    puts $channel "Runs that ended in an error or with an unmet row: [join $broken {, }]."
}
close $channel
puts "crossings: wrote $doc"
if {[llength $broken]} {fail "runs with an error or an unmet row: [join $broken {, }]"}
