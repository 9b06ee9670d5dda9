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

en must stay low until the supplies have settled. Its rising edge resets the sequencer and starts the reference, and with en tied to the supply the reference can stay at zero current. The host must run clk at 20 MHz with a 50% duty cycle from its first rising edge after clk_req rises, and a later start adds to the wake time.

## Results

The sixteen columns are the drawn column's extracted netlist (Magic, capacitance only). The timing block, bias block, wordline drivers, output latches, input buffers and the sequencer are schematics with their wire estimates, which is why signoff's table says "on the schematic". The figures come from the clean-clone `.ci/run` of commit 9c0ebca on an 8-core machine (signoff ran eight simulations at a time, and nothing else of ours ran beside it), read from its run logs. The decks that read the latch run at chgtol 1e-15 with bypass, because at ngspice's default the latch regenerated inside one time step, and the macro decks solve with KLU, which halves their time with the figures within the step control's spread (doc/failures.md). The wake figure is the clock edge at which the host takes the first correct word, so it moves in steps of one 50 ns cycle.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | State |
| --- | --- | --- | --- | --- | --- | --- | --- |
| column_read_access (drawn column alone): wordline to latch outputs (ns) | 10 | 2.73 | 4.20 | 2.18 | 3.70 | 3.82 | met |
| function_tt: macro with sequencer through a self-refresh period, word errors | 0 | 0 | | | | | met |
| patterns: checkerboard and inverse, word errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| read_access: wordline to valid data (ns) | 10 | 4.05 | 5.93 | 3.19 | 5.41 | 5.28 | met |
| read_access_fast: stretch, at tt (ns) | 5 | 4.05 | | | | | met |
| body_bias: body peak over a 16-row burst and four reads (V) | 0.4 | 0.265 | 0.256 | 0.274 | 0.239 | 0.234 | met |
| body_junction: junction current, share of the tail current (%) | 1 | 1e-6 | 2e-7 | 5e-5 | 2e-7 | 4e-5 | met |
| sa_offset: sigma at the storage node, 30 samples (mV) | 10 | 9.22 | | | | | met (mean +8.3 mV) |
| retention: 100 us hold at ff_hot, 1.62 V and 1.98 V, word errors | 0 | | | 0 and 0 | | | met |
| wake: enable to first correct read (ns) | 1000 | 575.4 | 575.4 | 575.3 | 575.4 | 575.4 | met |
| reference_startup: enable to 90% of the reference current (ns) | 1000 | 14.0 | 22.0 | 10.3 | 20.0 | 19.7 | met |
| reference_current (project row): after start-up (uA) | 1 to 4 | 2.00 | 1.75 | 2.43 | 1.78 | 2.22 | met |
| sense_signal (project row): sense-node difference before sae, smaller side (mV) | at least 100 | 174 | 233 | 141 | 164 | 221 | met |
| latch_restore (project row): winning latch output at the strobe, over VDD | at least 0.9 | 0.998 | 0.991 | 0.999 | 0.999 | 0.984 | met |
| latch_decided (project row): q minus qb at the strobe, right sign, over VDD | at least 0.5 | 0.981 | 0.803 | 0.992 | 0.994 | 0.590 | met |
| latch_reset_order (project row): sae's fall after the strobe's (ns) | at least 0 | 0.89 | 1.35 | 0.69 | 1.26 | 1.21 | met |
| unselected_wordline (project row): macro_patterns (V) | 0.2 | 0.019 | 0.016 | 0.022 | 0.014 | 0.020 | met |
| unselected_wordline_read (project row): access bench (V) | 0.2 | 0.019 | 0.016 | 0.022 | 0.013 | 0.020 | met |
| reconnect_time (project row): ref_en after a sleep to the line switch closing (ns) | 550 | 143.8 | 213.0 | 115.8 | 193.8 | 167.7 | met |
| reconnect_closings (project row): line switch closings after that ref_en | 1 | 1 | 1 | 1 | 1 | 1 | met |
| srf_burst_rows (project row): rows refreshed in the srf_power window | 16 | 16 | | | | | met |
| bitline_match (project row): line gap where the wordline starts (mV) | 10 (2.8 on the deck's figure) | 5.4 | 3.0 | 3.5 | 3.0 | 3.1 | missed, listed |
| vclamp_disturbance (project row): peak to peak over a burst and four reads (mV) | 10 | 285 | 237 | 322 | 230 | 284 | missed, listed |
| srf_power: self-refresh average power (uW) | 1.2 | 2.03 | | | | | missed, listed with three attempts |
| model_agreement, logic_bench, logic_reset, flow_violations, slack_slow, slack_fast | | | | | | | not built, listed in signoff/pending |

The drawn column alone (signoff/hembi_column.toml, same run) reads in 2.18 to 4.20 ns from its wordline to its latch outputs, and its bitline, reference line and sense nodes carry 17.9, 18.2, 5.9 and 5.9 fF of extracted wire. srf_power's burst takes 179.3 pJ (array 73.5, timing 56.5, sequencer 16.4, bias 13.8, body 10.4, wordlines 6.9, output latches 1.8) and the idle power is 70 nW. On the schematic column with its wire estimates it took 132.7 pJ, and the drawn column's array branch alone is 33.5 pJ heavier. doc/failures.md sets each branch against the plan's target. The schematic's 3.6 fF MIMs on the sense nodes are gone, because the drawn column's wire loads them as much, and the output strobe now waits eight slow inverters instead of four for the drawn latch nodes (doc/failures.md). The offset's mean of +8.3 mV comes from couplings of the drawn sense amplifier that differ between its two sides. A run without mismatch gives +7.0 mV at tt, and one with every extracted capacitor removed -0.5 mV (doc/failures.md). bitline_match is held on the access deck's figure to 2.8 mV, 10 mV less the deck's largest step-control error, which the reference runs at reltol 1e-4 and chgtol 1e-16 measured on the schematic column of 52d22fe (`make reference CORNER=C`: 11.0, 9.9, 12.1, 9.6 and 11.2 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot). On the drawn column (tree of 478dc4a) the same runs give 7.0, 6.0, 7.8, 6.0 and 7.0 mV, within 10 mV at every corner, with the deck 0.8 to 4.2 mV low; the bar stays at 2.8 mV (doc/failures.md). After a sleep the line switch closes once, 116 to 213 ns after ref_en (the reconnect rows, with the line loaded by the 276 fF that sixteen idle drawn columns present). vclamp held between self-refresh bursts then comes back within 0.6 to 4.8 mV of its level at row 0 after the 8-cycle wait, but 7.7 to 12.5 mV after 3 cycles (`signoff sim signoff/hembi.toml vclamp_hold --corner C`, commit 9c0ebca), so bursts keep the 8-cycle wait. That bench loads the line with the schematic sense amplifier and has no row, so CI does not run it. Figures for the design review findings are in doc/design_review.rst. `make crossings` ran on 27015c4, the drawn column of 71d8ce1 (doc/crossings.md): every locked row and latch_decided are met at the three crossings (read access 3.20 to 5.85 ns, latch_decided 0.86 to 0.99), bitline_match (2.9 to 5.2 mV) and vclamp_disturbance miss as they do at the corners, and the stretch read_access_fast misses at ss, 0 C, 1.62 V with res and cap low (5.85 ns).

CI time: the clean-clone `.ci/run` of 9c0ebca with shared/ beside it, an empty HOME and CI=true, nothing else of ours running on 8 cores, took 44.6 minutes of wall time and 256.8 CPU-minutes (GNU time) and ended SIGNOFF OPEN for hembi, with its planted fault caught, and SIGNOFF PASS for hembi_column, with the layout fault caught. By bench, summing each run's wall time from its folder: macro_patterns 114, access 44, offset 30, macro_srf 22, retention 21, srf_power 17 (it starts last and sets the end of the run), wake 13, reconnect 2 and the column bench 1 minute. The clean-clone run of 80754bf took 30.7 minutes and 171.0 CPU-minutes in an earlier session, also on 8 cores, and its access runs 29 minutes against 44 here. The bias change does not account for that: after the run, the access deck at tt took 9.2 minutes for 64db68a and 9.0 for 9c0ebca side by side on this machine, with the same figures. Against the run of 71d8ce1 (68.8 minutes and 377.1 CPU-minutes) the macro decks solve with KLU and ngspice's heap takes transparent huge pages. That is over the aim of 150 CPU-minutes, and ci_time in signoff/pending lists it. On two cores (a clean clone of 478dc4a, `taskset -c 0,1`, so signoff ran two simulations at a time) `.ci/run` took 88.2 minutes and 161.5 CPU-minutes, inside the 120-minute limit of a 2-core machine, with the same figures; from its second to about its 39th minute five `make reference` runs shared the machine's other cores and its cache. At the speed of the run of 9c0ebca the same sum on two cores would come to about 130 minutes, and no two-core run of it was made.

## Column layout

![The drawn column, turned on its side: sense block on the left, write block, then the 16 cells](doc/column_layout.png)

One column is drawn in Magic Tcl from the kit's device generators (`make layout` runs layout/column.tcl and writes build/layout/hembi_column.gds; `make layout-plot` made the plot above). layout/column.tcl stacks three blocks, each drawn by its own file, and joins them with the bitline, reference line, q and qb on metal2 and the supply straps in the margins.

| Block | File | Height (um) | Holds |
| --- | --- | --- | --- |
| array | layout/array.tcl | 65.7 | 16 cells at a 3.86 um row pitch on one metal3 bottom plate, the reference line with its 16 dummy drains beside the cells, the reference cell and both line resets |
| write | layout/write.tcl | 10.1 | write driver, data select and the inverters on q and qb |
| sense | layout/sense.tcl | 27.5 | clamp pair, isolation and drain switches, precharge, the StrongARM latch in its deep n-well p-well, the local sae buffer and the body driver |

The column is 14.0 um by 104.4 um, 1461.6 um2 (signoff's area figure). Its width is set by the latch's deep n-well with its n-well ring, not by the cell as the plan had it, so sixteen columns are 224 um wide. The clamp pair and the latch input pair are common-centroid quads (A B over B A), the input quad with dummies and the cross-coupled NMOS beside it in the same p-well, and the PMOS are placed symmetrically about the column's centre line. The reference line runs on the same metal and length as the bitline, with its dummy drains beside the cells. The well's junction to the deep n-well is in the extracted netlist as capacitance (Magic has no pw2dn device, doc/failures.md).

signoff/hembi_column.toml holds the drawn column to DRC and LVS and runs benches/column.sp on its extracted netlist: the column alone with the timing block, the bias block and the wordline drivers from their schematics, a one and a zero written and read, and the time from the wordline to the column's latch outputs. Its post script, scripts/netcap.tcl, prints the extracted wiring capacitance of bl, blr, d and db.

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

Other targets: `make build` (the column's GDS, the sequencer's synthesised netlist at transistor level, its event-driven gate model for the macro decks, and the host programs), `make layout` (the GDS alone), `make layout-plot` (doc/column_layout.png), `make test`, `make bench BENCH=access CORNER=ss_cold` for one bench at one corner, `make reference CORNER=ss_cold`, which runs the access deck at one corner (tt unless given) and then the same run at reltol 1e-4 and chgtol 1e-16 (about 36 CPU-minutes on the drawn column) and prints both runs' read access, sense signal, line gap and latch_decided, and `make crossings`, which runs the access, refstart and offset benches once at the three crossings of crossings/hembi_crossings.toml and writes doc/crossings.md (not part of CI).

## Tools

ngspice 45 with XSPICE, Icarus Verilog (the sequencer's mode test), Yosys (with read_slang), Magic (the layout), Tcl, and the SKY130 PDK under $PDK_ROOT, all as installed on the project's machines. `.ci/run` installs make, Tcl and tcllib from Debian and checks that the others are there. `make layout-plot` needs the Python with KLayout's module that $PYTHON_EXE names; CI does not run it.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| netlist/ | one hand-written SPICE subcircuit per block, the column level (the schematic that LVS holds the layout to), and the macro level with its wire estimates |
| rtl/ | the sequencer, hembi_seq |
| benches/ | ngspice testbenches, one per row of the specification, vclamp_hold for the held vclamp line, macro_host.sp with the host, sequencer and pin loads that the macro decks share, and benches/measure with the measurement blocks they include |
| scripts/ | synthesis, the netlister for the synthesised sequencer (transistor level, for srf_power), the generic synthesis and netlister of its event-driven gate model (the other macro decks), and the host programs of the macro benches |
| layout/ | the column's layout: column.tcl stacks the blocks that array.tcl, write.tcl and sense.tcl draw, with drawing helpers in common.tcl |
| signoff/ | the locked limits, the two configurations (hembi.toml for the macro, hembi_column.toml for the drawn column) and the pending list |
| crossings/, demo/ | configurations for `make crossings` and `make demo`, which CI does not run |
| tests/ | known-answer tests of the measurement blocks and of scripts/netcap.tcl, the sequencer's mode test, and tests/faults with the planted faults |
| doc/ | the design review table, the design failures and the layout plot |
