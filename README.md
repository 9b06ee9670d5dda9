# Hembi

Hembi is a 256-bit embedded DRAM hard macro on SKY130 for wearable sensor hubs, organised as 16 words of 16 bits. It keeps a sample buffer alive in self-refresh, reads a word within 10 ns at a 20 MHz access clock, and powers down fully. Every access opens one row of sixteen 1T1C cells (an nfet_01v8 and a 20 fF cap_mim_m3_1 each) and senses all sixteen columns at once.

Each column has a clamped-bitline current sense amplifier. A common-gate clamp on the static line vclamp holds the bitline near 0.3 V, so a stored zero pulls its charge out of a small precharged sense node while a stored one cuts the clamp off. The latch NMOS sit in their own p-well inside deep n-well, and a MIM divider raises that well by about 0.3 V while they regenerate, which lowers their threshold. The well returns to ground after sensing.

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

All figures are from the schematic (transistor level, estimated wire loads); nothing is drawn or extracted yet. They come from the clean-clone `.ci/run` of commit e55d4a7 on an 8-core machine (signoff ran eight simulations at a time), read from its run logs. The clean-clone runs of e6a4370, 087f54b and df89650, which keep its netlists and decks, printed the same figures. The wake figure is the clock edge at which the host takes the first correct word, so it moves in steps of one 50 ns cycle.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | State |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt: macro with sequencer through a self-refresh period, word errors | 0 | 0 | | | | | met |
| patterns: checkerboard and inverse, word errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| read_access: wordline to valid data (ns) | 10 | 4.03 | 5.49 | 3.23 | 5.51 | 4.98 | met |
| read_access_fast: stretch, at tt (ns) | 5 | 4.03 | | | | | met |
| body_bias: body peak over a 16-row burst and four reads (V) | 0.4 | 0.295 | 0.275 | 0.317 | 0.279 | 0.255 | met |
| body_junction: junction current, share of the tail current (%) | 1 | 3e-7 | 8e-8 | 1e-5 | 8e-8 | 9e-6 | met |
| sa_offset: sigma at the storage node, 30 samples (mV) | 10 | 4.50 | | | | | met (mean +0.25 mV) |
| retention: 100 us hold at ff_hot, 1.62 V and 1.98 V, word errors | 0 | | | 0 and 0 | | | met |
| wake: enable to first correct read (ns) | 1000 | 575.6 | 575.6 | 575.6 | 575.6 | 575.6 | met |
| reference_startup: enable to 90% of the reference current (ns) | 1000 | 17.3 | 26.7 | 12.8 | 24.8 | 23.8 | met |
| reference_current (project row): after start-up (uA) | 1 to 4 | 2.00 | 1.75 | 2.43 | 1.78 | 2.22 | met |
| sense_signal (project row): sense-node difference before sae, smaller side (mV) | at least 100 | 136 | 172 | 137 | 173 | 165 | met |
| latch_restore (project row): winner at the strobe, over VDD | at least 0.9 | 0.941 | 0.967 | 0.913 | 0.977 | 0.972 | met |
| bitline_match (project row): line gap where the wordline starts (mV) | 10 | 8.7 | 4.1 | 11.9 | 19.1 | 8.4 | missed at ff_hot and sf_cold, listed with three attempts |
| vclamp_disturbance (project row): peak to peak over a burst and four reads (mV) | 10 | 234 | 213 | 287 | 224 | 237 | missed, listed with four attempts |
| srf_power: self-refresh average power (uW) | 1.2 | 2.15 | | | | | missed, listed with two attempts |
| model_agreement, logic_bench, logic_reset, flow_violations, slack_slow, slack_fast | | | | | | | not built, listed in signoff/pending |

The winning sense node still dips to 0.84 to 0.99 V just after sae (winner_min_v); the strobe waits until it is back, which latch_restore holds. Figures for the design review findings are in doc/design_review.rst, and the runs behind the sense-path changes and the attempts at the missed rows are in doc/failures.md. `make crossings` ran on commit 2c37c22, whose netlists and decks e55d4a7 keeps (doc/crossings.md): refstart and offset meet every row at the three crossings, and access meets every locked row there but the stretch read_access_fast at ss, 0 C, 1.62 V with res and cap low (5.43 ns against 5 ns), while bitline_match (15.4 mV at ff, 70 C, 1.98 V with res and cap high) and vclamp_disturbance miss as they do at the corners.

CI time: the clean-clone `.ci/run` of df89650 on this 8-core machine took 56.3 minutes of wall time and 230 CPU-minutes (GNU time, nothing else running) and ended SIGNOFF OPEN for both configurations, with the planted fault caught and every figure as in the run of e55d4a7. By bench, summing each run's wall time from its folder (eight runs shared the eight cores): macro_patterns 89, srf_power 35, access 33, retention 21, offset 19, macro_srf 18, wake 12 and refstart under 1 CPU-minute. signoff starts srf_power after the other benches, 15 to 24 minutes into the run, so it sets the wall time. Runs of the same netlists and decks have spread widely on this machine: 258 CPU-minutes for e55d4a7, 176 for e6a4370 and 232 for 087f54b (with one access simulation of ours beside it). The total is over the aim of 150 CPU-minutes, and by the sum a 2-core machine would take 90 to 130 minutes, which was not run; ci_time in signoff/pending lists it.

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
| benches/ | ngspice testbenches, one per row of the specification, macro_host.sp with the host, sequencer and pin loads that the macro decks share, and benches/measure with the measurement blocks they include |
| scripts/ | synthesis, the netlister for the synthesised sequencer (transistor level, for srf_power), the generic synthesis and netlister of its event-driven gate model (the other macro decks), and the host programs of the macro benches |
| signoff/ | the locked limits, the two configurations (hembi.toml for the macro, hembi_column.toml for the drawn column, still without a layout) and the pending list |
| crossings/, demo/ | configurations for `make crossings` and `make demo`, which CI does not run |
| tests/ | known-answer tests of the measurement blocks, the sequencer's mode test, and tests/faults with the planted faults |
| doc/ | the design review table and the design failures |
