Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
is a failing case they worked through by hand, with the fix that went into the plan and the run
or test that now covers it. Figures name the run that made them. A second set of cases, found
later by reading the plan and the specification, follows the first.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bitline was the latch NMOS source, so it sat near VDD less a threshold when the
       wordline rose and a stored one read as a zero.
     - Critical
     - Common-gate clamp on the static line vclamp holds the bitline near 0.3 V. The latch has
       its own tail (sae).
     - access bench: bl_one_v, blr_one_v, bl_zero_v, blr_zero_v at the wordline's 50% point
       and dd_one_mv, dd_zero_mv just before sae. In the clean-clone CI run of 52d22fe (StrongARM latch with 3.6 fF sense-node MIMs, decks at chgtol 1e-15) the lines sit at 0.32 to 0.43 V at the wordline's 50% point at the five corners, below 0.45 V, and 3.7 to 7.7 mV apart where the wordline reaches 10%. Runs of the deck at reltol 1e-4 and chgtol 1e-16 (`make reference CORNER=C`) give 9.6 to 12.1 mV there, over 10 mV at tt, ff_hot and fs_hot, so bitline_match is missed and listed. Before sae, d minus db is 186 to 268 mV on the smaller side (sense_signal).
   * - 2
     - A switched sense-current bias line charged from 2 uA far too slowly and could pull the
       reference toward its zero-current point.
     - Critical
     - vclamp is static while ref_en is high and decoupled by a MIM. Each column switches its
       clamp with a series device on sen.
     - refstart bench (start_ns, vclamp_settle_ns) and access bench (vclamp_disturb_mv over
       16 back-to-back reads). In the clean-clone CI run of 52d22fe: reference current at 90% in 8.7 to 17.5 ns, vclamp within 5 mV in 296 to 521 ns after a cold start (the held line's switch and timer), and vclamp moving by 194 to 246 mV over the burst and four reads, which is open and listed.
   * - 3
     - The latch was released before the charge arrived and the strobe caught it unresolved.
     - Critical
     - Signal held as charge on floating sense nodes, strong switched tail after the transfer,
       strobe after sae.
     - access bench: dd_strobe_one_mv, dd_strobe_zero_mv. Same runs: at least 830 mV at the strobe at every corner.
   * - 4
     - The body level was an open-loop ratio of one MIM to the pw2dn junction, so it reached
       0.44 to 0.55 V at the fast corners.
     - High
     - A load MIM of over three times the junction fixes the ratio between two MIMs.
     - access bench: body_peak_v and junction_pct at every corner (locked rows body_bias and
       body_junction). Same runs: 0.255 V (fs_hot) to 0.317 V (ff_hot), junction current below 1e-5 % of the tail current.
   * - 5
     - Refresh ran only in self-refresh, so a row written in Active mode could go unrefreshed
       for more than 100 us.
     - High
     - The refresh timer counts clk_32k whenever en is high and keeps its phase across srf.
     - The sequencer implements it. tests/seq_modes_tb.sv runs Active-mode bursts and
       self-refresh exits, fails if a timer request comes before the burst of the one before
       it or if a row goes more than 93 us between burst restores. The same check over the
       model of the macro belongs to the logic bench, which is not built yet and is listed in
       signoff/pending.
   * - 6
     - The self-refresh budget left out the sequencer's clock energy and most line switching.
     - High
     - Host-side registers clock-gated with dlclkp in self-refresh, strobe, dout, din and wsel
       still in refresh, budget rebuilt from counted loads.
     - srf_power bench, one supply branch for each block group. srf_power reports one energy per supply branch, but its run stops near 65 us inside the first burst (doc/failures.md), so no energy is reported yet. Open and listed.
   * - 7
     - Charge shared with the bitline before it reached the latch gave an offset near 15 mV.
     - Medium
     - The clamp moves the cell's charge into a sense node, so the gain from storage node to
       sense node is above 1.
     - offset bench: gain (sense-node difference for a 10 mV storage step around the trip
       point, in each mismatch sample). offset bench, 30 samples at tt: gain 0.97 to 1.40.
   * - 8
     - The reference line had no reset device.
     - Medium
     - Reset on the reference line, dummy load equal to the bitline.
     - access bench probes of finding 1.
   * - 9
     - A 91.6 us deck without a maximum step runs about 900,000 steps.
     - Medium
     - Every deck longer than 10 us sets its maximum step (5 ns).
     - macro_srf, retention and srf_power set it. Run times are in the README.
   * - 10
     - The offset budget left out the clamps and the latch PMOS, which conduct before sae.
     - High
     - Clamps W 4 / L 0.5, latch NMOS 2 um2, latch PMOS behind a header on sae.
     - offset bench: sigma over 30 samples (locked row sa_offset), and d_before_sae_v,
       db_before_sae_v, ipull_na, ipullb_na in each sample. The first cut's 30 samples at tt
       gave a sigma of 5.55 mV and a mean of +4.85 mV (see finding 16).
   * - 11
     - 256 body pulses a burst would cost 15 to 20 pJ.
     - Medium
     - In a burst the well was raised once before row 0 and returned after row 15. The first
       cut showed that the floating well drifts with the time step (finding 12), so the well is
       now pulsed and reset once a row in a burst as well, and the energy is counted.
     - srf_power: energy_vbody_pj, the body drivers' own branch.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Leaving self-refresh between bursts had no defined reference wait, ready level or clock
       owner, so the first read could open a row with the clamps off, or the host and
       sequencer could wait for each other.
     - High
     - ready is low throughout self-refresh. srf falling raises clk_req and ref_en without a
       clock and enters the full 8-cycle reference wait before ready.
     - tests/seq_modes_tb.sv drops srf between bursts, during a burst's wait, at every row
       of a burst and on the two edges after it (the synchronisers are clock-gated in a
       burst), and from 12 cycles before to 12 cycles after a timer request, and fails unless
       clk_req and ref_en are high 1 ns later and ready waits at least 10 clock edges.
   * - 2
     - No sign-off configuration checks the drawn column's DRC, LVS or extracted read time, so
       a swapped d/db or slow bitline in the layout would pass.
     - High
     - signoff/hembi_column.toml, of kind analog, holds the drawn column to DRC and LVS and
       runs its own read bench on the extracted netlist at the five corners. signoff/hembi.toml
       lists the drawn column with its layout, so every macro row, read_access, body_bias and
       body_junction among them, is taken on sixteen extracted columns.
     - signoff run of both configurations in CI. The planted layout fault
       (tests/faults/well_strap.patch, the latch well's strap to the body line left out) is
       caught by lvs.

Review of the first cut
-----------------------

The first cut was run on a clean clone and its waveforms were read at tt and ss_cold. Each
finding below was shown by a simulation. The fixes that have landed name the run that covers
them, and the rest stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - In a refresh burst the latch body was raised once and floated for 16 rows while the
       latch tail floated up to about 1.2 V after each row. The body reached 0.41 to 0.43 V by
       row 5 at a 5 ns maximum step and drooped to about 0.1 V at 1 ns.
     - Critical
     - The body is pulsed and reset once a row in a burst too, so the reset NMOS holds it at
       ground between rows. The 256 pulses a burst are counted in srf_power.
     - macro_srf (function_tt) runs the whole period. The access bench now opens a 16-row
       burst before its writes and reads, and body_peak_v and junction_pct are the worse of
       the burst and the reads (`signoff sim signoff/hembi.toml access --corner tt`: burst
       0.296 V, reads 0.298 V). The 5 ns against 1 ns comparison is in doc/failures.md.
   * - 13
     - macro_srf and srf_power stopped with "Timestep too small" in row 5 of the first burst.
     - Critical
     - The fix of finding 12 cured it. macro_srf ran through 95.1 us with no error at a 25 ns
       maximum step, once with the free-running digital host clock and once with the gated ring
       that the macro decks now use.
     - macro_srf at tt, 0 word errors (doc/failures.md names the runs).
   * - 14
     - vclamp lost about 136 fC while the latch regenerated and was kicked back by precharge,
       so it swung between 0.75 and 1.17 V over 16 reads.
     - High
     - An NMOS switch on sen between each clamp drain and its sense node opens before sae, so
       regeneration and precharge no longer reach vclamp. The line still moves by about
       230 mV each access, because the clamps charge the bitlines back from their 0 V reset
       (doc/failures.md), and the offset's systematic part went with this change.
     - access: vclamp_disturbance and bitline_match are rows of hembi.toml, both listed in
       signoff/pending (213 to 287 mV; line gap 19.1 mV at sf_cold, CI run of e55d4a7).
   * - 15
     - The winning sense node fell to 1.00 V (tt) and 1.06 V (ss_cold) after sae and took about
       3 ns to recover, so the strobe sampled it near 1 V.
     - Medium
     - The strobe two delay-chain stages later, after the winner is back near VDD, and latch
       PMOS at W 1 (W 2 at first, see finding 20). The dip to 0.84 to 0.99 V remains, since
       both latch NMOS conduct until the loser passes their threshold.
     - access: latch_restore (winner at the strobe at least 0.9 VDD), 0.91 to 0.98 at the five
       corners in the CI run of e55d4a7; winner_min_v printed.
   * - 16
     - The offset samples had a mean of +4.85 mV beside a sigma of 5.55 mV.
     - Medium
     - Part of both was the solver: at the default reltol of 1e-3 single samples moved by 2
       to 4 mV with the bisection bounds and the step. The deck now runs at reltol 1e-4
       (doc/failures.md). The 30 samples then gave a sigma of 4.72 mV and a mean of
       +3.50 mV, and a run without mismatch +3.91 mV. With the clamp drains off the sense
       nodes (finding 14) the run without mismatch gives +1.09 mV.
     - sa_offset, 30 samples at tt (sigma 4.50 mV, mean +0.25 mV in the CI run of e55d4a7).
   * - 17
     - CI took 136 minutes and 571 CPU-minutes on a busy machine and failed on time-outs.
     - High
     - The macro decks share one host file whose clock stops between accesses, the long decks
       set a maximum step for their idle spans, the pattern, wake and self-refresh programs
       lost their idle cycles, and srf_power runs one period with the same host. The whole-macro
       decks still cost about 20 to 30 CPU-seconds a clock cycle, so CI stays over its aim.
       Since then the macro decks drive the macro from an event-driven gate model of the
       synthesised sequencer, which lets them run at trtol 7 (macro_srf 56 to 20 CPU-minutes
       at tt), srf_power takes one burst, two ticks and an idle span instead of the whole
       period, and the offset deck reads earlier with fewer bisection steps.
     - CI wall and CPU time in the README; ci_time in signoff/pending.

Review of the body pulse change
-------------------------------

One reviewer who had no part in the change to one body pulse a row read it at the worst corners
and made one access run at ff_hot on it (16 back-to-back reads at 50 ns: body peak 0.317 V,
junction current 6.9e-6 % of the tail current, read access 2.65 ns, no rise of the well from
read to read). The pulse ends before the falling clock edge at ss_cold (about 8 ns from tap4 to
chain18) and the reset then has about 40 ns against a time constant of about 0.3 ns, so the well
is at ground before every row. A burst row differs from an Active read only in that the strobe
does not fire. Two findings were reported, both by hand count or by reading the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The bpulse line (about 69 fF of wire, gates and drain) now switches 16 times a burst,
       about 3.6 pJ from vdd_timing that no budget line holds. With the body drivers' own 16 to
       17 pJ on vdd_body, a burst's body pulses cost about 20 pJ, which leaves almost no margin
       at the top of the budget.
     - Medium
     - Count bpulse as a ninth control line, and judge the pulse cost from vbody and the
       timing branch together.
     - srf_power reports the timing branch and the body branch per period.
   * - 19
     - The runs that show the self-refresh period working save only dout and the wordlines, so
       they say nothing of the well level between burst rows.
     - Low
     - Take the body peak over a 16-row burst in the access bench.
     - access prints body_burst_v and junction_burst_pct, and the locked rows take the worse
       of burst and reads, at every corner.

Review of the sense path change
-------------------------------

One reviewer who had no part in the drain switches, the wider latch PMOS and the later strobe
ran the access bench at sf_cold on the change and on the netlists before it, a short deck of the
whole macro with two stored words read at the five corners (and variants with one part of the
change at a time at sf_cold), and offset bisections without mismatch with a 10 mV threshold
shift on one device. It read the other benches without running them. No word read wrong in any
of its runs, and the burst at sf_cold kept the body at 0.280 V. Four findings were reported.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The sense-node difference before sae fell at sf_cold from +243 to +118 mV for a stored
       one in the access bench (a stored zero stayed near -190 mV), and in the short deck the
       smaller side fell from 151 to 84 mV, under the plan's 0.1 V. The W 2 latch PMOS caused
       most of it (its load on the sense nodes), the drain switches about 30 mV on the zero
       side, since they conduct only in weak inversion with mid near VDD less a threshold.
     - High
     - Latch PMOS at W 1 instead of W 2. In a single column at sf, W 0.42, 1 and 2 gave 201,
       179 and 149 mV and the winner at the strobe 0.90, 0.99 and 1.0 VDD. The plan's 0.1 V is
       now a row.
     - access: sense_signal (dd_min_mv at least 100 mV) at every corner.
   * - 21
     - vclamp still moves by about 230 mV each access, and the new start-of-access spread
       (22 to 33 mV) is a different figure, not the one the row asks for. The zero read's line
       gap at sf_cold grew from 14.8 to 25.2 mV.
     - High
     - vclamp_disturbance stays a row on the peak to peak, listed. Three attempts at it are
       recorded in doc/failures.md.
     - access: vclamp_disturbance and bitline_match, both in signoff/pending.
   * - 22
     - The falling sen edge pulls both sense nodes down through the drain switches before sae,
       by 73 to 165 mV at sf_cold, always in favour of the stored value in the runs made. The
       comments gave the strobe 1.9 and 2.6 ns after sae where the macro shows 1.5 and 2.2 ns.
     - Low
     - Comments corrected to the access bench's figures. latch_restore holds the winner at the
       strobe.
     - access: latch_restore and winner_min_v at every corner.
   * - 23
     - Read access grew by about 1.1 ns (5.51 ns at sf_cold, 4.19 ns at tt), leaving 0.8 ns of
       the stretch row at tt.
     - Low
     - None needed.
     - access: read_access and read_access_fast.

Review of the second energy budget
----------------------------------

The first design measured 188.2 pJ a burst and 2.15 uW in self-refresh. Two reviewers who had no
part in the second budget recounted it by hand from the netlists and the measured split, one after
the other, and the plan was changed after each. Their findings continue the numbering of this
table. The counts are by hand; the runs that cover them are the srf_power branches of the design
that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The control lines cannot come down to 24 pJ by sizes alone. The estimated wire (30 fF a
       line) does not shrink with the devices, and with the smallest column sizes that held the
       rows the lines still switch about 566 fF a row, 29 pJ a burst.
     - High
     - Lines budgeted at 28 pJ and the chain, taps and gate stages at 12 pJ, the rest taken from
       the latch (finding 28). drst merged into blrst, drivers and gate stages cut to the new
       loads, the column's gate load on sen, sae, pre_n, blrst, wde and bpulse reduced.
     - srf_power: energy_vtiming_pj, 46.0 pJ against 36 pJ (CI run of 52d22fe). The access
       bench's 16-row burst split by group at tt gives the line drivers 25.4 pJ and the chain,
       taps, gate stages and inputs 20.6 pJ.
   * - 25
     - Decoding row_sel still leaves 17 flip-flops on the core clock, about 15 pJ over a
       31-cycle burst, not 7.
     - High
     - row_sel decoded from a 4-bit row register and act, the six synchroniser flip-flops on a
       clock gate closed in a burst, so 11 flip-flops are clocked in a burst.
     - srf_power: energy_vseq_pj, 16.4 pJ against 8 pJ (CI run of 52d22fe), over because the
       wait stays at 8 cycles; tests/seq_modes_tb.sv (row_sel one-hot or zero at every edge, srf
       falling at every row of a burst).
   * - 26
     - A latch PMOS at minimum width brings the winning sense node back too slowly, about
       0.83 VDD at the strobe at ff_hot against the 0.9 of latch_restore.
     - High
     - The StrongARM latch does not regenerate on the sense nodes, and latch_restore is judged
       on its output (q or qb) at the strobe.
     - access: latch_restore (winner_strobe_frac) at every corner.
   * - 27
     - The reference line cannot reach 10 pJ with an 8-cycle wait, and a line held between
       bursts drains through the replica and skips the start-up kick.
     - High
     - The line is held behind a switch with a settling timer, and the replica node is emptied
       so the start-up detector kicks the multiplier. The wait stays at 8 cycles (finding 29).
     - vclamp_hold at the five corners (18 mV off at row 0 after 3 cycles at ff_hot); srf_power:
       energy_vbias_pj, 15.2 pJ against 11 pJ (CI run of 52d22fe).
   * - 28
     - A 20 fF sense node that still regenerates costs about 39 pJ a burst in the array.
     - Medium
     - StrongARM latch reading the sense nodes through its input pair, minimum inverters on q
       and qb in front of the select and the output latch.
     - srf_power: energy_varray_pj, 39.9 pJ against 26 pJ (CI run of 52d22fe); sa_offset,
       sense_signal and read_access at every corner.
   * - 29
     - A 3-cycle wait needs vclamp within 5 mV 150 ns after ref_en, but the line (about
       0.64 pF) behind the replica settles with a time constant near 105 ns.
     - Critical
     - The wait stays at 8 cycles unless a bench shows vclamp within 5 mV at row 0 after
       91.6 us off at every corner.
     - vclamp_hold prints vclamp_row0_error_mv. It is over 5 mV, so the sequencer's SRF_WAIT
       stays 8.
   * - 30
     - strobe, sae and wde all ended on the tap1 edge, and a StrongARM resets q and qb as soon
       as sae falls, so the output latch could capture the reset.
     - High
     - sae falls from tap2, two chain stages after the strobe.
     - access: latch_reset_order (strobe_reset_gap_ns at least 0) at every corner.
   * - 31
     - Short unstarved delay stages cost more than the long-L chain for the same delay.
     - High
     - The long-L chain is kept. A chain starved from the bias was not built.
     - srf_power: the timing branch; the chain's share is about 9 pJ of the access bench's
       16-row burst at tt.
   * - 32
     - With row_sel decoded, 17 flip-flops on the core clock cost 11.4 pJ over 23 cycles,
       more over 31, against a 9 pJ line.
     - Medium
     - The six synchronisers are clock-gated in a burst, and an srf fall in a burst is seen two
       edges after it.
     - srf_power: energy_vseq_pj; tests/seq_modes_tb.sv.

Review of the StrongARM change
------------------------------

One reviewer who had no part in the StrongARM latch, the lighter lines, the held vclamp and the
decoded sequencer read the change of commit 28f3c51 and ran, one at a time, the access bench at
ss_cold, fs_hot and ff_hot with waveforms written out, the offset bench at ss_cold with both cells
at a stored zero's level, the vclamp_hold bench at ss_cold and ff_hot, and the sequencer's mode
test, about 50 CPU-minutes in all. It did not run the crossings, srf_power, or the bias block's
en and short-pulse cases at transistor level. No word read wrong in its runs. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - A stored zero at ss_cold and fs_hot was decided after the strobe and after wde. Before
       sae a zero's side sat near 0.5 V and the reference side near 1.0 V, the input pair's
       kickback took both lower, and q minus qb at the strobe was -76 mV (ss_cold) and +72 mV
       (fs_hot). Read access was 7.67 and 8.28 ns. dout came out right only because the output
       latch set late while the strobe was still high, and an undecided latch restores a zero.
     - High
     - A 3.6 fF MIM on each sense node, the third of the attempts in doc/failures.md. The word
       that macro_patterns read wrong with it came from the simulator's step control, which
       took the latch's regeneration in one step. The decks that read the latch now run at
       chgtol 1e-15 with bypass. On the drawn column the MIMs went out again, because its
       extracted wire loads the sense nodes as they did, and the strobe waits eight slow
       stages instead of four for the latch nodes' wire.
     - access: latch_decided (q minus qb at the strobe at least VDD/2, right sign, for a stored
       one and a stored zero) at every corner, 0.998 to 1.000, and read access 2.55 to 4.69 ns
       in the clean-clone CI run of 52d22fe; macro_patterns 0 word errors at the five corners.
       On the drawn column, latch_decided 0.60 (fs_hot) to 0.99 and read access 3.19 to
       5.93 ns (clean-clone CI run of 478efed).
   * - 34
     - The offset bench at ss_cold with both cells at a stored zero's level (-0.04 V) found no
       decision at either bisection bound: the sense nodes sat near 0.5 V, where the latch did
       not regenerate in 20 ns. The sa_offset row is taken with both cells at 0.1 V, where the
       sense nodes sit near 1.2 V, above where a real zero read leaves them.
     - High
     - The 3.6 fF sense-node MIMs of finding 33 lift the sense nodes' common mode at sae.
     - A copy of the offset deck with both cells at -0.04 V, run at ss_cold with three
       mismatch samples (`signoff sim` on a scratch configuration, not in CI): the latch
       decided at both bisection bounds in every sample, the sense nodes sat at 1.17 to 1.22 V
       before sae, and the offsets were -1.72 to 2.66 mV. The offset bench keeps its 0.1 V
       level. That run was on the schematic column with the MIMs. On the drawn column without
       them, the same case with all 30 samples at ss_cold (scratch configuration
       build/scratch/f34/zero.toml, not in CI) decided in every sample, with the sense nodes at
       0.97 to 1.16 V before sae and offsets of -9.5 to +11.7 mV (sigma 5.54 mV).
   * - 35
     - latch_restore and winner_min_v were taken only up to the strobe, so they passed while
       the latch had not regenerated (latch_restore 0.951 at ss_cold with q minus qb at -76 mV).
     - Medium
     - The new row latch_decided judges the separation at the strobe, which latch_restore
       alone did not. It missed at ss_cold and fs_hot until the MIMs of finding 33 went
       in, and on the drawn column until the strobe waited eight stages. It is met at every
       corner now.
     - access: latch_decided and latch_restore at every corner.
   * - 36
     - The body pulse peaked at 0.227 V at fs_hot and 0.253 V at ss_cold, under the plan's
       0.26 V, because the junctions of the seven NMOS now in the well were left out of the MIM
       ratio.
     - Low
     - None in this change. A coupling MIM of 2.25 um was tried together with the LVT input
       pair of finding 33 (body 0.297 V at ss_cold, 0.343 V at ff_hot) and not kept with it. The body rows (at most 0.4 V, junction current
       at most 1%) are met.
     - access: body_bias and body_junction at every corner.
   * - 37
     - The bitline_match reason in signoff/pending quoted the figures of the earlier design.
       At ff_hot the lines were within 1 mV 0.25 ns before the wordline's 10% point and 14 mV
       apart at it.
     - Low
     - Reason rewritten with the present figures.
     - access: bitline_match, listed.

The reviewer found sound: the output latch against the StrongARM reset (both one and zero low
during the reset, which is the latch's hold state, strobe_reset_gap_ns 0.83 to 1.52 ns), the NMOS
restore (a stored one at 0.78 V at ss_cold and 1.25 V at ff_hot 1.98 V after writes and restores,
writes followed by reads correct), the held vclamp's 8-cycle wait, and the sequencer's mode test
(44 bursts, no error), with the decoded row_sel's glitches masked by wlen, which rises only at tap4.

Finding after the held line landed
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - After a sleep, link's edge lifted det through the long pull-up's gate and reopened the
       line switch, so vclamp floated.
     - High
     - A minimum switch on link, the long gate tied low.
     - reconnect_time and reconnect_closings at every corner.
