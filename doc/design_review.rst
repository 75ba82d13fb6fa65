=====================================
cbsram16x16 design review of the plan
=====================================

1. Scope
========

The plan was read against the specification before any circuit existed.
Each finding below is a case that fails in the plan as first written, at its
worst corner. The fix is the one built, the covering bench names the figure
that shows the case, and the last column gives that figure now. Figures come
from the CI run named in the README, with the drawn column extracted
and the other blocks as schematics.

2. Findings
===========

The table lists each finding with its severity, the fix and the bench figure
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R1
     - Inputs held only to the falling clock edge rewrite the word just
       written, and an address that moves at the fall gives the next row a
       short wordline pulse.
     - serious
     - A, DIN, CE and WE are registered at the rising edge in cb_logic. WLE
       reaches the final wordline NANDs through a replica of the predecoder,
       so it arrives after the registered address has settled.
     - march.bit_errors at every corner, with inputs moving at the hold
       limit, consecutive words opposite and DIN toggling on every write
       (rows write_read_tt and write_read)
     - march.bit_errors 0 at all 5 corners
   * - R2
     - A plain wide sink as boost drags RAIL down, and in sleep the diode
       charges the unloaded MIM up, so RAIL starts high at wake-up.
     - serious
     - SLP cuts the diode and the sink at their drains. The boost leg is a
       replica of ten diodes and sinks at the same density. BOOST runs only
       through the low phase after release.
     - wake.rail_eq_e0_v, rail_eq_e1_v, rail_long_e0_v, rail_long_e1_v;
       power.boost_active_v
     - wake.rail_eq_e0_v below 0.3 mV at every corner, since the first
       wake-up now starts from RAIL at 0 V; rail_eq_e1_v 0.481 (ss_cold) to 0.868
       (ff_hot); rail_long_e0_v 0.560 (ss_cold) to 0.882 (ff_hot);
       power.boost_active_v 0.0005 (tt)
   * - R3
     - At ss_cold VDD is below twice the PMOS threshold, so PMOS switches
       alone cannot pass RAIL and the old split survives precharge. Precharge also overlapped
       the closing wordline.
     - serious
     - NMOS devices on PRE in parallel with MP1, MP2 and MEQ. PRE_b falls
       only after the dummy wordline DWL is low.
     - access.release_bl_v, access.release_blb_v and access.bit_errors
       (word 0 then word 15 of opposite data), every corner
     - access.release_bl_v 0.549 (ss_cold) to 0.878 (ff_hot),
       release_blb_v 0.551 (ss_cold) to 0.878 (ff_hot); access.bit_errors
       0 at all 5 corners
   * - R4
     - The pair's own Vt offset, amplified between release and wordline
       rise, sets a split against the data far above the leakage term.
     - serious
     - MC1 and MC2 sized for matching (W L at least 0.6 um2, small W/L).
       The split budget carries the offset term.
     - access.split_wl_mv under 16 mismatch samples (row read_mismatch);
       pairleak.trip_ratio_offset for a three-sigma pair
     - access.split_wl_mv -6.65 to 19.29 mV over the mismatch runs;
       pairleak.trip_ratio_offset 27.4 (ss_cold) to 96.5 (ff_hot)
   * - R5
     - At ff_hot RAIL sits so high that lowering the lines gains almost no
       RSNM, below the 10 % row.
     - serious
     - RSNM was swept against line level at the five corners first, and the
       diode sized to keep RAIL inside the window at fast PMOS corners.
     - rsnm.gain_pct at every corner (row read_margin_gain); make sweep
     - rsnm.gain_pct 6.38 (sf_cold) to 10.8 (ff_hot); row
       read_margin_gain is pending
   * - R6
     - The RSNM bench held the lines at the generator output with WL high,
       a level the macro never has after an access.
     - moderate
     - One full-swing read and one low phase give the level at release. The
       butterfly is taken at the higher of that level and RAIL through
       100 ohm.
     - rsnm.line_level_v against access.release_bl_v
     - rsnm.line_level_v 0.551 (ss_cold) to 0.887 (ff_hot) against
       access.release_bl_v 0.549 (ss_cold) to 0.878 (ff_hot), nominal
   * - R7
     - Decap fill of the stock flow adds gate leakage to the always-on
       logic in sleep and breaks the kit's DRC.
     - serious
     - The stock flow places and routes the sequencer with fill cells only
       and no clock tree, and the macro simulates its routed netlist.
     - sleep.i_sleep_na at ff_hot with the routed netlist; flow.violations
     - sleep.i_sleep_na 474.2 (ff_hot, worst input state); 0 violations
   * - R8
     - DOUT driven from VDDP sags through mid-rail in sleep and loses a
       word read just before SLEEP.
     - serious
     - cb_dout is an always-on latch gated by SLP, so DOUT keeps the last
       word through sleep.
     - sleep.dout0_v, dout1_v and i_load_na; wake.bit_errors includes a
       check of DOUT after 1 us of sleep entered right after a read
     - sleep.dout0_v 1.32 and dout1_v 1.32 (ff_hot, DOUT high in the worst
       input state), i_load_na 53.0 (ff_hot); wake.bit_errors 0 at all 5
       corners
   * - R9
     - An open IBIAS pin winds up in sleep and pulls RAIL down at wake-up.
     - moderate
     - The IBIAS diode stays on its pin. Every bench models the host
       reference as a PMOS mirror from VDD switched by SLEEP.
     - sleep.ibias_v and i_ibias_na; wake.ibias_sleep_eq_v and ibias_peak_ua
     - sleep.ibias_v 0.0125 (ff_hot), i_ibias_na 0.333 (ff_hot);
       wake.ibias_sleep_eq_v 0.0021 (fs_hot) to 0.047 (sf_cold),
       ibias_peak_ua 5.04 (ss_cold) to 5.64 (ff_hot)
   * - R10
     - The planned decks cost three to five CPU hours.
     - serious
     - Data by .ic where no write is asked for, the clock stopped in sleep,
       access in four cycles, faults on short decks.
     - seconds per simulated cycle and the whole CI time in the README
     - 52 to 56 min a march run and 61 to 88 s an access run; the
       whole CI run took 73 min, against the 30 min aimed at

3. Second reading
=================

A second reading of the plan found four cases in the timing of sleep and in
the march. Each is entered here with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - S1
     - SLEEP released just after a rising edge is sampled one period later,
       and the first read ends 22.6 ns after release.
     - serious
     - SLEEP's release is sampled at the falling edge, the boost runs
       through the low phase, and the first access is accepted at the next
       rising edge.
     - wake.wake_ns, with every release 0.2 ns after a falling edge
     - wake.wake_ns 16.6 (ff_hot) to 18.5 (ss_cold)
   * - S2
     - SLEEP rising just after an accepted edge aborts the read or cuts the
       write short.
     - serious
     - The asynchronous sleep clear is blocked while CLK is high, so an
       accepted access always finishes its high phase.
     - wake.bit_errors: a write and a read each followed by SLEEP rising
       at the hold limit
     - wake.bit_errors 0 at all 5 corners
   * - S3
     - A decoder that maps two addresses to one word passes checkerboard
       and the restoring march element.
     - serious
     - A march up over the checkerboard reads each word and writes its
       inverse, and a march down reads the inverse and writes the
       checkerboard back. A write that also lands in a second row shows at
       that row's later read, except for a second row an odd number of rows
       above, whose cell fights the addressed one on the lines in the same
       read.
     - march.bit_errors (rows write_read_tt and write_read)
     - march.bit_errors 0 at all 5 corners
   * - S4
     - With the clock stopped, a WLE or WEN register that powers up high
       blocks the sleep set.
     - serious
     - SLEEP with CLK low clears every register of the logic, whatever its
       state. CLK must be low at power-up.
     - every macro bench starts with SLEEP high and CLK low from the
       operating point; the Icarus reset test of the logic bench (row
       logic_reset) drives SLEEP high with CLK low on the RTL and on the
       flow's netlist
     - logic_reset 0 outputs unknown (RTL and flow netlist)

4. Changes after the first benches
==================================

The first macro runs changed the plan in three places. Each change was read
against the specification in the same way as the findings above.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - C1
     - The always-on logic leaked 551 nA at ff_hot in sleep, 26 flops at
       about 12.8 nA each, so the macro drew 1127 nA against 500 nA.
     - serious
     - The input register moves from the always-on logic to VDDP. Its state
       is not needed in sleep, the sleep clear empties it, and the first
       access after wake-up loads it at the edge that accepts the access,
       before any wordline or write driver opens.
     - sleep.i_sleep_na at ff_hot; wake.bit_errors and wake.wake_ns
     - sleep.i_sleep_na 474.2 (ff_hot); wake.wake_ns 16.6
       (ff_hot) to 18.5 (ss_cold)
   * - C2
     - PU devices at L = 0.13 um leaked most of the 1.55 nA a cell at
       ff_hot.
     - serious
     - PU at 0.60/0.20 um, which leaks 0.73 nA a cell and keeps the RSNM
       gain.
     - sleep.i_sleep_na; rsnm.gain_pct at every corner
     - sleep.i_sleep_na 474.2 (ff_hot); rsnm.gain_pct 6.38 (sf_cold) to
       10.8 (ff_hot)
   * - C3
     - Continuous reads drew 333.6 uA at tt against 300 uA, with the data
       register clocked on every read and an oversized amplifier.
     - serious
     - The sense path is resized (design failures, section 5.6). A clock
       gate on the data register saved 24 uA but broke hold at ss_cold
       and was taken out again (sections 5.7 and 4.2).
     - power.i_vdd_ua at tt (row read_current)
     - power.i_vdd_ua 267.3 (tt)

5. Review of the first circuit
==============================

The first circuit was read as built, with short runs at one corner, and the
stops of ngspice were traced. The findings and their cover are below. The
last column comes from the CI run named in the README, with the drawn
column extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - F1
     - When the level transient of the RSNM bench stopped, its measures
       failed and it printed RSNM with the lines at VDD as if measured at
       the precharge level. The leak bench had the same pattern.
     - serious
     - Both decks check their vectors and the level's range and exit
       non-zero otherwise. The butterfly is measured by a script with its
       own tests.
     - tests/butterfly.test; rsnm at every corner and sample
     - 25 of 25 tests pass; all 155 RSNM runs give figures
   * - F2
     - Sleep current was judged in one input state with 13 nA to spare, and
       a host that leaves IBIAS on adds about 5 uA.
     - serious
     - The bench holds the worst input state (inputs high, DOUT 0xFFFF) and
       prints the current with the reference left on. The datasheet states
       that the host must turn IBIAS off in sleep. The always-on logic keeps
       one copy of each identical cell (23 cells where it had 31). The
       400 nA asked for before drawing is not reached (design failures,
       section 11.1).
     - sleep.i_sleep_na and i_ibias_on_na at ff_hot
     - 474.2 nA, 26 nA to spare (515.1 nA before the logic was mended);
       5544 nA with the reference on
   * - F3
     - The access run at ff_hot, sample 1, stopped on the timed read in
       every whole run, maybe on a metastable amplifier or latch.
     - serious
     - Rerun alone with a tighter tolerance: the split at SAE was over
       1.1 V in every column and every latch resolved within 0.1 ns, so it
       was a simulator stop. Every latch now starts defined.
     - read_mismatch, 80 runs
     - 0 bit errors in all 80 runs, none stopped
   * - F4
     - The dummy wordline carried drains with grounded gates, lighter than
       a wordline, so it fell early and precharge lost margin.
     - serious
     - DWL carries 32 access-device gates.
     - access.precharge_margin_ns, wordline low to PRE_b low, every corner
     - 0.229 (ff_hot) to 0.538 (ss_cold) ns
   * - F5
     - The IBIAS pin in sleep was read 4.8 ns after release.
     - moderate
     - The pin is read 0.7 ns before each release.
     - wake.ibias_sleep_eq_v and ibias_sleep_long_v, every corner
     - 0.0021 (fs_hot) to 0.158 (ss_cold, ibias_sleep_long_v) V
   * - F6
     - No write was checked under mismatch.
     - serious
     - A column deck writes a 0 and a 1 against fifteen cells of opposite
       data and reads them back, as a row of the project.
     - write_mismatch, 16 samples at every corner
     - 0 bit errors in all 80 runs
   * - F7
     - No wire load on the global control nets, and the flop clocks hung on
       the bench's own supply.
     - serious
     - Estimated wire loads on SAE, PRE, PRE_b, PEN_b, WEN, RAIL, SLP,
       DINQ, AQ and the clock. A clock buffer on VDD inside the macro.
     - power.i_vdd_ua at tt; access at every corner
     - 267.3 uA at tt, against 244.7 uA before
   * - F8
     - The march read 0 against fifteen ones but never 1 against fifteen
       zeros.
     - moderate
     - A last element reads 0x5555 against fifteen words of 0xAAAA on every
       row, so even columns read 1 against zeros and odd columns 0 against
       ones. The march up and down over the checkerboard stays before it.
     - write_read
     - 0 bit errors at all 5 corners
   * - F9
     - Decks left latches without a state at their balance point, which
       stopped ngspice and set their data by numerical noise.
     - serious
     - Every cell, amplifier and DOUT latch of every deck starts defined.
       The wake bench starts its floating nodes at 0 V, since their
       equilibrium needed source stepping at ss_cold.
     - rsnm, access, march and wake at every corner and sample
     - no run stopped in the CI run

6. Review of the complete design
================================

The complete design, with the drawn column and rail generator, was read in
its netlists, benches, model, logic, flow, layout and documents, with short
runs at one corner and a whole CI run. No row was found broken as measured.
Each finding weakens what a row covers, or misleads. Findings mended so far
name their cover and result; the others stand in ``signoff/pending`` under
the key given, until the work that mends them lands.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - G1
     - In the march's last element every read expects the word that DOUT
       already shows, so a read whose amplifier never fires, or fires
       without setting its latch, passes.
     - serious
     - Every read of the march turns every DOUT bit. The march up and down
       reads the checkerboard and its inverse in address order, and the
       worst-leakage element reads 0x5555 and then 0xAAAA on every row. The
       stimulus script fails a program whose read after ``turn`` leaves a
       DOUT bit as it was.
     - write_read at every corner; the stimulus tests
     - march.bit_errors 0 at all 5 corners
   * - G2
     - The logic bench never compared PEN_b and compared READY only at
       fixed points, so a sequencer that enables the pair during
       precharge passed with 0 failures.
     - serious
     - The bench holds a reference of the nine sequencer outputs, built
       from the timing rules, and compares each with it 0.4 ps after every
       change of either side. The model flags PEN_b low while PRE_b is
       low. The bench runs the model bench's block runs at tt for its
       parameters instead of a typed-in file.
     - logic_bench; the planted logic fault; slips on copies of the RTL
     - 0 failures on the product; see section 6.1
   * - G3
     - The model's access had no wordline term and took SAE to DOUT at a
       fixed SAE delay: a weaker wordline driver moved the transistors'
       access by +23 ps and the model's by -8 ps. It had no bit-line
       leakage or pair-trip term.
     - serious
     - The column run opens its word through the decoder and fires SAE
       from the sense chain, so SAE to DOUT is taken at the split that the
       corner's own chain leaves. A pair run gives the trip of a released
       column with a three-sigma pair offset, which the model holds
       against each release-to-wordline time, and the leakage of a
       precharged column, which the model draws while awake.
     - model_agreement and model_read at every corner; make
       wordline-check
     - see section 6.2
   * - G4
     - The flow bench accepted a corner report with its last row cut and
       then gave a better fast-corner slack (0.177 ns against 0.151 ns).
     - moderate
     - The bench requires the four sections, the same groups in each and
       every slack with its four decimals, and checks the worst setup and
       hold slacks against the flow's metrics.
     - tests/flow.test, 25 cases with intact, cut and garbled reports
     - 25 of 25 pass; the review's cut report fails with no row for CLK at
       fast min
   * - G5
     - The header and rail generator block decks load ideal currents, and
       the header's 557 to 690 mV droop is called working.
     - moderate
     - The header deck feeds the whole VDDP periphery of the macro's top
       level through a wake-up, a write and two reads. The rail generator
       deck takes the line charge of sixteen schematic columns, with the
       drawn line wiring, through ten reads and eight writes at 100 MHz.
       Neither keeps an ideal load. The header's off current stays a bound
       of its share of the sleep current and is named so.
     - the header and rail generator block decks at tt, ss_cold and ff_hot
       (``signoff sim tests/blocks.toml``, schematic)
     - header droop 31.9 (ss_cold) to 50.0 mV (ff_hot) in the first write
       after wake-up and 20.2 to 35.9 mV in a read; RAIL moves by -28.2
       to +30.4 mV under the columns' return; 0 bit errors
   * - G6
     - The pair-trip figure is the bench's window ramp, printed as a trip
       ratio even where no release happened.
     - moderate
     - The pairleak bench times the trip only where the split reaches 100
       mV inside its window, and else prints the window as
       ``trip_bound_ns`` with ``trip_bound = 1``, the row's figure then
       being that lower bound. It prints nothing and fails unless the
       macro's precharge release, the pair's enable and the wordline, and
       the column's own release and enable, were seen. A run with the
       column's release held low failed.
     - pair_leak at every corner
     - trip measured at four corners, 316.7 (ss_cold) to 523.1 (tt); a
       bound of 1407.6 at ff_hot
   * - G7
     - The drawn column cannot be arrayed: no wordline or control line
       crosses it, it has no boundary, and BL carries 8.51 fF of wiring
       against 8.96 fF on BLB.
     - serious
     - Not mended yet. The column is to get a boundary at its mirrored
       pitch with every line carried edge to edge.
     - pending ``review_column_tiling``
     - open
   * - G8
     - Documents gave stale figures, the README diagram put the input
       register on VDD, skipped checks were missing from the pending list,
       and CI did not check Icarus, OpenROAD, FLOW_HOME or PDK_ROOT.
     - moderate
     - The stale entries are renewed from the last CI run. Both block
       diagrams show the input register on VDDP and the IBIAS pin into the
       rail generator. The open items list the unsimulated setup times, the
       rule check's known miss and the density and antenna rules not run,
       and the datasheet names each beside its claim. The characteristics
       table shows how the gain and the mean less four sigma are formed.
       ``.ci/run`` checks Icarus, OpenROAD, FLOW_HOME and PDK_ROOT first.
     - reading; ``.ci/run`` without OpenROAD on its path, with FLOW_HOME
       on a missing folder and with PDK_ROOT on a folder without the PDK
     - each of the three runs stopped at its start with a message naming
       the missing part
   * - G9
     - The macro benches simulate the rail generator's schematic although
       it is drawn.
     - moderate
     - Not mended yet. The rail generator is to get its layout key in the
       macro configuration.
     - pending ``review_railgen_layout``
     - open
   * - G10
     - Sleep current is judged on nominal devices only, while a 16-sample
       mismatch run averages 496.9 nA against 474.2 nA nominal.
     - serious
     - The sleep_parts bench gives each block's current from a copy of the
       top level with a VDD pin for each block. The always-on clock buffer
       now drives the sequencer alone as a buf_1, the input register's
       buf_4 moved to VDDP, the header went to 150/0.30 um and the DOUT
       keepers' pull-downs to two devices in series. Row
       sleep_current_mismatch holds the mean of 16 samples at ff_hot at 475
       nA or less.
     - sleep_current, sleep_current_mismatch and sleep_parts at ff_hot
     - nominal 450.0 nA, mean of 16 samples 472.1 nA; the blocks add up
       to the macro's figure within 0.001 %
   * - G11
     - The datasheet let CLK run in sleep, where the always-on sequencer
       switches on VDD.
     - moderate
     - The datasheet's CLK row holds CLK low in sleep.
     - reading
     - the condition stands in the datasheet, characteristics and README

6.1 Logic bench
---------------

The logic bench ran on the product and on four slips applied to copies of
the RTL, each a one-line change that a designer could make. The table gives
the failures that the bench counts, its model's rule lines included. The
first slip is the planted logic fault of the sign-off. The other three were
run once on this bench and on the bench before the reference was added, and
are not kept.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - RTL
     - Failures
     - Rule lines
     - Bench before
   * - Product
     - 0
     - 0
     - 0
   * - PRE_b follows WLE alone, without waiting for DWL
     - 13746
     - 3001
     - 7660
   * - PEN_b low whenever PRE is high
     - 6256
     - 3128
     - 3128
   * - READY from SLEEP sampled at the rising edge
     - 529
     - 0
     - 328
   * - BOOST held for a whole period
     - 141
     - 0
     - 0

The bench before was run with the model of this design, whose new rule
gives all 3128 of its failures in the third slip; with the model before, it
counted none there. In that slip each overlap is counted twice, once by the
reference and once by the rule, which adds to the figure only.


6.2 Model
---------

With the wordline path in the column run, the model's read access is within
1.2 (tt) to 2.5 % (ss_cold) of the macro's at the five corners (model
bench, base run of ``make wordline-check`` on commit ead4054). With the
wordline drivers' PMOS cut to a tenth in a copy, the wordline rises 92 to
252 ps later and the model's access moves the same way as the macro's at
every corner, by -1.0 to +72.0 ps against -11.1 to +119.1 ps. The datasheet,
section 7, gives the table. The pair run's offset case trips 14.0 to 30.6 ns
after release, 22 to 111 times the release-to-wordline time of the model's
timed read, and the planted short-chain fault still misreads in the model.

7. Review of the drawn-macro plan
=================================

The plan for the drawn macro, its views and its modes was read against the
specification, the kit notes and the sign-off manual, and fixed. Apart from
D3 and the open case below it, that work is not built yet, so each other
finding stands in ``signoff/pending`` under the key given until it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 22 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - D1
     - The sign-off's Liberty check re-simulates every setup, hold and bus
       bit, about 744 whole-macro runs at three corners, which puts CI at
       140 to 175 minutes.
     - serious
     - The Liberty and its configuration live outside ``signoff/``, run by
       a make target whose results are recorded. CI's length is recomputed
       from a march on the extraction before the benches move to it.
     - pending ``plan_liberty``
     - not built
   * - D2
     - One ORFS block has one supply, so the input register cannot share
       the sequencer's block on VDDP, and a reset by SLP is released as
       VDDP starts to rise.
     - serious
     - Two ORFS blocks, the sequencer on VDD and the input register on
       VDDP. The register's undefined start is stated, and it is loaded at
       the first accepting edge before any consumer reads it.
     - pending ``plan_input_register_block``
     - not built
   * - D3
     - The wake budget left out the half period from the falling-edge
       sample to the accepting edge, 18.35 ns at ss_cold and 19.65 ns for
       a release inside the setup window of an edge.
     - moderate
     - SLEEP gets setup and hold about the falling edge in the datasheet,
       and the wake bench releases SLEEP at that hold limit, 0.3 ns after a
       falling edge, at each of its three wake-ups. Row sleep_hold holds
       READY's rise after the next falling edge, E0.
     - wake_time and sleep_hold at every corner
     - wake.wake_ns 16.50 (ff_hot) to 18.47 ns (ss_cold); READY rises
       0.37 (ff_hot) to 0.89 ns (ss_cold) after E0
   * - open
     - Whether the DOUT latches, released at the same sample as the header
       while the amplifier outputs sit near 0 V, keep the last word until
       the first read after a wake-up.
     - moderate
     - The wake bench holds each DOUT bit on its side of VDD/2 from sleep
       entry, or from the start, to the first read after each of its three
       wake-ups (the stimulus program's keep windows).
     - dout_keep at every corner
     - wake.keep_errors 0 at all 5 corners; the most a kept bit moved is
       0.84 (sf_cold) to 1.30 mV (ff_hot)
   * - D4
     - A 64-row column as a mode of this macro means 1,024 cells, about
       1,070 nA of sleep current against 500 nA.
     - serious
     - The 64-row column is a drawn column judged as a column, not a mode
       of the macro.
     - pending ``plan_long_column``
     - not built
   * - D5
     - A real user timed with the PDK's cells at 125 C and -40 C against a
       macro characterised at 0 C and 70 C judges hold at no real corner.
     - moderate
     - Mixed corners are stated, and the macro's minimum delays get an
       early derate from one recorded fast run at -40 C.
     - pending ``plan_real_user``
     - not built
