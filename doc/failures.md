# Design failures

Each entry is a failure that a simulation showed, with its cause and the fix. The run that showed it is named.

## Read signal cut by the access device's channel charge

The first column bench (one column, controls from sources, tt) gave only +56 mV and -27 mV between the sense nodes before the latch fired, against the 0.2 V of the plan. Integrating the clamp current showed that a stored zero drew 2.1 fC instead of the expected 6 fC. The rest came from the wordline: when the access device turns on, its inversion charge (about 3.5 fC for two fingers of W 0.42 at L 0.5) is taken from the bitline and the storage node, so the wordline edge itself lifts the cell toward the clamp level. The reference half cell had half that channel, so the injection was not common mode either.

Fix: the cell's access device is one finger of W 0.42 at L 0.5, and the reference half cell uses exactly the same device, so the wordline injection is equal on both lines. The reference capacitor was then set to 12 fF (not 10 fF) to sit halfway between a zero and a one once the injection is taken off both. The same bench then gave +94 mV and -79 mV.

## Sense node larger than planned

The plan assumed about 20 fF on each sense node. The clamp drain, the latch NMOS gate of 2 um2, the latch PMOS, precharge, data select and output latch come to about 30 fF, so the signal at the sense node is smaller than planned. The clamps were folded into two fingers to halve their drain on the sense node and the latch PMOS were cut to W 0.42. The access bench at tt now gives about 0.17 to 0.2 V between the sense nodes before sae.

## vclamp pushed around by the clamp gates

The first bias block held vclamp with a diode-connected replica at 2 uA and a 20 fF MIM. In the access bench at tt (16 back-to-back reads) vclamp swung between 0.68 V and 1.19 V, because 32 clamp gates see their sources move on every access. Reads were still correct, but the bitline and reference line were 40 to 55 mV apart when the wordline rose.

The second cut of the bias block (a larger MIM, a stronger recovery path, an error amplifier on the line) was tried in scratch runs and did not yet meet both the 300 ns start-up and a 10 mV line. Those runs showed that about 136 fC leaves vclamp while the latches regenerate, because the clamp source on the falling side follows its sense node to 0 V, and that any restoring path with a time constant between about 15 ns and a few microseconds shifts the level seen at the next access.

Each clamp drain now reaches its sense node through an NMOS switch on sen, which opens before sae, so neither regeneration nor the precharge after it reaches a clamp channel. In the access bench (`signoff sim signoff/hembi.toml access --corner C`) vclamp's peak to peak fell from about 495 mV to 238 mV at tt over 16 reads (200 mV at ss_cold, 261 mV at ff_hot). With the deck's reads then cut to four after its 16-row burst and the latch PMOS at W 1, the CI run of e55d4a7 gives 234, 213, 287, 224 and 237 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot over the burst and the reads. The same change took most of the systematic offset away (see below).

What remains comes from the bitline reset. A hand copy of that run, saving the column's inner nodes, shows vclamp falling by about 95 mV as sen rises and connects each clamp source from its floating level (0.37 V) to a bitline reset to 0 V, then rising by about 150 mV over 3 ns while the clamp charges the bitline back to its clamp level, and by 10 to 20 mV more when a stored one arrives. Each access ends near where it began. About 150 fC in a few nanoseconds would need a driver below about 200 ohm to hold 10 mV, some 100 uA while the macro is awake, which the self-refresh budget cannot carry. Three attempts at the 10 mV are recorded:

1. Drain switches on sen (above, in the design): about 495 mV to 234 mV at tt.
2. A bitline and reference-line reset to a fixed level near the clamp level instead of 0 V, tried in a single column around the sense amplifier (the offset deck's circuit without mismatch, a stored one, tt) with the reset level from an ideal source, so for diagnosis only. At 0.35 V the dip as sen rises went away (vclamp's lowest level 1.006 V against 0.979 V with the 0 V reset), the rise did not (highest 1.052 V in both), and the sense-node difference before sae fell from 186 mV to 67 mV, because the bitline then starts at or above its clamp level and the clamp no longer conducts the cell's charge. Not kept.
3. Decoupling sized for 10 mV. The kick falls with the line's capacitance, so about 24 times the present line would be needed, and the 32 clamp gates alone hold about 0.5 pF of gate capacitance (W 4 by L 0.5 each, by hand). With a 70 by 70 um MIM (9.8 pF) on vclamp in a scratch copy, `signoff sim signoff/hembi.toml access --corner tt` found vclamp still at 0.54 to 0.70 V through the burst and the reads, since the bias charges the line with about 2 uA, and every read failed (sense-node difference about -4 mV, winner at the strobe 0.20 VDD, no read access figure). Not kept.

With a common-gate clamp whose source moves by about half a volt each access, the line can be held only by its impedance, and both ways to lower it (current while the macro is awake, or capacitance that the bias must charge within the wake time) break another limit. vclamp_disturbance stays listed with 213 to 287 mV.

## Reference wordline ahead of the row

The access bench first drove the reference wordline straight from the timing block, while each row went through its NAND and driver. The reference line started its charge transfer earlier, and at the wordline's 50% point the bitline and reference line were up to 55 mV apart at tt. The reference wordline now goes through its own hembi_wldrv with sel tied high, so it rises with the row. The gap at tt fell to 18 mV (zero) and 33 mV (one). The rest is the one's charge already arriving at the 50% point, and vclamp moving.

## Long runs stopped inside the refresh burst

Every run of macro_srf and srf_power at tt stopped with "Timestep too small" between 64.85 us and 65.15 us, in row 4 or 5 of the first refresh burst, with the trapezoidal rule and with Gear, with the RTL sequencer and with the synthesised one. The node named changed from run to run. The step of about 6e-21 s was ngspice's floor (1e-11 of the maximum step) after repeated failed steps, not a breakpoint collision, and a copy with the macro removed ran the whole period cleanly.

The cause was the latch body. In a burst the body was raised once before row 0 and left floating for 16 rows, while the latch tail floated up to about 1.2 V after each row. The floating well then moved with small coupled charges that the solver could not resolve: it rose to 0.41 to 0.43 V by row 5 at a 5 ns maximum step and drooped to about 0.1 V at 1 ns.

Fix: the body is pulsed and reset once a row in a burst as well, as in Active mode, so the reset device holds it at ground between rows. With that change, a hand run of the macro_srf deck as signoff sim wrote it at tt (trapezoidal rule, 25 ns maximum step, the free-running digital host clock) ran through the whole 95.1 us with no error and read all 16 words back correctly, in 39,075 time points and 61 CPU-minutes. `signoff sim signoff/hembi.toml macro_srf --corner tt` on the deck as committed now (gated ring host clock, 25 ns maximum step) gave 0 word errors in 56 CPU-minutes. The energy of 256 pulses a burst is counted in srf_power.

## Host clock events in idle spans

The host's clock was a free-running digital oscillator, gated by a latch. Its edges every 25 ns forced an analog time point all through the 90 us idle spans of macro_srf and retention, whatever the maximum step. The oscillator is now a ring that runs only while the host wants the clock or its gate is still open, so a stopped clock leaves no events, and the long decks set a maximum step that the idle span needs, not the host clock. In an 8 us retention run with the ring, the idle span took 5 time points every 0.5 us at a 100 ns maximum step, against about 3,000 in every 0.5 us of write cycles.

## Offset samples moved by the solver's tolerance

The review of the first cut found the 30 offset samples at tt with a mean of +4.85 mV beside a sigma of 5.55 mV. Rerunning single samples of the offset deck by hand (samples 1 and 2 of `signoff sim signoff/hembi.toml offset --corner tt --samples 3`, each run.sp edited in one setting at a time) showed that much of both was the solver, not the circuit. At ngspice's default relative tolerance of 1e-3, sample 1 read 4.89 mV with the deck's bisection (±60 mV, 11 steps, 200 ps maximum step), 0.47 mV with ±40 mV and 8 steps at the same step, 0.78 mV at 100 ps and 1.72 mV at 1 ns; sample 2 read 2.84, 5.16, 6.09 and 8.91 mV. The sense nodes sit near 1.7 V when the decision is made, so a tolerance of 1e-3 lets each node's value wander by about 1.7 mV, which is the size of the input that decides the latch.

Fix: the offset deck sets reltol to 1e-4. With reltol 1e-5 both samples gave 0.38 to 0.47 mV and 6.72 to 6.83 mV at a 200 ps and a 1 ns maximum step and with either bisection; at 1e-4 they gave 0.16 to 0.47 mV and 6.72 mV. The deck now bisects ±40 mV in 8 steps (0.31 mV) at a 1 ns maximum step, starts its clock two cycles before the read and reads at 200 ns instead of 400 ns, which gave the same two figures at reltol 1e-4 and 1e-5 and takes about 80 s a sample on a loaded machine against 131 s before.

## Icarus co-simulation against the analog step control

ngspice cuts the truncation error tolerance trtol from 7 to 1 for the whole circuit when a deck holds event-driven parts, which roughly doubles the time points of the macro decks. With `set xtrtol=7` the RTL sequencer in d_cosim (Icarus) stopped the runs with "time reversal ... in Icarus Shim VPI" (80 errors in macro_patterns and 127 in macro_srf at tt, `signoff sim ... --corner tt`), because Icarus cannot go back when the analog solver rejects a step after the digital side has moved on. Both runs read every word correctly, in 23 instead of 30 to 56 CPU-minutes, but an error voids a run.

Fix: the macro decks drive the macro from an event-driven gate model of the synthesised sequencer (scripts/synth_events.tcl and scripts/netlist_events.tcl: the same RTL through Yosys to generic gates and flip-flops, each an XSPICE primitive, and the kit's clock gate as a latch and an AND), whose events ngspice can roll back. With it and trtol 7, at tt: `make demo` 0 errors in 3.6 CPU-minutes (8 before), macro_patterns 0 errors in 20 CPU-minutes (12 with a 5 ns maximum step), macro_srf 0 errors in 20 CPU-minutes (56 before), wake at ss_cold 575.6 ns in 2.1 CPU-minutes. srf_power keeps the sequencer at transistor level, for its energy.

## The burst's body peak against the maximum step

With the body pulsed and reset every row, the access deck's 16-row burst (rows 0 to 15 before its writes and reads) gives a body peak of 0.2962 V at its 1 ns maximum step (`signoff sim signoff/hembi.toml access --corner tt`) and 0.2968 V with the same run.sp at a 5 ns maximum step, run by hand: 0.6 mV apart, where the floating body of the first cut moved by about 0.3 V.

## Winning sense node pulled down by its own latch

The review of the first cut found the winning sense node at 1.00 V (tt) 0.35 ns after sae, and about 3 ns from VDD again, so the strobe sampled it near 1 V. A single column around the sense amplifier (the offset deck's circuit without mismatch, a stored one, run by hand at tt) showed that the dip hardly depends on the latch PMOS or the tail. The winner's lowest level was 0.906 V as drawn, 0.917 V and 0.925 V with the PMOS at W 1 and W 2, 0.927 V with the tail at W 1, and 0.903 V with the header removed. Both latch NMOS start with about 1.6 V on their gates and conduct hard until the loser passes their threshold, so the winner falls with it for most of a volt whatever pulls it back.

Fix: the strobe comes two delay-chain stages later (tap7 from chain17), and the latch PMOS are W 1 (from W 0.42). A first cut with W 2 PMOS brought the winner back fastest, but a review of the change found that their load on the sense nodes took much of the signal before sae (at sf_cold the stored one's difference fell from +243 to +118 mV in the access bench). In the single column at sf (1.62 V, 0 C) with the later strobe, W 0.42, 1 and 2 gave 201, 179 and 149 mV before sae and the winner at 0.90, 0.99 and 1.0 VDD at the strobe, so W 1 was taken. latch_restore holds the winner's level at the strobe and sense_signal the difference before sae. The dip itself stays.

## Systematic offset with the clamp drains on the sense nodes

The 30 offset samples at tt had a mean of +3.50 mV at reltol 1e-4, and one run without mismatch gave +3.91 mV. With the drain switches in (see the vclamp entry above) and the latch PMOS then at W 2, `signoff sim signoff/hembi.toml offset --corner tt` gave a mean of +0.23 mV and a sigma of 4.77 mV over the same 30 samples, and a hand copy of its sample 1 without mismatch gave +1.09 mV. With the latch PMOS at W 1, as now, the clean-clone CI run of e55d4a7 gives a mean of +0.25 mV and a sigma of 4.50 mV. The run without mismatch with the latch PMOS put back to W 0.42 also gives +1.09 mV, so the systematic part went with the clamp drains leaving the sense nodes. Which coupling through the clamp carried it was not isolated. The wider PMOS load the sense nodes: the gain from storage node to sense node in that run is 0.96 at W 2 against 1.24 at W 0.42 (the design now has W 1).
