# Known-answer cases for the measurement blocks in benches/measure.
# Each case: name, measurement file, deck lines (built by the procs in test_measure.tcl),
# and the figures expected, as {name value tolerance}, or {name absent}.

# READ CHECK
# Two reads of 0xAAAA then 0x5555, every bit toggles in the second read.
# slowest bit: {read bit delay_ns}; the other bits take 3.0 ns.
case reads_worst_second reads.ctl [reads_deck {43690 21845} {{0 3 4.2} {1 9 4.7}} {}] {
    {errors 0 0} {read_ns 4.7 0.02}
}
case reads_worst_first reads.ctl [reads_deck {43690 21845} {{0 3 4.2} {1 9 3.9} {1 2 4.6}} {}] {
    {errors 0 0} {read_ns 4.6 0.02}
}
# Three reads; the data of read 1 has bits 4 and 5 wrong, read 2 has bit 0 wrong. Word errors: 2.
case reads_word_errors reads.ctl [reads_deck {43690 21845 43690} {} {{1 4} {1 5} {2 0}}] {
    {errors 2 0} {read_ns absent}
}
case reads_missing_bit reads.ctl [reads_deck {43690 21845} {} {} {drop 7}] {
    {errors absent} {read_ns absent}
}
case reads_short_word_list reads.ctl [reads_deck {43690 21845} {} {} {words 43690}] {
    {errors absent} {read_ns absent}
}

# OFFSET BISECTION
# d - db = delta - trip, so the decision flips at delta = trip.
case bisect_positive bisect.ctl [bisect_deck 0.0123] {{offset_mv 12.3 0.1}}
case bisect_negative bisect.ctl [bisect_deck -0.0217] {{offset_mv -21.7 0.1}}
case bisect_no_flip bisect.ctl [bisect_deck 0.2] {{offset_mv absent}}

# SELF-REFRESH POWER
# Branch va: 10 nA idle, 2 uA for 1 us in the burst. Branch vb: 5 nA idle, 1 uA for 0.1 us in
# each tick. At 1.8 V the burst window holds 3.87 pJ, each tick window 0.234 pJ, and 27 nW over
# the 86 us outside the windows adds 2.322 pJ, so 6.66 pJ in 100 us.
case energy_known energy.ctl [energy_deck {{va 10e-9 2e-6 0} {vb 5e-9 0 1e-6}} {}] {
    {energy_va_pj 3.78 0.002} {energy_vb_pj 0.09 0.001} {energy_burst_pj 3.87 0.002}
    {tick1_pj 0.234 0.001} {tick2_pj 0.234 0.001} {idle_va_nw 18 0.01} {idle_vb_nw 9 0.01}
    {idle_nw 27 0.01} {power_uw 0.0666 0.0001}
}
# Doubling one term must move that term alone, so a wrong window or a lost factor shows.
case energy_burst_doubled energy.ctl [energy_deck {{va 10e-9 4e-6 0} {vb 5e-9 0 1e-6}} {}] {
    {energy_va_pj 7.38 0.002} {energy_burst_pj 7.47 0.002} {tick1_pj 0.234 0.001}
    {idle_nw 27 0.01} {power_uw 0.1026 0.0001}
}
case energy_idle_doubled energy.ctl [energy_deck {{va 20e-9 2e-6 0} {vb 10e-9 0 1e-6}} {}] {
    {energy_va_pj 3.96 0.002} {energy_burst_pj 4.14 0.002} {tick1_pj 0.288 0.001}
    {tick2_pj 0.288 0.001} {idle_nw 54 0.01} {power_uw 0.0936 0.0001}
}
case energy_missing_branch energy.ctl [energy_deck {{va 10e-9 2e-6 0}} {vmissing}] {
    {energy_va_pj absent} {idle_nw absent} {power_uw absent}
}
case energy_run_too_short energy.ctl [energy_deck {{va 10e-9 2e-6 0}} {} {stop 55e-6}] {
    {energy_va_pj absent} {power_uw absent}
}
case energy_windows_overlap energy.ctl [energy_deck {{va 10e-9 2e-6 0}} {} {ticks {{18e-6 22e-6} {40e-6 42e-6}}}] {
    {energy_va_pj absent} {power_uw absent}
}
case energy_burst_past_window energy.ctl [energy_deck {{va 10e-9 2e-6 0}} {} {request {{12e-6 9e-6}}}] {
    {energy_va_pj absent} {power_uw absent}
}
case energy_awake_in_tick energy.ctl [energy_deck {{va 10e-9 2e-6 0}} {} {request {{12e-6 3e-6} {30.5e-6 1e-6}}}] {
    {energy_va_pj absent} {power_uw absent}
}
case energy_awake_between_windows energy.ctl [energy_deck {{va 10e-9 2e-6 0}} {} {request {{12e-6 3e-6} {45e-6 1e-6}}}] {
    {energy_va_pj absent} {power_uw absent}
}

# FIRST CORRECT READ
# Enable at 100 ns, ready at 612 ns, the word appears on dout at the given time.
case wake_first_cycle wake.ctl [wake_deck 23130 700e-9 {}] {{wake_ns 650 0.5}}
case wake_later_cycle wake.ctl [wake_deck 23130 760e-9 {}] {{wake_ns 700 0.5}}
case wake_never wake.ctl [wake_deck 23130 2e-6 {}] {{wake_ns absent}}
case wake_no_ready wake.ctl [wake_deck 23130 700e-9 {noready}] {{wake_ns absent}}

# UNSELECTED WORDLINES
# Four cycles of 50 ns, one row selected in each at 1.8 V; glitches are {cycle row level}.
case wordlines_known wordlines.ctl [wordlines_deck 4 {{2 9 0.13}}] {
    {wl_unselected_v 0.13 0.001} {wl_selected_min_v 1.8 0.001}
}
# A 20 mV glitch within 1 mV, so half or twice the level fails.
case wordlines_small wordlines.ctl [wordlines_deck 4 {{1 0 0.02}}] {
    {wl_unselected_v 0.02 0.001}
}
case wordlines_none wordlines.ctl [wordlines_deck 4 {}] {
    {wl_unselected_v 0 0.001}
}
# Unequal glitches in two cycles, the larger later, then earlier.
case wordlines_larger_later wordlines.ctl [wordlines_deck 4 {{0 12 0.09} {3 1 0.15}}] {
    {wl_unselected_v 0.15 0.001}
}
case wordlines_larger_earlier wordlines.ctl [wordlines_deck 4 {{0 12 0.15} {3 1 0.09}}] {
    {wl_unselected_v 0.15 0.001}
}
# Unequal glitches in one cycle (row 8 is selected in cycle 1), the larger on a lower row
# than the selected one, then on a higher row.
case wordlines_same_cycle_low wordlines.ctl [wordlines_deck 4 {{1 2 0.17} {1 14 0.11}}] {
    {wl_unselected_v 0.17 0.001}
}
case wordlines_same_cycle_high wordlines.ctl [wordlines_deck 4 {{1 2 0.11} {1 14 0.17}}] {
    {wl_unselected_v 0.17 0.001}
}
# A 0.5 V glitch in a cycle that is not listed does not count.
case wordlines_unlisted_cycle wordlines.ctl [wordlines_deck 4 {{1 4 0.5} {2 9 0.13}} {listed {0 2 3}}] {
    {wl_unselected_v 0.13 0.001}
}
case wordlines_missing_wordline wordlines.ctl [wordlines_deck 4 {{2 9 0.13}} {drop 6}] {
    {wl_unselected_v absent} {wl_selected_min_v absent}
}
case wordlines_run_too_short wordlines.ctl [wordlines_deck 4 {{2 9 0.13}} {stop 180e-9}] {
    {wl_unselected_v absent}
}

# LINE SWITCH AFTER A SLEEP
# ref_en rises at 1 us. Steps are {time level} of link and of the timer.
case reconnect_once reconnect.ctl [reconnect_deck {{1.1437e-6 1.8}} {{1.05e-6 1.8}}] {
    {reconnect_ns 143.7 0.1} {link_closings 1 0} {timer_emptied 0 0}
}
# Closed and opened twice, the timer emptied twice; the figure is the last closing.
case reconnect_after_retries reconnect.ctl [reconnect_deck \
        {{1.1e-6 1.8} {1.101e-6 0} {1.2e-6 1.8} {1.2005e-6 0} {1.31e-6 1.8}} \
        {{1.05e-6 0.9} {1.1e-6 0} {1.15e-6 0.9} {1.2e-6 0} {1.25e-6 1.8}}] {
    {reconnect_ns 310 0.1} {link_closings 3 0} {timer_emptied 2 0}
}
# A timer that loops and a switch that never reaches vh.
case reconnect_never reconnect.ctl [reconnect_deck {{1.1e-6 0.6} {1.101e-6 0}} \
        {{1.05e-6 0.9} {1.1e-6 0} {1.15e-6 0.9} {1.2e-6 0} {1.25e-6 0.9} {1.3e-6 0}}] {
    {reconnect_ns absent} {link_closings 0 0} {timer_emptied 3 0}
}
case reconnect_open_at_end reconnect.ctl [reconnect_deck {{1.2e-6 1.8} {2.5e-6 0}} {{1.1e-6 1.8}}] {
    {reconnect_ns absent} {link_closings 1 0}
}
# Edges before ref_en's rise do not count.
case reconnect_edges_before reconnect.ctl [reconnect_deck {{0.3e-6 1.8} {0.9e-6 0} {1.2e-6 1.8}} \
        {{0.2e-6 1.8} {0.95e-6 0} {1.1e-6 1.8}}] {
    {reconnect_ns 200 0.1} {link_closings 1 0} {timer_emptied 0 0}
}
case reconnect_closed_at_rise reconnect.ctl [reconnect_deck {{0.5e-6 1.8}} {{0.2e-6 1.8}}] {
    {reconnect_ns absent} {link_closings absent} {timer_emptied absent}
}
case reconnect_missing_link reconnect.ctl [reconnect_deck {{1.2e-6 1.8}} {{1.1e-6 1.8}} {drop link}] {
    {reconnect_ns absent} {link_closings absent} {timer_emptied absent}
}
case reconnect_missing_timer reconnect.ctl [reconnect_deck {{1.2e-6 1.8}} {{1.1e-6 1.8}} {drop timer}] {
    {reconnect_ns absent} {link_closings absent} {timer_emptied absent}
}
case reconnect_no_rise reconnect.ctl [reconnect_deck {{1.2e-6 1.8}} {{1.1e-6 1.8}} {on -1}] {
    {reconnect_ns absent} {link_closings absent}
}
