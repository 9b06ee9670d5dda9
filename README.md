# Hembi

Hembi is a 256-bit embedded DRAM hard macro on SKY130 for wearable sensor hubs, organised as 16 words of 16 bits. It keeps a sample buffer alive in self-refresh, reads a word within 10 ns at a 20 MHz access clock, and powers down fully. Every access opens one row of sixteen 1T1C cells (an nfet_01v8 and a 20 fF cap_mim_m3_1 each) and senses all sixteen columns at once.

Each column has a clamped-bitline current sense amplifier. A common-gate clamp on the static line vclamp holds the bitline near 0.3 V, so a stored zero pulls its charge out of a small precharged sense node while a stored one cuts the clamp off. A StrongARM comparator reads the two sense nodes through the gates of its input pair, so a sense node moves only by its signal and the latch's own small nodes (q and qb) do the swinging. Its tail, input pair and cross-coupled NMOS sit in their own p-well inside deep n-well, and a MIM divider raises that well by about 0.3 V while they regenerate, which lowers their threshold. The well returns to ground after sensing. Between self-refresh bursts the reference is off and the vclamp line is held behind a switch.

```
 clk_32k clk en srf cs we addr din          clk_req ready    dout[15:0]
    |     |   |  |   |  |   |    |               ^      ^          ^
 +--v-----v---v--v---v--v---v----v---------------+------+--+       |
 | hembi_seq (SystemVerilog on sky130_fd_sc_hd, clock-gated)|       |
 +--+------------+------------+-------------+---------------+       |
    | row_sel    | act, wr    | ref_en      | din_q                 |
 +--v--------+ +-v----------+ +-v--------+  |                       |
 | 16 wldrv  | | timing     | | bias     |  |                       |
 | NAND+chain| | delay chain| | beta mult|  |                       |
 +--+--------+ +-+----------+ +-+--------+  |                       |
    | wl         | phases       | vclamp    |                       |
 +--v------------v--------------v-----------v--------+  +----------+--+
 | 16 columns: 16 cells, refcell, clamps, latch in   |->| 16 dout     |
 | deep n-well, pre, bodydrv, wdrv                   |  | latches     |
 +---------------------------------------------------+  +-------------+
```

## Results

All figures are from the schematic (transistor level, estimated wire loads); nothing is drawn or extracted yet. They come from the clean-clone `.ci/run` of commit 332517b on an 8-core machine with nothing else running (signoff ran eight simulations at a time), read from its run logs. The wake figure is the clock edge at which the host takes the first correct word, so it moves in steps of one 50 ns cycle.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | State |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt: macro with sequencer through a self-refresh period, word errors | 0 | 0 | | | | | met |
| patterns: checkerboard and inverse, word errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| read_access: wordline to valid data (ns) | 10 | 3.39 | 7.67 | 2.69 | 4.88 | 8.28 | met |
| read_access_fast: stretch, at tt (ns) | 5 | 3.39 | | | | | met |
| body_bias: body peak over a 16-row burst and four reads (V) | 0.4 | 0.271 | 0.253 | 0.291 | 0.255 | 0.227 | met |
| body_junction: junction current, share of the tail current (%) | 1 | 3e-6 | 4e-7 | 2e-4 | 5e-7 | 8e-5 | met |
| sa_offset: sigma at the storage node, 30 samples (mV) | 10 | 4.82 | | | | | met (mean -1.05 mV) |
| retention: 100 us hold at ff_hot, 1.62 V and 1.98 V, word errors | 0 | | | 0 and 0 | | | met |
| wake: enable to first correct read (ns) | 1000 | 575.5 | 575.6 | 575.5 | 575.5 | 575.6 | met |
| reference_startup: enable to 90% of the reference current (ns) | 1000 | 11.4 | 17.5 | 8.7 | 16.5 | 15.5 | met |
| reference_current (project row): after start-up (uA) | 1 to 4 | 2.00 | 1.75 | 2.43 | 1.78 | 2.22 | met |
| sense_signal (project row): sense-node difference before sae, smaller side (mV) | at least 100 | 398 | 478 | 328 | 336 | 447 | met |
| latch_restore (project row): winning latch output at the strobe, over VDD | at least 0.9 | 0.983 | 0.951 | 0.996 | 0.973 | 0.995 | met |
| latch_decided (project row): q minus qb at the strobe, right sign, over VDD | at least 0.5 | 0.687 | 0.047 | 0.960 | 0.738 | -0.044 | missed at ss_cold and fs_hot, listed with three attempts |
| latch_reset_order (project row): sae's fall after the strobe's (ns) | at least 0 | 1.05 | 1.50 | 0.83 | 1.52 | 1.38 | met |
| unselected_wordline (project row): macro_patterns (V) | 0.2 | 0.0012 | 0.0009 | 0.0017 | 0.0009 | 0.0012 | met |
| unselected_wordline_read (project row): access bench (V) | 0.2 | 0.0009 | 0.0007 | 0.0012 | 0.0007 | 0.0009 | met |
| srf_burst_rows (project row): rows refreshed in the srf_power window | 16 | 16 | | | | | met |
| bitline_match (project row): line gap where the wordline starts (mV) | 10 | 35.1 | 8.6 | 28.4 | 14.8 | 6.9 | missed, listed |
| vclamp_disturbance (project row): peak to peak over a burst and four reads (mV) | 10 | 192 | 170 | 223 | 186 | 186 | missed, listed |
| srf_power: self-refresh average power (uW) | 1.2 | 1.50 | | | | | missed, listed with three attempts |
| model_agreement, logic_bench, logic_reset, flow_violations, slack_slow, slack_fast | | | | | | | not built, listed in signoff/pending |

srf_power's burst takes 131.2 pJ (array 37.7, timing 46.1, sequencer 16.4, bias 15.8, body 8.2, wordlines 5.2, output latches 1.8), the idle power is 61 nW and the two ticks 0.26 and 0.28 pJ. doc/failures.md sets each branch against the plan's target. A stored zero at ss_cold and fs_hot is decided by the StrongARM only after the strobe, which is why read access there is 7.7 and 8.3 ns and latch_decided misses; reads are still right, and the attempts are in doc/failures.md. vclamp held between self-refresh bursts comes back within 0.8 to 3.3 mV of its level at row 0 after the 8-cycle wait, but 7.7 to 18 mV after 3 cycles (`signoff sim signoff/hembi.toml vclamp_hold --corner C`, commit c281f3a, whose bias block and sense amplifier's clamps this design keeps), so bursts keep the 8-cycle wait; that bench has no row, so CI does not run it. Figures for the design review findings are in doc/design_review.rst. `make crossings` ran on 332517b (doc/crossings.md): refstart and offset meet every row at the three crossings, and access meets every locked row there but the stretch read_access_fast at ss, 0 C, 1.62 V with res and cap low (5.52 ns against 5 ns); latch_decided misses at ff, 70 C, 1.62 V (0.25), and bitline_match (10.9 and 11.0 mV at the two fast crossings) and vclamp_disturbance miss as they do at the corners.

CI time: the clean-clone `.ci/run` of 332517b with shared/ beside it took 42.2 minutes of wall time and 175.7 CPU-minutes (GNU time, nothing else running) and ended SIGNOFF OPEN for both configurations, with the planted fault caught. By bench, summing each run's wall time from its folder: macro_patterns 71, access 26, srf_power 26, retention 16, macro_srf 14, offset 13, wake 8 and refstart under 1 minute. That is over the aim of 150 CPU-minutes, and by the sum a 2-core machine would take about 90 minutes, which was not run; ci_time in signoff/pending lists it.

## Use

The sign-off command `signoff` is required. It is installed on the project's machines and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. While rows of the specification are open, `signoff run` ends SIGNOFF OPEN, and signoff/pending lists each open row with its figure and reason.

Run the macro at the typical corner on a short demo program (four words written and read back by the sequencer, about 4 CPU-minutes) and print the words it read:

```
make demo
```

Run the tests, the build and the whole sign-off, as CI does:

```
make check
```

Other targets: `make build` (the sequencer's synthesised netlist at transistor level, its event-driven gate model for the macro decks, and the host programs), `make test`, `make bench BENCH=access CORNER=ss_cold` for one bench at one corner, and `make crossings`, which runs the access, refstart and offset benches once at the three crossings of crossings/hembi_crossings.toml and writes doc/crossings.md (not part of CI).

## Tools

ngspice 45 with XSPICE, Icarus Verilog (the sequencer's mode test), Yosys (with read_slang), Tcl, and the SKY130 PDK under $PDK_ROOT, all as installed on the project's machines. `.ci/run` installs make, Tcl and tcllib from Debian and checks that the others are there.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| netlist/ | one hand-written SPICE subcircuit per block, and the column and macro levels with wire estimates |
| rtl/ | the sequencer, hembi_seq |
| benches/ | ngspice testbenches, one per row of the specification, vclamp_hold for the held vclamp line, macro_host.sp with the host, sequencer and pin loads that the macro decks share, and benches/measure with the measurement blocks they include |
| scripts/ | synthesis, the netlister for the synthesised sequencer (transistor level, for srf_power), the generic synthesis and netlister of its event-driven gate model (the other macro decks), and the host programs of the macro benches |
| signoff/ | the locked limits, the two configurations (hembi.toml for the macro, hembi_column.toml for the drawn column, still without a layout) and the pending list |
| crossings/, demo/ | configurations for `make crossings` and `make demo`, which CI does not run |
| tests/ | known-answer tests of the measurement blocks, the sequencer's mode test, and tests/faults with the planted faults |
| doc/ | the design review table and the design failures |
