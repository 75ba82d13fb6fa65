====================================================
Read margin gain, attempt 2: PU 0.40 um, diode 10 um
====================================================

1. Design
=========

This attempt keeps PD and AX at 0.20/0.13 um, widens PU to 0.40/0.13 um, and
draws the rail diode MD at 10/0.30 um in two fingers of 5 um. It is the sizing
that was built. Its PU devices were later made 0.60/0.20 um for the sleep
current, and section 7 gives the figures of that present cell. All other
devices of the macro keep their present sizes.

The table gives the sizes of the attempt beside those of the present cell.

.. list-table::
   :header-rows: 1

   * - Device
     - Attempt W/L (um)
     - Present W/L (um)
   * - PD (MPDL, MPDR)
     - 0.20/0.13
     - 0.20/0.13
   * - AX (MAXL, MAXR)
     - 0.20/0.13
     - 0.20/0.13
   * - PU (MPUL, MPUR)
     - 0.40/0.13
     - 0.60/0.20
   * - MD, rail diode
     - 10/0.30, 2 fingers
     - 10/0.30, 2 fingers

2. Precharge level
==================

RAIL is the diode's level, and the line level is the highest of RAIL and the
column's two bit lines, both taken 4.5 ns after precharge resumes following a
full-swing read. The testbench holds both lines of the cell under test at the
line level. At ss_cold the lines are still 13 mV above RAIL at that time, so
the higher level is the one applied.

The table gives both levels at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - RAIL (V)
     - Line level (V)
   * - tt
     - 0.710
     - 0.710
   * - ss_cold
     - 0.543
     - 0.556
   * - ff_hot
     - 0.887
     - 0.887
   * - sf_cold
     - 0.611
     - 0.612
   * - fs_hot
     - 0.590
     - 0.590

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
     - 8.70
     - 252.3
     - 232.1
     - no
   * - ss_cold
     - 6.82
     - 256.0
     - 239.7
     - no
   * - ff_hot
     - 10.61
     - 231.5
     - 209.3
     - yes
   * - sf_cold
     - 6.56
     - 264.4
     - 248.1
     - no
   * - fs_hot
     - 7.89
     - 198.5
     - 184.0
     - no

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
of the column started without a state. The rerun agrees within 0.11 point of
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
     - 8.7
     - 8.70
     - 252 and 232
     - 252.3 and 232.1
   * - ss_cold
     - 6.9
     - 6.82
     - 256 and 240
     - 256.0 and 239.7
   * - ff_hot
     - 10.6
     - 10.61
     - 231 and 209
     - 231.5 and 209.3
   * - sf_cold
     - 6.5
     - 6.56
     - 264 and 248
     - 264.4 and 248.1
   * - fs_hot
     - 8.0
     - 7.89
     - 199 and 184
     - 198.5 and 184.0

6. Result
=========

The row read_margin_gain is not met by this attempt. It reaches 10 % at ff_hot
only, and its worst corner is sf_cold at 6.56 %. The best worst-corner figure
of the three attempts is 6.56 % at sf_cold, from attempt 2.

7. Present cell
===============

The present cell differs from this attempt only in its PU devices,
0.60/0.20 um, and was run in the same way on the same commit. Its worst corner
is sf_cold at 6.38 %, and it too meets 10 % at ff_hot only.

The table gives the present cell's levels, gain and RSNM at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line level (V)
     - Gain (%)
     - RSNM at line level (mV)
     - RSNM at VDD (mV)
   * - tt
     - 0.710
     - 8.46
     - 259.0
     - 238.8
   * - ss_cold
     - 0.556
     - 6.64
     - 270.2
     - 253.4
   * - ff_hot
     - 0.887
     - 10.76
     - 229.3
     - 207.0
   * - sf_cold
     - 0.612
     - 6.38
     - 270.6
     - 254.4
   * - fs_hot
     - 0.590
     - 8.15
     - 209.0
     - 193.2
