#!/usr/bin/env tclsh
# Runs the measurement blocks of benches/measure on waveforms with known answers.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build tests]
file mkdir $work

# WAVEFORM DECKS
proc pwl_steps {name level0 steps} {
    # steps: list of {time level}; 100 ps edges
    set points "0 $level0"
    set level $level0
    foreach step $steps {
        lassign $step time next
        append points " [expr {$time - 50e-12}] $level [expr {$time + 50e-12}] $next"
        set level $next
    }
    return "v$name $name 0 pwl($points)"
}

proc reads_deck {words slow wrong {options {}}} {
    set lines {}
    set drop -1
    set listed $words
    foreach {key value} $options {
        if {$key eq "drop"} {set drop $value}
        if {$key eq "words"} {set listed $value}
    }
    set reads [llength $words]
    for {set row 0} {$row < 16} {incr row} {
        set steps {}
        for {set read 0} {$read < $reads} {incr read} {
            if {$row == 5 + ($read % 2)} {
                set start [expr {$read * 50e-9 + 10e-9}]
                lappend steps [list $start 1.8] [list [expr {$start + 20e-9}] 0]
            }
        }
        lappend lines [pwl_steps wl$row 0 $steps]
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        if {$bit == $drop} continue
        set first [expr {([lindex $words 0] >> $bit) & 1}]
        set level [expr {1.8 * (1 - $first)}]
        set steps {}
        for {set read 0} {$read < $reads} {incr read} {
            set value [expr {([lindex $words $read] >> $bit) & 1}]
            foreach item $wrong {
                if {[lindex $item 0] == $read && [lindex $item 1] == $bit} {set value [expr {1 - $value}]}
            }
            set delay 3.0e-9
            foreach item $slow {
                if {[lindex $item 0] == $read && [lindex $item 1] == $bit} {set delay [expr {[lindex $item 2] * 1e-9}]}
            }
            lappend steps [list [expr {$read * 50e-9 + 10e-9 + $delay}] [expr {1.8 * $value}]]
        }
        lappend lines [pwl_steps dout$bit $level $steps]
    }
    set starts {}
    for {set read 0} {$read < $reads} {incr read} {lappend starts [expr {$read * 50e-9}]}
    lappend lines ".control" "tran 10p [expr {$reads * 50e-9 + 10e-9}]" "let vh = 0.9" "let period = 50e-9" \
        {set wlprefix = "wl"} "let timed = 1" "compose read_starts values $starts" "compose expected_words values $listed" ".endc"
    return $lines
}

proc bisect_deck {trip} {
    return [list ".param delta=0" "vd d 0 {0.9 + delta - $trip}" "vdb db 0 0.9" \
        ".control" "let low = -0.06" "let high = 0.06" "let steps = 11" "let tstep = 1e-9" \
        "let tmax = 1e-9" "let tend = 10e-9" "let tdecide = 9e-9" ".endc"]
}

proc energy_deck {branches extra {stop 120e-6}} {
    set lines [list "vsupply supply 0 1.8"]
    set names {}
    foreach branch $branches {
        lassign $branch name current width
        lappend lines "$name supply n$name 0" "i$name n$name 0 pwl(0 0 10u 0 10.01u $current [expr {10.01e-6 + $width}] $current [expr {10.02e-6 + $width}] 0)"
        lappend names $name
    }
    lappend lines ".control" "tran 10n $stop 0 10n" "let window_start = 5e-6" "let window_stop = 105e-6" \
        "let supply_volts = 1.8" "set supplies = ( [concat $names $extra] )" ".endc"
    return $lines
}

proc wake_deck {word valid options} {
    set lines [list [pwl_steps en 0 {{100e-9 1.8}}]]
    if {"noready" ni $options} {lappend lines [pwl_steps ready 0 {{612e-9 1.8}}]} else {lappend lines "vready ready 0 0"}
    lappend lines "vclk clk 0 pulse(0 1.8 0 100p 100p 24.9n 50n)"
    for {set bit 0} {$bit < 16} {incr bit} {
        set value [expr {($word >> $bit) & 1}]
        lappend lines [pwl_steps dout$bit [expr {1.8 * (1 - $value)}] [list [list $valid [expr {1.8 * $value}]]]]
    }
    lappend lines ".control" "tran 100p 1.2u" "let vh = 0.9" "let period = 50e-9" "let expected_word = $word" ".endc"
    return $lines
}

# CASES
set cases {}
proc case {name file deck expected} {
    lappend ::cases [list $name $file $deck $expected]
}
source [file join $here cases measure_cases.tcl]

proc figures {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

cd $work
set passed 0
set failed 0
foreach item $cases {
    lassign $item name file deck expected
    set path [file join $work $name.sp]
    set out [open $path w]
    puts $out "$name"
    puts $out [join $deck "\n"]
    puts $out ".include [file join $root benches measure $file]"
    puts $out ".end"
    close $out
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        # ngspice reports failed measures on stderr and may exit non-zero; the figures decide
    }
    set found [figures $log]
    set problems {}
    foreach want $expected {
        set figure [lindex $want 0]
        if {[lindex $want 1] eq "absent"} {
            if {[dict exists $found $figure]} {lappend problems "$figure printed ([dict get $found $figure]), expected none"}
        } elseif {![dict exists $found $figure]} {
            lappend problems "$figure missing"
        } elseif {abs([dict get $found $figure] - [lindex $want 1]) > [lindex $want 2]} {
            lappend problems "$figure = [dict get $found $figure], expected [lindex $want 1]"
        }
    }
    if {[llength $problems]} {
        incr failed
        puts "FAIL $name: [join $problems {; }]"
    } else {
        incr passed
        puts "ok   $name"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
