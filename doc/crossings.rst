======================================
cbsram16x16 block benches at crossings
======================================

1. Design and purpose
=====================

cbsram16x16 is a 256-bit static RAM of 16 words by 16 bits on the IHP SG13G2
PDK, built from ``sg13_lv`` devices for 1.08 to 1.32 V and 0 to 70 C. The
locked corners pair slow devices with cold and low supply, and fast devices
with hot and high supply, and the passives follow the speed of their corner.
Because the specification's ranges also allow other crossings, every block
testbench is run once at four of them, outside CI, before the corners count
as closed. A block that stops working, or misses what its testbench checks, is
listed in section 4.

2. Runs
=======

Every block testbench of ``tests/blocks.toml`` was run with the same cells,
decks and ``method=gear`` option from the configuration
``tests/crossings.toml``. That configuration holds no rows and
does not include the locked limits, so it carries its own corners. All
figures are schematic figures with nominal devices and no mismatch, from the
crossings run of ``signoff sim -j 3`` on commit 845ce62, 25 December 2026.
The header and rail generator testbenches have since been loaded with the
macro's own VDDP periphery and with sixteen columns, and print other
figures. They have not been run at the crossings in that form, so their
lines below are those of the earlier decks with ideal loads.

The corners of the run are listed below. The tt corner is the reference, and
ss_cold_x is the locked ss_cold corner under its own name.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 14 36

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - res, cap, hbt
     - Crossing
   * - tt
     - tt
     - 1.20
     - 27
     - typical
     - reference
   * - ss_cold_x
     - ss
     - 1.08
     - 0
     - wcs
     - slow and cold
   * - ff_lowv_hot
     - ff
     - 1.08
     - 70
     - bcs
     - fast and hot at low supply
   * - ss_bcs
     - ss
     - 1.08
     - 0
     - bcs
     - slow devices with fast passives
   * - ff_wcs
     - ff
     - 1.32
     - 70
     - wcs
     - fast devices with slow passives

The 55 runs ran three at a time. In this run the operating point of
blk_logic was found by dynamic gmin stepping at every corner; in an earlier
run, with the 31-cell logic, it needed source stepping at ss_cold_x and
ss_bcs.

3. Results
==========

The table gives the key figures of each testbench in the order named in the
second column, and whether the block works. A block works when its error
counts are zero and every figure that its deck prints was measured.

.. list-table::
   :header-rows: 1
   :widths: 11 19 14 14 14 14 14

   * - Bench
     - Figures
     - tt
     - ss_cold_x
     - ff_lowv_hot
     - ss_bcs
     - ff_wcs
   * - blk_cond
     - residual_mv, pair_drift_mv
     - 0.00, -0.01, works
     - 0.81, 1.05, works
     - -0.01, -0.76, works
     - 0.48, 0.67, works
     - 0.00, -0.80, works
   * - blk_railgen
     - rail_v, wake_error_mv
     - 0.710, 13.6, works
     - 0.543, 2.8, works
     - 0.659, 17.8, works
     - 0.543, 7.8, works
     - 0.888, 14.2, works
   * - blk_sense
     - wrong_outputs, t_resolve_ns, offset_mid_mv
     - 0, 0.380, -1, works
     - 0, 0.710, 1, works
     - 0, 0.256, -1, works
     - 0, 0.708, 1, works
     - 0, 0.244, -1, works
   * - blk_wdrv
     - write_errors, t_flip_ns
     - 0, 0.278, works
     - 0, 0.449, works
     - 0, 0.323, works
     - 0, 0.433, works
     - 0, 0.234, works
   * - blk_dout
     - hold_errors, t_reset_ns, i_leak16_na
     - 0, 0.416, 23.6, works
     - 0, 0.651, 22.4, works
     - 0, 0.417, 48.3, works
     - 0, 0.628, 22.4, works
     - 0, 0.309, 53.4, works
   * - blk_sachain
     - t_chain_ns, t_reset_ns
     - 1.082, 0.240, works
     - 1.556, 0.373, works
     - 1.140, 0.238, works
     - 1.552, 0.370, works
     - 0.875, 0.175, works
   * - blk_decoder
     - missed, wle_wl_ps, address_margin_ps
     - 0, 378, 94.5, works
     - 0, 600, 144.7, works
     - 0, 384, 100.8, works
     - 0, 597, 144.6, works
     - 0, 272, 71.1, works
   * - blk_header
     - wake_ns, droop_peak_mv, off_na
     - 1.09, 557, 1.32, works
     - 1.71, 601, 0.047, works
     - 1.13, 612, 47.6, works
     - 1.53, 690, 0.047, works
     - 0.86, 464, 51.5, works
   * - blk_sweep
     - RSNM (mV) at the line level nearest RAIL, and at VDD
     - 259 at 0.70 V, 239, works
     - 270 at 0.55 V, 253, works
     - 212 at 0.65 V, 193, works
     - 270 at 0.55 V, 253, works
     - 229 at 0.90 V, 207, works
   * - blk_column
     - bit_errors, split_read1_mv
     - 0, 1164, works
     - 0, 1079, works
     - 0, 1048, works
     - 0, 1079, works
     - 0, 1222, works
   * - blk_logic
     - word_errors, clk_wl_ps
     - 0, 1137, works
     - 0, 1925, works
     - 0, 1091, works
     - 0, 1862, works
     - 0, 777, works

With SAE_EN low, SAE stays below 16 uV at every corner in blk_sachain. The
sweep of blk_sweep finds both lobes of the butterfly at every line level from
0.3 V to VDD, so no read is destructive. Its smallest RSNM, at 0.3 V, is
57 mV at ff_wcs.

4. Misses
=========

The first run of blk_logic printed word_errors = 1 at every corner, tt
included. The write word (0xA5A5) and the address (5) were registered
correctly, but the deck still expected 0x5A5A in the data register after the
read edge, while the register loads only at an accepted write and keeps
0xA5A5. The deck's expectation was mended, and every later run of
blk_logic, the one in the table included, gave word_errors = 0 at each
corner.

No block stops working at a crossing. The WLE-to-WL delay of blk_decoder is
600 ps at ss_cold_x and 597 ps at ss_bcs, which is at the 0.6 ns budget for
the slow corner in the Budgets section of cbsram16x16 architecture.
