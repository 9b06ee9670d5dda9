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

# SUPPLY ENERGY
# Branch a draws 1 uA for 10 us and branch b 2 uA for 5 us, at 1.8 V, in a 100 us window.
case energy_two_branches energy.ctl [energy_deck {{va 1e-6 10e-6} {vb 2e-6 5e-6}} {}] {
    {energy_va_pj 18 0.1} {energy_vb_pj 18 0.1} {power_uw 0.36 0.002}
}
case energy_one_branch energy.ctl [energy_deck {{va 3e-6 2e-6}} {}] {
    {energy_va_pj 10.8 0.1} {power_uw 0.108 0.001}
}
case energy_run_too_short energy.ctl [energy_deck {{va 1e-6 10e-6}} {} 60e-6] {
    {energy_va_pj absent} {power_uw absent}
}
case energy_missing_branch energy.ctl [energy_deck {{va 1e-6 10e-6}} {vmissing}] {
    {power_uw absent}
}

# FIRST CORRECT READ
# Enable at 100 ns, ready at 612 ns, the word appears on dout at the given time.
case wake_first_cycle wake.ctl [wake_deck 23130 700e-9 {}] {{wake_ns 650 0.5}}
case wake_later_cycle wake.ctl [wake_deck 23130 760e-9 {}] {{wake_ns 700 0.5}}
case wake_never wake.ctl [wake_deck 23130 2e-6 {}] {{wake_ns absent}}
case wake_no_ready wake.ctl [wake_deck 23130 700e-9 {noready}] {{wake_ns absent}}
