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
    return [list ".param delta=0" "vq q 0 {0.9 + delta - $trip}" "vqb qb 0 0.9" "vd d 0 0.9" "vdb db 0 0.9" \
        ".control" "let low = -0.06" "let high = 0.06" "let steps = 11" "let tstep = 1e-9" \
        "let tmax = 1e-9" "let tend = 10e-9" "let tdecide = 9e-9" "set positive = q" "set negative = qb" ".endc"]
}

# Each pulse is {start width level}, with 10 ns edges centred on start and start + width, so its
# charge is exactly width x level.
proc pulse_points {pulses} {
    set points "0 0"
    foreach pulse $pulses {
        lassign $pulse start width level
        set end [expr {$start + $width}]
        append points " [expr {$start - 5e-9}] 0 [expr {$start + 5e-9}] $level [expr {$end - 5e-9}] $level [expr {$end + 5e-9}] 0"
    }
    return $points
}

# Branch: {name idle burst tick}, in amperes. The idle current flows throughout, the burst
# current for 1 us from 12 us and the tick current for 0.1 us at 31 us and 41 us. The request
# (pulses of {start width}) is high from 12 us for 3 us. Windows: burst 10 to 20 us, ticks 30 to
# 32 us and 40 to 42 us, idle 50 to 60 us, in a period of 100 us.
proc energy_deck {branches extra {options {}}} {
    set stop 65e-6
    set request {{12e-6 3e-6}}
    set ticks {{30e-6 32e-6} {40e-6 42e-6}}
    foreach {key value} $options {
        switch $key {
            stop {set stop $value}
            request {set request $value}
            ticks {set ticks $value}
        }
    }
    set lines [list "vsupply supply 0 1.8" "vrequest request 0 pwl([pulse_points [lmap pulse $request {concat $pulse 1.8}]])"]
    set names {}
    foreach branch $branches {
        lassign $branch name idle burst tick
        set pulses [list [list 12e-6 1e-6 $burst] [list 31e-6 0.1e-6 $tick] [list 41e-6 0.1e-6 $tick]]
        lappend lines "$name supply n$name 0" "i${name}idle n$name 0 $idle" "i${name}pulse n$name 0 pwl([pulse_points $pulses])"
        lappend names $name
    }
    set starts [lmap window $ticks {lindex $window 0}]
    set stops [lmap window $ticks {lindex $window 1}]
    lappend lines ".control" "tran 10n $stop 0 10n" "let supply_volts = 1.8" "let period = 100e-6" \
        "let burst_start = 10e-6" "let burst_stop = 20e-6" "compose tick_start values $starts" \
        "compose tick_stop values $stops" "let idle_start = 50e-6" "let idle_stop = 60e-6" \
        "set supplies = ( [concat $names $extra] )" "set request = request" ".endc"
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

# Wordlines over cycles of 50 ns. Cycle c selects row (5c + 3) mod 16, which rises to 1.8 V
# 10 ns into the cycle for 20 ns. Each glitch is {cycle row level start_ns}: a pulse to level,
# 0.5 ns up, 1 ns flat and 0.5 ns down, start_ns into the cycle (3 ns by default). Options:
# listed (the cycles given in cycle_starts, all by default), drop (a wordline left out of the
# deck) and stop (the run's end, in seconds).
proc wordlines_deck {cycles glitches {options {}}} {
    set listed {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {lappend listed $cycle}
    set drop -1
    set stop [expr {$cycles * 50e-9}]
    foreach {key value} $options {
        switch $key {
            listed {set listed $value}
            drop {set drop $value}
            stop {set stop $value}
        }
    }
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        if {$row == $drop} continue
        set pulses {}
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            if {$row == (5 * $cycle + 3) % 16} {
                lappend pulses [list [expr {$cycle * 50e-9 + 10e-9}] 1.8 20e-9]
            }
        }
        foreach glitch $glitches {
            lassign $glitch cycle at level start
            if {$start eq ""} {set start 3}
            if {$at == $row} {lappend pulses [list [expr {$cycle * 50e-9 + $start * 1e-9}] $level 1e-9]}
        }
        set points "0 0"
        foreach pulse [lsort -real -index 0 $pulses] {
            lassign $pulse start level flat
            append points " $start 0 [expr {$start + 0.5e-9}] $level [expr {$start + 0.5e-9 + $flat}] $level [expr {$start + 1e-9 + $flat}] 0"
        }
        lappend lines "vwl$row wl$row 0 pwl($points)"
    }
    set starts [lmap cycle $listed {expr {$cycle * 50e-9}}]
    lappend lines ".control" "tran 10p $stop" "let period = 50e-9" {set wlprefix = "wl"} \
        "compose cycle_starts values $starts" ".endc"
    return $lines
}

# The line switch control (link) and the settling timer (timer), each a list of {time level}
# steps from 0 V, with ref_en's rise after the sleep at 1 us and the run ending at 3 us.
# Options: drop (link or timer left out of the deck) and on (t_on, in seconds).
proc reconnect_deck {link timer {options {}}} {
    set drop ""
    set on 1e-6
    foreach {key value} $options {
        switch $key {
            drop {set drop $value}
            on {set on $value}
        }
    }
    set lines {}
    if {$drop ne "link"} {lappend lines [pwl_steps link 0 $link]}
    if {$drop ne "timer"} {lappend lines [pwl_steps timer 0 $timer]}
    lappend lines ".control" "tran 10p 3u 0 1n" "let vh = 0.9" "let empty_v = 0.18" "let t_on = $on" \
        {set linknode = "link"} {set timernode = "timer"} ".endc"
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
