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

What remains comes from the bitline reset. A hand copy of that run, saving the column's inner nodes, shows vclamp falling by about 95 mV as sen rises and connects each clamp source from its floating level (0.37 V) to a bitline reset to 0 V, then rising by about 150 mV over 3 ns while the clamp charges the bitline back to its clamp level, and by 10 to 20 mV more when a stored one arrives. Each access ends near where it began. By hand, about 150 fC in a few nanoseconds would need a driver below about 200 ohm to hold 10 mV, some 100 uA while the macro is awake, which the self-refresh budget cannot carry. Three attempts at the 10 mV are recorded:

1. Drain switches on sen (above, in the design): about 495 mV to 234 mV at tt.
2. A bitline and reference-line reset to a fixed level near the clamp level instead of 0 V, tried in a single column around the sense amplifier (the offset deck's circuit without mismatch, a stored one, tt) with the reset level from an ideal source, so for diagnosis only. At 0.35 V the dip as sen rises went away (vclamp's lowest level 1.006 V against 0.979 V with the 0 V reset), the rise did not (highest 1.052 V in both), and the sense-node difference before sae fell from 186 mV to 67 mV, because the bitline then starts at or above its clamp level and the clamp no longer conducts the cell's charge. Not kept.
3. Decoupling sized for 10 mV. The kick falls with the line's capacitance, so about 24 times the present line would be needed, and the 32 clamp gates alone hold about 0.5 pF of gate capacitance (W 4 by L 0.5 each, by hand). With a 70 by 70 um MIM (9.8 pF) on vclamp in a scratch copy, `signoff sim signoff/hembi.toml access --corner tt` found vclamp still at 0.54 to 0.70 V through the burst and the reads, since the bias charges the line with about 2 uA, and every read failed (sense-node difference about -4 mV, winner at the strobe 0.20 VDD, no read access figure). Not kept.

A diagnosis run, not an attempt, put an ideal 16 pF capacitor on vclamp with the line started at 1.02 V and the power-down device xoffc tied off (scratch copy of the access deck, tt, with the column's inner nodes saved). Within each 50 ns row vclamp then moved by 2 to 11 mV, the drift below included. Over the whole run it drifted down from 0.98 to 0.87 V at about 5 mV every 50 ns, with or without accesses, because the start-up detector watches vclamp, found it already high and never started the beta multiplier, so the replica discharged the line at about 1.6 uA. The reads in that run had their bitlines at 0.28 V and a sense-node difference of 27 mV, so its rows say nothing about the circuit. What it does show is the size of the problem: roughly 16 pF on the line (about 2,000 um2 of MOS gate, by hand) brings the kick of each access to the 10 mV at tt, and the bias, whose whole supply current is about 5.2 uA during the burst (4.28 pC over the 16 rows of the energy run below), cannot charge it within the wake time. Such a line would have to keep its charge between bursts (no discharge at power-down, the replica's resistor switched off), get a start-up detector that watches the multiplier's own current, and get a fast charger for a cold start that stops at the replica's level.

A fourth attempt, a first cut of that line, was then tried in a scratch copy of the bias block (access deck, tt), in two forms, and not kept:

- 16 pF of NMOS gate (19 devices of W 10 by L 10) on vclamp, no power-down discharge, the replica's resistor switched off with ref_en, the start-up detector on vn, and a PMOS charger (W 2, L 0.5) that a comparator turns on while vclamp is below a second, separate replica. vclamp then moved by 50.9 mV peak to peak, but within each 50 ns row by only 2 to 5 mV, drift included. The rest was a slow drift from 1.174 to 1.124 V, because the charger ran while the second replica was still overshooting from the start-up kick and left the line about 0.11 V above that replica's settled level (1.062 V), which the bias removes only with a time constant of about 2 us (from the drift rate). Every other access row was met (read access 3.91 ns, sense signal 157 mV, bitline_match 4.4 mV, latch_restore 0.945).
- The same with the comparator on the main replica's own node, so that no second replica is needed and the charger waits for the start-up kick to end: the comparator's output cannot fall below the replica's resistor node, which rises with vclamp, so the charger never turned off and vclamp ran up to 1.77 V.

So a held, decoupled line does bring each access's kick under 10 mV at tt, and what is missing is a charger that stops at the line's final level within a few millivolts at every corner. The wake time, the reference start-up, the self-refresh energy and the held line's drift over a 91.6 us period were not run with it.

The bias block now holds the line between self-refresh bursts. A switch (PMOS W 2 / L 0.15 beside an NMOS W 0.42 / L 1) between the replica node and vclamp opens when ref_en falls, the block sleeps only after it has opened, and the replica node is emptied so that the start-up detector kicks the multiplier at the next ref_en. A held line is connected again only after a ramp charged from a mirror of the multiplier has run (116 to 213 ns at the five corners in the reconnect bench), since a replica still settling from below pulled the line down by 180 mV at ss_cold when it was connected after 40 ns. The first ref_en after en connects the empty line at once, as a cold start. en low empties the line. The vclamp_hold bench loads the line with the 16 columns' sense amplifiers (hembi_sa, sen and sae low) and its 50 fF wire estimate, and puts a time point every 0.05 ns over the first microsecond after the second ref_en. `signoff sim signoff/hembi.toml vclamp_hold --corner C` on commit 9c0ebca gives, with ref_en off for 91.6 us and the settled level taken at the end of the second on-span:

| Corner | Droop over the gap (mV) | Switch closed after (ns) | Error at row 0 after 3 cycles (mV) | Error after 8 cycles (mV) |
| --- | --- | --- | --- | --- |
| tt | 8.8 | 143.8 | 8.0 | 1.8 |
| ss_cold | 7.4 | 212.8 | 7.7 | 4.8 |
| ff_hot | 27.2 | 115.8 | 12.0 | 0.6 |
| sf_cold | 10.3 | 195.1 | 10.3 | 4.3 |
| fs_hot | 12.3 | 167.7 | 12.5 | 1.9 |

The droop comes from the clamps, not from the switch. Between accesses each clamp's drain and source float behind their sen switches, the isolation switch's leakage pulls the source down, and the line follows through the clamp's gate-to-channel capacitance, which is most of the line's capacitance. A hand copy of the bench at ff_hot with every clamp's drain and source held through 1 kohm (an earlier form of the block and of the sense amplifier) drooped by 3.3 mV, and the switch and the discharge stack leaked 1.3 pA and 0.8 pA. A burst therefore keeps its 8-cycle wait (the sequencer's SRF_WAIT stays 8), and the bench has no row, so signoff does not run it in CI. A line held within 5 mV needs the clamp sources held between accesses, or a line capacitance several times the clamps' gates. The held line also slows a cold start: in the clean-clone CI run of 332517b refstart gives vclamp within 5 mV 296 to 521 ns after ref_en over the five corners (77 to 277 ns before), and the wake row still reads its first word at 575.5 to 575.6 ns.

With a common-gate clamp whose source moves by about half a volt each access, the line can be held only by its impedance or by capacitance of that size, and the present bias can do neither within the wake time and the self-refresh budget. vclamp_disturbance stays listed with 213 to 287 mV.

## Line switch reopened after a sleep

The reconnect bench (bias block with en high, a first ref_en that sets primed, ref_en low for 1 us and high again, 0.05 ns maximum step, the line loaded by 276 fF) found the line switch never closed for good after the second ref_en on commit d15dca7. In 1.6 us the switch closed 0, 15, 0, 25 and 0 times at tt, ss_cold, ff_hot, sf_cold and fs_hot, the timer was emptied 18, 17, 17, 3 and 16 times, and the bench's supply (the block and two kit buffers) gave 7.8, 5.8, 14.9, 6.4 and 7.9 uA over the last 500 ns, against about 5 uA with the line connected. In the macro the line would then float on its own capacitance through every burst and after every self-refresh exit; the old block was not run in the macro here. vclamp_hold at its 20 ns maximum step had closed the switch after 137 to 187 ns (commit c281f3a), because that step never sees det's edge. macro_srf (25 ns) and srf_power (5 ns) take the same path at coarse steps and were not run again on the old block, and the benches that start from en meet only the first ref_en, which connects the line without the timer.

- Cause: the start-up pull-up on det was one PMOS (W 0.42, L 16) with link on its gate. As link rose, the long channel's charge went into det, which has only a few femtofarads of its own, and lifted it to 1.45 V at tt for under a nanosecond, before link itself had passed half the supply. det turned on xtimen and emptied the timer, ready and link fell, and the timer started again, a loop of about 90 ns at tt. Each turn also kicked the multiplier, so vrep moved by 102 to 151 mV peak to peak at tt, ff_hot and fs_hot, and at the first wake after en the same edge drove det to 2.66, 2.79 and 2.40 V, above the supply.
- Fix: link switches the pull-up through a minimum PMOS at the supply, and the long PMOS beside det has its gate tied to vss. The DC current is the same.
- The same bench on commit 9c0ebca: one closing at every corner, after 143.8, 213.0, 115.8, 193.8 and 167.7 ns, against the 550 ns before the sequencer's row 0. The timer is still emptied once or twice while the multiplier rings after its kick. Over 32 crossings (ss, ff, sf and fs, 1.62 and 1.98 V, 0 and 70 C, passives low and high, a scratch configuration) the switch closed once in every run, after 102 to 214 ns, det stayed within 3 mV of the supply and vclamp 550 ns after ref_en was within 2.1 mV of its level at the end of the run. A hand run of the whole macro at tt (sixteen extracted columns, idle, ref_en through the macro's buffer, 0.1 ns maximum step) closed the switch once, after 144.5 ns, with vclamp within 1.2 mV of its level 550 ns after ref_en.
- In the clean-clone CI run of 9c0ebca refstart reaches 90% of the reference current in 10.3 to 22.0 ns over the five corners, against 8.7 to 17.5 ns before, because link's edge no longer adds to the kick at a cold start. srf_power at tt is 2.031 uW (burst 179.3 pJ, bias 13.8 pJ), against 2.033 uW before, and every other row keeps its state, with read access moved by at most 0.06 ns and latch_decided by at most 0.02. bitline_match moved from 4.9, 4.4 and 6.1 mV to 3.0, 3.0 and 3.1 mV at ss_cold, sf_cold and fs_hot and stays listed.
- sa_offset's 30 samples give a sigma of 9.22 mV and a mean of +8.3 mV, against 8.82 mV and +6.3 mV before. A run without mismatch gives +7.03 mV with either form of the bias block (hand copies of one sample's folder at tt, mismatch off), so the samples moved, not the circuit's systematic offset. The block's new device changes the order of the seeded mismatch draws, which would move every sample, but no run separated that.

## Reference wordline ahead of the row

The access bench first drove the reference wordline straight from the timing block, while each row went through its NAND and driver. The reference line started its charge transfer earlier, and at the wordline's 50% point the bitline and reference line were up to 55 mV apart at tt. The reference wordline now goes through its own hembi_wldrv with sel tied high, so it rises with the row. The gap at tt fell to 18 mV (zero) and 33 mV (one). The rest is the one's charge already arriving at the 50% point, and vclamp moving.

## Bitline and reference line apart when the wordline starts

The access deck measures the two lines of column 0 where the wordline reaches 10% of VDD, before either cell conducts, and the CI run of e55d4a7 finds them 8.7, 4.1, 19.1, 11.9 and 8.4 mV apart at tt, ss_cold, sf_cold, ff_hot and fs_hot. A scratch copy of that deck at tt with the column's inner nodes saved shows the lines still rising at about 30 mV/ns when the wordline starts, so any difference in load or starting charge between them shows as a gap. Two such differences were found:

- The bitline carries the write driver's drains (PMOS W 2 and NMOS W 1, held off in a read) and the reference line has nothing in their place.
- Between accesses each clamp's source and drain float at the level that the last read left. Before the zero read that follows a one, the bitline side sat at 0.53 V (source) and 0.77 V (drain) and the reference side at 0.39 V, and the isolation switch hands that charge to the line as sen rises. This is why the gap differs between the one and the zero read (0.9 and 8.7 mV at tt).

Three changes were tried in scratch copies, each with `signoff sim signoff/hembi.toml access --corner C`, and none was kept:

1. The write driver's drains copied onto the reference line (one off PMOS W 2 and two stacked off NMOS W 1, as the driver sits in a read): 3.7, 6.2, 13.1, 13.3 and 7.3 mV at tt, ss_cold, sf_cold, ff_hot and fs_hot. The worst corner improved from 19.1 to 13.3 mV, but ss_cold and ff_hot got worse and read access at ss_cold rose from 5.49 to 6.00 ns. With a single off NMOS in place of the stack, ff_hot gave 22.4 mV.
2. The same with each clamp's source reset to ground with the bitlines: the bitlines reached 0.8 V (tt) and 1.27 V (ff_hot) at the wordline, and vclamp moved by over 1 V. Why was not looked into.
3. The same with the two sources and the two clamp drains shorted to each other with the bitlines' reset in place of the ground reset: 14.0 mV at tt, 21.3 mV at ff_hot and 8.7 mV at sf_cold.

So a load or charge change of a few femtofarads moves the gap by several millivolts either way at one corner or another, and trimming loads did not bring it under 10 mV at every corner. A longer settling time before the wordline was not tried. bitline_match stays listed with 19.1 mV.

Every figure above was taken at ngspice's default chgtol, which later proved too loose for this deck (entry on latch decisions below). With the sense-node MIMs and chgtol 1e-15 the deck reads 4.9, 5.7, 7.7, 3.7 and 4.0 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot (`signoff sim` on a scratch configuration with the MIMs). A copy of the tt run at reltol 1e-4 and chgtol 1e-16 gives 11.0 mV (`make reference` now makes that run), and the same for the circuit of 332517b gives 11.1 mV. The gap moves with the step control more than any other figure of the deck, and which node carries the error was not isolated. `make reference CORNER=C` at the other four corners gives 9.9, 12.1, 9.6 and 11.2 mV at ss_cold, ff_hot, sf_cold and fs_hot, so the deck reads the gap 4.2 to 7.2 mV low, and the lines are within 10 mV at ss_cold and sf_cold only. The same runs put read access, sense_signal and latch_decided within 1.1% of the deck's figures. The row holds the deck's figure to 2.8 mV (10 mV less the 7.2 mV error at fs_hot; it was 3.9 mV while only tt had been run), and bitline_match stays listed with 12.1 mV at ff_hot.

On the drawn, extracted column the same reference runs were made on the tree of 478dc4a (`make reference CORNER=C` at the five corners, with KLU in both runs of each pair, five at a time beside a two-core CI run). The deck read 5.45, 4.93, 3.61, 4.37 and 6.15 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot, and the reference runs 7.01, 5.96, 7.81, 6.03 and 6.98 mV, so the lines are within 10 mV at every corner in the converged runs. The deck's error there is 0.8 to 4.2 mV (4.2 at ff_hot), smaller than the schematic column's. The row's bar was derived from the schematic column's 7.2 mV and is left at 2.8 mV, so bitline_match stays listed. The same runs put read access within 1.3%, sense_signal and latch_decided within 2.8% of the deck's figures.

## Refresh burst energy over the plan's budget

srf_power gives 2.15 uW at tt (CI run of e55d4a7), and the burst alone takes 188.2 pJ of it, where the plan's budget came to 96 to 106 pJ. To see where the charge goes, a copy of the access deck with the macro's supply branches split as in srf_power integrates each supply over its 16-row burst (430 to 1250 ns, tt, `signoff sim signoff/hembi.toml access --corner tt` on the copy). It gives 40.1 pC for the timing block, 27.0 pC for the array, 9.2 pC for the body drivers, 4.3 pC for the bias, 3.3 pC for the wordlines and 0.6 pC for the output latches, 151.9 pJ in all (srf_power's window also holds the reference wake and the sequencer). A second copy with each group of the timing block's devices on its own 0 V source (the groups add up to the block's supply) splits the block's 40.1 pC into 23.6 pC for the line drivers, 7.4 pC for the gate stages in front of them, 5.3 pC for the delay chain, 2.6 pC for the tap inverters and 1.2 pC for the rest. The drivers' charge is nearly all column load (sen 4.6, sae 4.9, pre_n 2.9, blrst 2.7, wde 2.5, drst 1.9, bpulse 1.8, wlen 1.8 and dwl 0.6 pC), and current flowing through a driver's PMOS and NMOS at once comes to only 0.9 pC over the burst. Summing a PMOS's drain current (@m...[id]) overstates its supply charge, because ngspice reports the current as positive also when the columns push a line above VDD and the charge flows back to the supply (in a two-transistor scratch deck, not kept, a PMOS holding a node coupled to a square wave summed to 1.44 pC while its supply gave none). The plan counted eight column control lines of about 40 fF (17 pJ); sen and sae each switch about 150 fF, and the drivers together take 42 pJ a burst. The bias draws about 5.2 uA through the burst (5 uA planned).

Two attempts at the burst energy were made in scratch copies, with the same energy deck and `signoff sim signoff/hembi.toml access --corner C` for the rows. Neither was kept:

1. Column sizes (drain and isolation switches W 1, tail W 2, header W 1, sae inverter at the minimum, precharge W 0.42). The burst fell by 11.1 pJ (array 27.0 to 24.9 pC, timing 40.1 to 36.2 pC), about 0.12 uW. The locked access rows and sense_signal, latch_restore and the body rows were met at the five corners, and 30 offset samples at tt gave a sigma of 4.27 mV, but the stored one's sense signal at ff_hot fell from 137 to 105 mV against the 100 mV row, and bitline_match moved to 13.3 mV at fs_hot. Smaller switches and tail (W 0.42 and W 1, with or without the write driver and data select cut too) saved 14 to 20.5 pJ, and the two of those sets run at ff_hot gave 91 and 98 mV there. Halving the 64 um of switch gate on sen saved only 0.36 pC over the burst.
2. Timing block (delay chain cut from 18 to 13 stages with longer gates, keeping every tap and its polarity, and smaller drivers and gate stages for pre_n, blrst, drst and bpulse). The block fell from 40.1 to 36.6 pC, 6.3 pJ on the burst, about 0.07 uW. At tt, ss_cold and ff_hot every access row that was met stayed met, but read access at ss_cold rose from 5.49 to 6.25 ns. Smaller sen, sae, wde and dwl drivers were also tried: sen at W 8 took the sense signal at tt to 92 mV, a smaller dwl driver let the reference wordline rise about 0.1 ns ahead of the row (bitline_match 35.9 mV at tt), and slower sae and wde edges moved the charge into crowbar current in the columns' own inverters (1.1 pC saved in all).

The array's charge, about 0.1 pC a column and row, goes by hand to recharging the sense node (its 2 um2 latch NMOS gate is most of it), charging the bitline and reference line to the clamp level, the winner's dip in regeneration and the write-back. Sizes that kept the rows took off 6 to 11 pJ at a time, each at the cost of a margin, against the 88 pJ needed, so we expect that meeting 1.2 uW needs a change of architecture (fewer or lower-swing column control lines, a smaller sense node, a shorter reference wait), not sizes. srf_power stays listed.

The third attempt changed the architecture as the second budget plans it: a StrongARM latch that reads the sense nodes through its input pair, minimum inverters on q and qb, an NMOS restore, drst merged into blrst, one body pulse inverter a column with the MIMs scaled to the smaller well, line drivers and gate stages cut to the new loads (sen, sae, blrst and wde drivers from P W 14 to W 4), row_sel decoded and the synchronisers clock-gated in a burst, and vclamp held between bursts. The burst's wait stays at 8 cycles (vclamp_hold, above). srf_power at tt in the clean-clone CI run of commit 332517b against the plan's count and target:

| Branch | First design (pJ) | Count (pJ) | Target (pJ) | Third attempt (pJ) |
| --- | --- | --- | --- | --- |
| vdd_array | 52.1 | 30 | 26 | 37.7 |
| vdd_timing (lines, chain, taps, gate stages) | 69.3 | 46 | 36 | 46.1 |
| vdd_seq | 29.7 | 8 | 8 | 16.4 |
| vdd_body | 15.6 | 12 | 10 | 8.2 |
| vdd_bias | 14.6 | 14.6 | 11 | 15.8 |
| vdd_wl and vdd_out | 6.9 | 6.5 | 6.5 | 7.0 |
| Burst | 188.2 | 117 | 97.5 | 131.2 |
| Idle (nW) | 91 | | 70 | 61 |
| Average power (uW) | 2.15 | 1.35 | 1.14 | 1.50 |

Every branch but the body and the idle power is over its target, so each is a design failure:

- Array, 11.7 pJ over. A split of the access bench's 16-row burst at tt (scratch copy with a 0 V source on each group, all cells storing zeros) gives 10.7 pJ to the latch's reset PMOS, 9.2 pJ to the sense-node precharge, 8.0 pJ to the local sae buffers and 1.2 pJ to the cross PMOS, of 33.2 pJ. The precharge mostly returns the input pair's kickback: the input gates' channel charge pulls both sense nodes down by 0.6 to 1 V when the latch fires. The local sae buffers (added for the slow-edge failure below) moved about 8 pJ from the line onto the column.
- Timing, 10 pJ over. The same split gives 25.4 pJ to the line drivers, 9.0 pJ to the long-L chain, 7.3 pJ to the gate stages, 2.7 pJ to the taps and 1.6 pJ to the inputs. The estimated wire (30 fF a line) is about 12 pJ of the drivers' share, and the chain starved from the bias, which the plan counts at under 1 pJ, was not built.
- Sequencer, 8.4 pJ over. 11 flip-flops are clocked in a burst, but the four clock gates, the port buffers and the 8-cycle wait remain (the plan's 8 pJ assumed a 3-cycle wait).
- Bias, 4.8 pJ over. The wait stays at 8 cycles, and the held line's switch, timer and latch add a little.

The three attempts at the burst energy: column sizes (11.1 pJ, not kept), the timing block (6.3 pJ, not kept), and this change of architecture (188.2 to 131.2 pJ, 2.15 to 1.50 uW, kept). What remains needs about 27 pJ more off the burst: the starved chain (about 8 pJ), a 3-cycle wait with a line held within 5 mV (bias and sequencer, about 5 to 8 pJ), the drawn column's wire in place of the 30 fF estimates (the plan expects about 6 pJ), and less kickback in the latch. srf_power stays listed with 1.50 uW.

The sense-node MIMs that later went back in (entry on a zero decided after the strobe) add to the array branch. In the clean-clone CI run of 52d22fe srf_power gives 1.51 uW, with a burst of 132.7 pJ: array 39.9, timing 46.0, sequencer 16.4, bias 15.2, body 8.2, wordlines 5.2 and output 1.8 pJ, and 61 nW idle.

On the drawn, extracted column (clean-clone CI run of 71d8ce1) srf_power gives 2.03 uW, with a burst of 179.2 pJ: array 73.4, timing 56.5, sequencer 16.4, bias 13.8, body 10.5, wordlines 6.9 and output 1.8 pJ, and 71 nW idle. The plan expected the drawn wire at about half the estimate and 6 pJ less. It came out the other way: the bitline and reference line carry 17.9 and 18.2 fF against the 10 fF estimates, most of it to vss, whose metal3 plate under the cells' capacitors covers both lines, and the sense nodes 5.9 fF against 1 fF. The control lines' extracted wire was not summed. The array branch grew by 33.5 pJ and the timing branch by 10.5 pJ. The branches were not split by device group on the drawn column.

## StrongARM reading ones as zeros on a slow sae edge

The first cut of the StrongARM latch had its tail and reset PMOS on the shared sae line, which the timing block drives across the 16 columns with a P W 4 / N W 1.5 driver and 30 fF of wire. In the access bench at ff_hot (`signoff sim signoff/hembi.toml access --corner ff_hot`, with a 7 fF MIM on each sense node) words 1 and 3 read 0 in every column. In column 0's one read, d was 115 mV above db just before sae, yet q fell to 0 V. A hand copy of the run shows sae rising in about 0.4 ns, and the latch's internal nodes (drain and drainb) falling together by about 0.5 V in 50 ps while q fell faster than qb. At tt one word read wrong in the same netlist. A single column built from the offset deck's circuit, with its own fast sae, decided right at ff_hot and tt for every signal from 19 to 216 mV, so the latch itself was not at fault. We did not isolate the mechanism further.

Fix: each sense amplifier makes its own `fire` from sae through two inverters, and the tail and the reset PMOS take `fire`. The access bench then read every word at ff_hot (read access 2.70 ns) and tt (3.39 ns).

## Sense nodes too low for the StrongARM at ss_cold

With the precharge PMOS cut to W 0.42, the access bench at ss_cold read words 1 to 3 as 0xFFFF. Just before sae the reference side sat at 0.86 to 0.88 V and a zero's side at 0.39 V, where the input pair at ss and 0 C barely conducts, and q and qb were both still near 1.64 V at the strobe of the zero read. The lines still charge through the clamps after the precharge lets go, and the weaker precharge left more of that charge to come from the sense nodes.

Fix: the precharge PMOS went back to W 1 (ss_cold then read every word, at 9.43 ns), and the local sae buffer above brought it to 7.67 ns. The low common mode still costs time at 1.62 V: fs_hot reads in 8.28 ns, where a zero's side sits at 0.53 V and the reference side at 1.0 V before sae.

## A zero decided after the strobe at the 1.62 V corners

A review of the StrongARM change wrote out the access bench's waveforms at ss_cold and fs_hot (commit 28f3c51). In the zero reads q minus qb at the strobe was -76 mV and +72 mV, and the loser crossed VDD/2 1.2 to 2.0 ns (ss_cold) and 6.1 ns (fs_hot) after the strobe, after wde had risen. Before sae a zero's side sat near 0.5 V and the reference side near 1.0 V, and the input pair's kickback took both 0.3 V lower when the latch fired, so the higher input sat near the NMOS threshold. Reads still came out right, because the output latch sets late while the strobe is high and an undecided latch restores a zero. The row latch_decided (q minus qb at the strobe at least VDD/2 with the right sign) now holds this, and it misses at ss_cold (0.047) and fs_hot (-0.044). Three attempts, each with `signoff sim signoff/hembi.toml access --corner C` and the offset bench's 30 samples at tt, none kept:

1. A 7 fF MIM on each sense node (about 20 fF in all) to lift the common mode: read access 4.98 ns at ss_cold, 4.40 ns at fs_hot and 4.81 ns at sf_cold, every zero decided by the strobe, and the array branch over the access bench's 16-row burst up from 33.2 to 36.7 pJ at tt. But the gain from storage node to sense node fell from about 2.8 to 1.0, and the offset sigma rose to 10.63 mV against the 10 mV row (4.82 mV without, same seeds).
2. An LVT input pair (nfet_01v8_lvt, same size) with the body's coupling MIM widened from 2.05 to 2.25 um: latch_decided 0.13 at ss_cold and 0.085 at fs_hot, and read access at fs_hot 17.5 ns.
3. A 3.6 fF MIM on each sense node: latch_decided 0.996 to 1.002 and read access 2.69 to 5.01 ns at the five corners, offset sigma 6.54 mV. But in a clean-clone run of commit c281f3a, macro_patterns (the macro with its sequencer, at a 5 ns maximum step) read one word as 0x0000 instead of 0x5555 at tt, ff_hot and sf_cold, a stored one read as a zero in every one column. The cause was not found in the time left, and the run was stopped.

The StrongARM's own offset at the sense node is about 10 mV sigma, more than the 1 um2 input pair alone would give, so the cross pairs (NMOS W 1 / L 0.3, PMOS W 1 / L 0.15) take a large share and leave little room to trade gain for common mode.

Fix: the third attempt was kept until the column was drawn (the MIMs then went out again, entry on the sense node loaded by the drawn column's wire). Its macro_patterns failure was the simulator's step control, not the circuit (next entry): with the step control of that entry the same sense amplifier read every word of macro_patterns at the five corners, and the access bench gave latch_decided 0.998 to 1.000 and read access 2.55 to 4.69 ns (`signoff sim` at each corner on a scratch configuration with the 3.6 fF MIMs, before the commit that put them back).

## Latch decisions inside one time step

A hand copy of macro_patterns at tt with the 3.6 fF sense-node MIMs (the sense amplifier of c281f3a, the deck of 332517b, with the column's inner nodes written out) read word 1 as 0x0000, as the clean-clone run of c281f3a had. In column 0, d was 200 mV above db when sae rose, yet q fell. ngspice had taken a single step of 243 ps from sae at 0.46 V to 1.53 V, and q and qb regenerated inside it. In the access deck at tt (the circuit of 332517b) the step across the decision was 86 ps, and after it the sense nodes alternated by about 7 mV from step to step, which is the trapezoidal rule ringing.

ngspice's truncation check (CKTterr, read in a copy of its source) takes for each charge the larger of two tolerances: abstol plus reltol times the capacitor current, and reltol times the larger of the charge and chgtol, divided by the step. The charges of the latch's small devices are well under 1e-14 C, so while the latch is quiet before sae and its currents are tiny, the chgtol term governs, and with trtol 7 it let the steps grow to a few hundred picoseconds. The first step across sae was as long as the last quiet one, and the regeneration fell inside it. During the decision the currents are about 100 uA, so the current term (about 0.1 uA) is the larger one whatever chgtol is. The same run stopped at 1.5 us read word 1 right with chgtol 1e-16 or 1e-15, with trtol 1 and with reltol 1e-4, each resolving the decision in steps of 10 to 90 ps. With bypass alone it also read right, but again across a single 290 ps step.

The access deck at tt with the circuit of 332517b, run by hand from one `signoff sim` folder with only the options changed:

| Step control | read_ns | latch_decided | sense_signal (mV) | line gap (mV) | Time points |
| --- | --- | --- | --- | --- | --- |
| default (chgtol 1e-14) | 3.392 | 0.687 | 398 | 35.1 | 4,182 |
| chgtol 1e-15 | 3.237 | 0.802 | 390 | 3.8 | 7,298 |
| chgtol 1e-15 and bypass | 3.242 | 0.785 | 400 | 6.0 | 7,304 |
| chgtol 1e-16 | 3.231 | 0.791 | 394 | 9.5 | 10,948 |
| reltol 1e-4 and chgtol 1e-16 | 3.214 | 0.799 | 394 | 11.1 | 34,801 |

Fix: the decks that read the latch (access, macro_patterns, macro_srf, retention, wake and the demo) set chgtol 1e-15 and bypass, which skips the evaluation of a device whose terminal voltages moved by less than the tolerances. On the first 1.4 us of macro_patterns (wake and 16 writes, run side by side) the run took 207 s as it was, 172 s with bypass and 252 s with both. The offset deck already runs at reltol 1e-4.

srf_power keeps the default step control and no bypass. It judges no latch output, and a run of it with both options gave the array branch 37.6 against 37.7 pJ in 1.9 times the CPU time, while bypass moved its bias branch from 15.8 to 18.9 pJ. A run of the deck with chgtol 1e-15 alone, to see the energy with the decisions resolved and without bypass, was stopped at 2.6 of its 8.1 us after 41 minutes, so that comparison was not made.

The new step control puts read access, latch_decided and sense_signal within 2% of the last row. The line gap is not settled by it. It is read where both lines still rise fast, and it moves by several millivolts with the step control, so the access bench's figure for bitline_match is not a converged one (see the entry on the lines).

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

## Sense node loaded by the drawn column's wire

The first extraction of the drawn column gave each sense node 5.6 to 6.6 fF of wire against the 1 fF estimate. With the 3.6 fF MIMs still on d and db, the offset bench (`signoff sim signoff/hembi.toml offset --corner tt`, the column's own row 0 as the test cell) gave a gain from storage node to sense node of 0.83, and 28 of the 30 samples a sigma of 14.0 mV and a mean of +12.0 mV. The other two fell outside the bisection's bounds of 40 mV, so the row had no figure. Without the MIMs the same run gave a gain of 1.29, a sigma of 8.72 mV and a mean of +10.9 mV. The MIMs are out, and the wire now adds the capacitance that they added.

## Systematic offset from the drawn column's couplings

Runs of the offset deck without mismatch at tt (one hand copy of a `signoff sim` folder each) put the sense amplifier's offset on the extracted couplings:

| Netlist of the drawn column | Offset at the storage node (mV) | Gain |
| --- | --- | --- |
| extracted devices, no extracted capacitors | -0.5 | 3.84 |
| capacitors to vss only | -2.3 | 2.90 |
| every capacitor, first layout | +11.4 | 1.14 |
| every capacitor, levels under the input quad reworked | +6.7 | 1.16 |

The sums of each mirrored pair's capacitance agreed within 0.03 fF, but not their couplings to the lines that switch while the pair is used. In the first layout the drain of the input pair coupled 0.386 fF to fire and its mirror 0.287 fF, and the clamp drain coupled 0.148 fF to sen and its mirror 0.040 fF. Each input drain now runs half its length on either side of the gate levels. The clamp drains' couplings to sen and vclamp, the lines in the array and write blocks (bl couples 0.79 fF to wde, blr 0.06 fF) and the local sae buffer on one side only are not reworked. The sense-node difference before sae is about 120 to 230 mV in the access bench, so +6.7 mV costs margin but not function.

The offset bench now senses two equal cells of the schematic on the drawn lines. The column's own row 0 was not equal to the cell on the reference line, since its storage node couples to the bitline beside it (0.93 fF over the 16 cells), and it read +19.8 mV against +11.4 mV with two equal cells on the first layout.

## Latch undecided at the strobe on the drawn column

The access bench on the extracted column without the sense-node MIMs (`signoff sim signoff/hembi.toml access --corner C`) gave latch_decided 0.70 at tt but 0.32 at ss_cold and 0.16 at fs_hot, and latch_restore 0.82 and 0.89 there. Reads were still right. q and qb carried 7.4 fF of wire each, 2.3 fF of it between the two, which counts twice while they part. vss shields between the two sides took that coupling to 0.59 fF (and the totals to 8.4 fF). With that layout, a strobe behind six slow inverters instead of four gave latch_decided 0.37 at fs_hot and 0.65 at ss_cold, and eight gave 0.60 and 0.81 with latch_restore 0.98 and 0.99 and read access 5.30 and 5.93 ns (hand copies of `signoff sim` folders with only the timing block changed). The timing block now has eight. The input pair's drains still couple 1.2 fF to the sense nodes, which pulls both down when the latch fires, and a shield under the input quad was not tried.

## Latch well junction not extracted

The schematic had the well's junction to the deep n-well as the kit's pw2dn diode. Magic's sky130A extraction has no device for it, so LVS failed with it (netgen found none in the layout). It is out of the schematic. The extracted netlist carries the junction as 5.9 fF from body to vdd, for a drawn well of 45 um2 and 27 um perimeter (the schematic's diode had 12 and 14). The diode's reverse current at 1.2 V or more is not simulated.

## CI time over its budget

The clean-clone CI runs of 52d22fe and 04bb80f took 44.9 and 42.8 minutes and 236 and 210 CPU-minutes, against 43.8 minutes and 171.6 CPU-minutes for this design and the aim of 150. The step control that resolves the latch (see the entry on latch decisions) is the cause. On the first 0.85 us of macro_patterns at tt (the wake and five writes), run by hand from one `signoff sim` folder with only the options changed, the default chgtol with bypass took 1,142 accepted and 292 rejected time points and 7,210 iterations (49 s), and chgtol 1e-15 with bypass 1,936, 734 and 11,347 (78 to 82 s). What remains is the work of each cycle of the whole macro, about 150 accepted and 40 rejected time points a 50 ns cycle at about 7 ms an iteration. The three attempts at a cut that keeps every figure:

- A 5 ns maximum step on the access deck saved about 10% of its time points and moved the line gap, so the deck keeps 1 ns.
- KLU in place of the default sparse solver. It factors the macro's matrix in about a third of the time, and the access deck at tt took 5.3 minutes against 12.4 side by side with the same figures (read access 3.242 against 3.245 ns, line gap 5.2 against 4.9 mV). At fs_hot, though, the first 0.6 us of the access deck did not finish in 8.6 CPU-minutes with KLU (4.9 without bypass) against 70 s with the default solver, the whole deck at fs_hot and ss_cold had not finished after 24 minutes where the default solver took 9 at fs_hot, and srf_power had not finished after 54 minutes where the default solver, run beside it, took about 43. The decks keep the default solver.
- Solver options on the same 0.85 us of macro_patterns. itl4 30 gave the same 11,347 iterations, so the rejected points are the truncation check's and not failed Newton steps. xmu 0.4 cut the iterations by 4%, chgtol 3e-15 by 19% (but no run shows that every decision is still resolved at every corner), and Gear (21,018), trtol 1 in place of chgtol (14,772) and no bypass (11,304 iterations in 113 against 82 s) cost more.

The drawn column made it heavier still. The clean-clone CI run of 478efed, the first with sixteen extracted columns in the macro decks, took 52.4 minutes and 305.8 CPU-minutes. By bench, summing each run's wall time from its folder: macro_patterns 143 (113 on the schematic column of 52d22fe), access 55 (42), macro_srf 28 (23), retention 24 (17), offset 20 (15), srf_power 19 (21) and wake 13 (10) minutes. Each extracted column adds 462 capacitors, most of them couplings between its own nets. How much of the extra time they cost was not measured. The run of 71d8ce1, with the presets of wake and srf_power on the extracted names so that both decks ran as meant, took 68.8 minutes and 377.1 CPU-minutes (macro_patterns 170, access 63, retention 36, macro_srf 31, srf_power 31, offset 23 and wake 22 minutes). By the sum a 2-core machine would need about 190 minutes, over its 120-minute limit.

Three cuts were then tried on the extracted decks, each measured against the same run folders with only the one setting changed:

- KLU in place of the default sparse solver, again. On the extracted decks it did not stall where it had on the schematic column: the access deck took 6.8 and 6.1 minutes at tt and fs_hot against 13.0 and 11.5 with the default solver, side by side, and read 4.059 against 4.051 ns and 5.352 against 5.299 ns. On the first 0.85 us of macro_patterns at tt it took 114 s of transient analysis against 221 s, on 1,931 and 1,942 accepted time points; the matrix factor fell from 76 to 12 s, and loading the devices (82 s, 72% of the run) is now what costs. The whole `signoff run signoff/hembi.toml -j 8` with KLU in every macro deck took 43.4 minutes and 209.6 CPU-minutes (GNU time) against 377.1 for the whole of the run of 71d8ce1, with every row where it was (worst read access 5.955 ns at ss_cold, sa_offset 8.81 mV, wake 575.4 ns, srf_power 2.033 uW, latch_decided 0.572 at fs_hot, patterns, retention and function_tt without an error). By bench: macro_patterns 104, access 41, offset 24, retention 23, macro_srf 20, srf_power 19 and wake 14 minutes. The macro decks keep KLU. The offset deck, one column with its bias and timing blocks, took no less time with it (24 against 23 minutes) and keeps the default solver.
- chgtol 3e-15 in the access deck, with KLU, at the five corners. Each run took about 5.5 CPU-minutes, but the line gap moved from 5.45, 4.93, 3.61, 4.37 and 6.15 mV to 0.85, 2.06, 3.71, 11.04 and 5.66 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot, and latch_decided at fs_hot fell from 0.572 to 0.527, close to its 0.5. That is the step-control error that the bitline_match row allows for, grown, so the decks keep 1e-15.
- The heap in transparent huge pages. Each ngspice run of a macro deck holds about 2 GB, and loading the devices, which reads their data each time point, takes most of its time. Fewer address-translation misses over that heap would explain the gain, but this was not measured. With GLIBC_TUNABLES=glibc.malloc.hugetlb=1 (the host gives huge pages on request) four runs of the first 0.85 us of macro_patterns at tt took 93.0 to 96.5 CPU-seconds against 107.4 to 113.3 for four without it, all eight side by side, on the same 1,931 time points. The Makefile exports it.

Where the time points go was read from the same 0.85 us at tt: a write cycle takes about 240 accepted time points, nearly all in the 10 ns after each clock edge, where the clock buffers, the timing chain, the wordline and the lines switch. Steps there are 20 to 60 ps. The points were not matched one by one against the event-driven sequencer's 50 ps gate events, so how many of them the events force was not measured.

The clean-clone CI run of c398943, with KLU in the macro decks and the heap in huge pages, took 37.8 minutes and 184.7 CPU-minutes (by bench: macro_patterns 95, access 36, offset 24, retention 19, macro_srf 18, srf_power 15 and wake 11 minutes), with every figure where the run of 71d8ce1 had it within the step control's spread (read access 5.955 against 5.93 ns at ss_cold, latch_decided 0.572 against 0.598 at fs_hot, srf_power 2.033 uW). What stays over the aim of 150 is loading the devices at the step control that the latch needs. Fewer time points need a looser control, which moves the figures as chgtol 3e-15 did, and fewer decks or corners would drop rows.

On two cores, a clean clone of 478dc4a under `taskset -c 0,1` (signoff then ran two simulations at a time) took 88.2 minutes and 161.5 CPU-minutes with the same figures, inside the 120-minute limit of a 2-core machine. Five `make reference` runs shared the other cores for about 37 of its first 39 minutes. By bench: macro_patterns 75, access 25, macro_srf 17, offset 16, retention 13, srf_power 11 and wake 8 minutes, each run faster than beside seven others.

The clean-clone CI run of 80754bf, the same decks with two comments mended, took 30.7 minutes and 171.0 CPU-minutes, with the same figures (by bench: macro_patterns 73, access 29, offset 17, retention 16, macro_srf 14, srf_power 13 and wake 10 minutes). Nothing else of ours ran beside either run, so the same decks' CPU time moved by about 8% between two runs on this machine; why was not measured.

The clean-clone CI run of 9c0ebca, with the bias block's new start-up pull-up and the reconnect bench, took 44.6 minutes and 256.8 CPU-minutes (by bench: macro_patterns 114, access 44, offset 30, macro_srf 22, retention 21, srf_power 17, wake 13 and reconnect 2 minutes). After it, the access deck at tt took 9.2 minutes for 64db68a and 9.0 for 9c0ebca side by side on the same machine with the same figures, so the rise against 80754bf is not the bias change. What else made this machine slower was not measured.

ci_time stays in signoff/pending. The CPU-minutes of a run also depend on what runs beside it: the srf_power deck took about 43 minutes at tt beside five to seven other ngspice runs, and 21 minutes in CI, where it starts last and runs mostly alone.
