===============================================
Read margin gain, attempt 1: minimum-width cell
===============================================

1. Design
=========

This attempt draws every device of the 6T bitcell at the minimum width of
0.15 um with L = 0.13 um, so PD, AX and PU are equal, and draws the rail diode
MD at 20/0.30 um in four fingers of 5 um. All other devices of the macro keep
their present sizes.

The table gives the sizes of the attempt beside those of the present cell.

.. list-table::
   :header-rows: 1

   * - Device
     - Attempt W/L (um)
     - Present W/L (um)
   * - PD (MPDL, MPDR)
     - 0.15/0.13
     - 0.20/0.13
   * - AX (MAXL, MAXR)
     - 0.15/0.13
     - 0.20/0.13
   * - PU (MPUL, MPUR)
     - 0.15/0.13
     - 0.60/0.20
   * - MD, rail diode
     - 20/0.30, 4 fingers
     - 10/0.30, 2 fingers

2. Precharge level
==================

RAIL is the diode's level, and the line level is the highest of RAIL and the
column's two bit lines, both taken 4.5 ns after precharge resumes following a
full-swing read. The testbench holds both lines of the cell under test at the
line level. At ss_cold the lines are still 2 mV above RAIL at that time, so
the higher level is the one applied.

The table gives both levels at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - RAIL (V)
     - Line level (V)
   * - tt
     - 0.755
     - 0.755
   * - ss_cold
     - 0.585
     - 0.587
   * - ff_hot
     - 0.939
     - 0.939
   * - sf_cold
     - 0.653
     - 0.653
   * - fs_hot
     - 0.639
     - 0.639

3. Read margin
==============

RSNM is the side of the largest square in the smaller lobe of the butterfly,
with the word line at VDD. The gain is the increase of RSNM with both lines at
the line level over RSNM with both lines at VDD. The row read_margin_gain asks
at least 10 % at every corner.

The table gives the gain and both RSNM figures at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (%)
     - RSNM at line level (mV)
     - RSNM at VDD (mV)
     - 10 % met
   * - tt
     - 9.01
     - 229.5
     - 210.5
     - no
   * - ss_cold
     - 7.26
     - 245.2
     - 228.6
     - no
   * - ff_hot
     - 12.11
     - 185.0
     - 165.0
     - yes
   * - sf_cold
     - 6.45
     - 254.6
     - 239.1
     - no
   * - fs_hot
     - 10.55
     - 174.2
     - 157.6
     - yes

4. Run
======

All figures of sections 2 and 3 are schematic figures of the rsnm testbench,
nominal, without mismatch, one run at each corner with
``signoff sim signoff/sram.toml rsnm --corner CORNER --samples 0``. They were
rerun on the project's present commit, with only the sizes of section 1
changed in the bitcell and rail generator schematics. The column carries its
estimated bit-line load of 0.6 fF a cell pitch. The testbench gives every
latch of the column an initial state and measures the butterfly outside
ngspice. No mismatch run and no extracted netlist was simulated for this
attempt.

5. First record
===============

Section 6 of cbsram16x16 design failures first recorded this attempt on the
rsnm testbench of that time, schematic and nominal, whose other fifteen cells
of the column started without a state. The rerun agrees within 0.06 point of
gain and 0.5 mV of RSNM.

The table sets the first record beside the rerun. Each RSNM entry gives the
figure at the line level and then the figure at VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, first (%)
     - Gain, rerun (%)
     - RSNM, first (mV)
     - RSNM, rerun (mV)
   * - tt
     - 9.0
     - 9.01
     - 230 and 211
     - 229.5 and 210.5
   * - ss_cold
     - 7.2
     - 7.26
     - 245 and 229
     - 245.2 and 228.6
   * - ff_hot
     - 12.1
     - 12.11
     - 185 and 165
     - 185.0 and 165.0
   * - sf_cold
     - 6.5
     - 6.45
     - 255 and 239
     - 254.6 and 239.1
   * - fs_hot
     - 10.6
     - 10.55
     - 174 and 158
     - 174.2 and 157.6

6. Result
=========

The row read_margin_gain is not met by this attempt. It reaches 10 % at ff_hot
and fs_hot only, and its worst corner is sf_cold at 6.45 %. The best
worst-corner figure of the three attempts is 6.56 % at sf_cold, from attempt
2.
