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
     - After the inverse checkerboard, an element reads each word before
       writing it and restores nothing.
     - march.bit_errors (rows write_read_tt and write_read)
     - march.bit_errors 0 at all 5 corners
   * - S4
     - With the clock stopped, a WLE or WEN register that powers up high
       blocks the sleep set.
     - serious
     - SLEEP with CLK low clears every register of the logic, whatever its
       state. CLK must be low at power-up.
     - every macro bench starts with SLEEP high and CLK low from the
       operating point; the Icarus reset test is not built yet
     - not built yet: the reset test is on the pending list (logic_reset)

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
     - power.i_vdd_ua 245 (tt)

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
       ones. The element that finds aliased addresses stays.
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
