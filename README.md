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

All figures are from the schematic (transistor level, estimated wire loads); nothing is drawn or extracted yet. They come from the clean-clone `.ci/run` of commit 52d22fe on an 8-core machine with nothing else running (signoff ran eight simulations at a time), read from its run logs. The decks that read the latch run at chgtol 1e-15 with bypass, because at ngspice's default the latch regenerated inside one time step (doc/failures.md). The wake figure is the clock edge at which the host takes the first correct word, so it moves in steps of one 50 ns cycle.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | State |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt: macro with sequencer through a self-refresh period, word errors | 0 | 0 | | | | | met |
| patterns: checkerboard and inverse, word errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| read_access: wordline to valid data (ns) | 10 | 3.25 | 4.69 | 2.55 | 4.30 | 4.10 | met |
| read_access_fast: stretch, at tt (ns) | 5 | 3.25 | | | | | met |
| body_bias: body peak over a 16-row burst and four reads (V) | 0.4 | 0.278 | 0.261 | 0.291 | 0.263 | 0.234 | met |
| body_junction: junction current, share of the tail current (%) | 1 | 1e-6 | 3e-7 | 7e-5 | 2e-7 | 3e-5 | met |
| sa_offset: sigma at the storage node, 30 samples (mV) | 10 | 6.54 | | | | | met (mean +0.48 mV) |
| retention: 100 us hold at ff_hot, 1.62 V and 1.98 V, word errors | 0 | | | 0 and 0 | | | met |
| wake: enable to first correct read (ns) | 1000 | 575.4 | 575.4 | 575.4 | 575.4 | 575.4 | met |
| reference_startup: enable to 90% of the reference current (ns) | 1000 | 11.4 | 17.5 | 8.7 | 16.5 | 15.5 | met |
| reference_current (project row): after start-up (uA) | 1 to 4 | 2.00 | 1.75 | 2.43 | 1.78 | 2.22 | met |
| sense_signal (project row): sense-node difference before sae, smaller side (mV) | at least 100 | 209 | 246 | 186 | 199 | 268 | met |
| latch_restore (project row): winning latch output at the strobe, over VDD | at least 0.9 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| latch_decided (project row): q minus qb at the strobe, right sign, over VDD | at least 0.5 | 1.000 | 1.000 | 1.000 | 1.000 | 0.998 | met |
| latch_reset_order (project row): sae's fall after the strobe's (ns) | at least 0 | 0.90 | 1.32 | 0.69 | 1.21 | 1.13 | met |
| unselected_wordline (project row): macro_patterns (V) | 0.2 | 0.0012 | 0.0009 | 0.0018 | 0.0010 | 0.0013 | met |
| unselected_wordline_read (project row): access bench (V) | 0.2 | 0.0012 | 0.0008 | 0.0018 | 0.0009 | 0.0011 | met |
| srf_burst_rows (project row): rows refreshed in the srf_power window | 16 | 16 | | | | | met |
| bitline_match (project row): line gap where the wordline starts (mV) | 10 (3.9 on the deck's figure) | 4.9 | 5.7 | 7.7 | 3.7 | 4.0 | missed, listed: 11.0 mV at tt at reltol 1e-4 and chgtol 1e-16 |
| vclamp_disturbance (project row): peak to peak over a burst and four reads (mV) | 10 | 206 | 194 | 246 | 216 | 213 | missed, listed |
| srf_power: self-refresh average power (uW) | 1.2 | 1.51 | | | | | missed, listed with three attempts |
| model_agreement, logic_bench, logic_reset, flow_violations, slack_slow, slack_fast | | | | | | | not built, listed in signoff/pending |

srf_power's burst takes 132.7 pJ (array 39.9, timing 46.0, sequencer 16.4, bias 15.2, body 8.2, wordlines 5.2, output latches 1.8), the idle power is 61 nW and the two ticks 0.26 and 0.28 pJ. doc/failures.md sets each branch against the plan's target. A 3.6 fF MIM on each sense node lifts the common mode at sae, so the StrongARM decides a stored zero before the strobe at every corner. bitline_match is held on the access deck's figure to 3.9 mV, because the deck reads the line gap 6.1 mV low against a run of the tt deck at reltol 1e-4 and chgtol 1e-16 (`make reference`, 11.0 mV at tt). vclamp held between self-refresh bursts comes back within 0.8 to 3.3 mV of its level at row 0 after the 8-cycle wait, but 7.7 to 18 mV after 3 cycles (`signoff sim signoff/hembi.toml vclamp_hold --corner C`, commit c281f3a, whose bias block and sense amplifier this design keeps), so bursts keep the 8-cycle wait; that bench has no row, so CI does not run it. Figures for the design review findings are in doc/design_review.rst. `make crossings` ran on 930f28e, the circuit of 52d22fe (doc/crossings.md): every locked row and latch_decided are met at the three crossings, the stretch read_access_fast too (4.65 ns at ss, 0 C, 1.62 V with res and cap low), and vclamp_disturbance misses as it does at the corners.

CI time: the clean-clone `.ci/run` of 52d22fe with shared/ beside it took 44.9 minutes of wall time and 236.1 CPU-minutes (GNU time, nothing else running) and ended SIGNOFF OPEN for both configurations, with the planted fault caught. By bench, summing each run's wall time from its folder: macro_patterns 113, access 42, macro_srf 23, srf_power 21, retention 17, offset 15, wake 10 and refstart under 1 minute. The finer step control took macro_patterns, access and macro_srf up by about 60% against the run of 332517b (71, 26 and 14 minutes). That is far over the aim of 150 CPU-minutes, and by the sum a 2-core machine would take about 118 minutes, close to its 120-minute limit; this was not run. ci_time in signoff/pending lists it.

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

Other targets: `make build` (the sequencer's synthesised netlist at transistor level, its event-driven gate model for the macro decks, and the host programs), `make test`, `make bench BENCH=access CORNER=ss_cold` for one bench at one corner, `make reference`, which runs the access deck at tt and then the same run at reltol 1e-4 and chgtol 1e-16 (about 40 CPU-minutes) and prints both runs' read access, sense signal, line gap and latch_decided, and `make crossings`, which runs the access, refstart and offset benches once at the three crossings of crossings/hembi_crossings.toml and writes doc/crossings.md (not part of CI).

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
