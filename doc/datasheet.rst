=======================
cbsram16x16 datasheet
=======================

1. Description
==============

cbsram16x16 is a 256-bit static RAM hard macro of 16 words by 16 bits on the
IHP SG13G2 PDK, built from ``sg13_lv`` devices. It works from 1.08 to 1.32 V
and from 0 to 70 C with a 100 MHz clock. Every access reads or writes one
whole word, and each bit has its own column.

Each column precharges its bit lines to RAIL, a level of VDD less the Vgs of
a diode-connected PMOS, and not to VDD. A cross-coupled PMOS pair at the top
of the column, enabled for the access, pulls the higher line to VDD and so
amplifies the split that the cell starts. A latch-type sense amplifier fired
by an inverter chain reads the split, and an always-on latch holds DOUT. In
sleep a PMOS header removes the periphery supply VDDP while the array stays
on VDD with its bit lines floating.

The column is drawn (section 5). Every macro figure in this datasheet is
taken with the flat capacitance extraction of that column and with every
other block as a schematic with estimated wire loads of 0.5 fF of wordline
or control line per cell pitch. The RSNM bench draws the butterfly of a
schematic cell at the level of the extracted column, and the leakage ratio
sets the extracted column against the conventional column, which stays a
schematic with estimated wire loads.

2. Pins
=======

The macro has the pins below. Inputs are registered at the rising edge of
CLK, except that the release of SLEEP is sampled at the falling edge. An
input must hold for 0.3 ns after the edge, the hold time at which the march
bench moves every input. The setup time is not characterised yet.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock, 100 MHz, 50 % duty. Must be low at power-up.
   * - CE
     - in
     - Chip enable. An access is accepted at a rising edge with CE high and READY high.
   * - WE
     - in
     - Write enable: 1 writes DIN, 0 reads.
   * - SLEEP
     - in
     - 1 puts the macro to sleep. With CLK low it clears the logic at once.
   * - A[3:0]
     - in
     - Word address.
   * - DIN[15:0]
     - in
     - Write data.
   * - DOUT[15:0]
     - out
     - Read data. Holds the last word read, through sleep too. Drives 20 fF and one buffer input.
   * - READY
     - out
     - High when an access can be accepted at the next rising edge.
   * - IBIAS
     - in
     - Bias current from the host, 5 uA nominal. The host must turn it off in sleep: left on, it adds about 5.1 uA to the sleep current.
   * - VDD, VSS
     - supply
     - Supply and ground.

3. Operation
============

3.1 Access
----------

At a rising edge with CE and READY high the sequencer releases precharge
(PRE_b rises, PRE falls) and enables the pair (PEN_b falls). WLE rises with
them and reaches the wordline drivers through a replica of the predecoder,
so the new address has settled before any wordline opens. A read also sets
SAE_EN, and the sense amplifiers fire a chain delay after WLE. A write sets
WEN instead, and the NMOS write driver pulls one line of each column low.

At the falling edge WLE, WEN and SAE_EN fall and PEN_b rises. PRE_b falls
only once the dummy wordline DWL is low, so precharge never overlaps a
closing wordline. The low phase precharges the lines and returns their charge
to RAIL.

3.2 Sleep and wake-up
---------------------

SLEEP sampled high at a falling edge, or SLEEP high at any time while CLK is
low, puts the macro to sleep. An access accepted at a rising edge always
finishes its high phase first. In sleep the header is off, the wordlines are
clamped low, the lines float, the diode and sink of the rail generator are
cut so that RAIL holds on its MIM capacitor, and DOUT keeps its word.

The release of SLEEP is sampled at the falling edge. The boost leg of the
rail generator then runs through the low phase, READY rises, and the first
access is accepted at the next rising edge.

4. Characteristics
==================

The table gives the figures of the main benches. They come from the whole
CI run of commit 4051505 named in the README, with the drawn column
extracted and every other block a schematic; the RSNM rows draw the
butterfly of a schematic cell at the line level of the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 40 22 38

   * - Parameter
     - Condition
     - Figure (range over the corners)
   * - Read access, clock to DOUT
     - five corners
     - 1.78 (ff_hot) to 3.65 (ss_cold) ns
   * - Wordline low to precharge on
     - five corners
     - 0.229 (ff_hot) to 0.538 (ss_cold) ns
   * - Wake-up, SLEEP release to first valid DOUT
     - five corners
     - 16.6 (ff_hot) to 18.5 (ss_cold) ns
   * - Sleep current into VDD and IBIAS
     - ff_hot, inputs high, IBIAS off
     - 474.2 nA (limit 500 nA)
   * - Sleep current with IBIAS left on
     - ff_hot, inputs high
     - 5544 nA
   * - Supply current, continuous reads
     - tt, 100 MHz
     - 267.3 uA
   * - Read static noise margin, mismatch mean
     - five corners, 30 samples
     - 192.5 (fs_hot) to 253.5 mV
   * - RSNM gain over a column precharged to VDD
     - five corners
     - 6.38 (sf_cold) to 10.77 (ff_hot) %
   * - Pair trip time over release-to-wordline delay
     - five corners
     - 296 (ss_cold) to 1401 (ff_hot)
   * - Idle line leakage over a column precharged to VDD
     - ff_hot
     - 0.738
   * - RAIL one period after wake-up from 0 V
     - five corners
     - 0.481 (ss_cold) to 0.868 (ff_hot) V

The pair trip figure is a lower bound. Where the split never reaches 100 mV,
the bench's window ramp ends the measure at 290 ns.

The block benches were also run at the crossings that the ranges allow,
slow and cold, fast and hot at 1.08 V, and each process corner with the
opposite passives. No block stops working there. The crossings document
gives the table.

5. Layout
=========

The column of sixteen cells, bit-line conditioning, sense amplifier and
write driver is drawn by one Magic script from plain paint. It measures
5.6 by 70.3 um (393.6 um2) and, extracted in the column sign-off of the CI
run of commit 4051505, carries 55.3 fF of wiring capacitance, 8.5 fF
of it on BL and 9.0 fF on BLB. The PDK's KLayout rule deck finds no error,
LVS matches 122 devices and 28 ports, and the project's own check of LU.b and
the wide-metal spacing finds no violation.

.. image:: plots/cb_column.png
   :width: 60

The rail generator is drawn by the same script. It measures 79.3 by 27.3 um
(2164.9 um2), set by its three 25 by 25 um MIM capacitors, which cover the
transistors, and carries 92.7 fF of wiring capacitance in the same run. MD
and MDB form one row of 22 equal 5 um fingers with MD's two at the centre
and a dummy at each end. MB, MS and MSB form one row of 45 equal 0.5 um fingers with MB at the
centre, MS's four placed symmetrically about it, and a dummy at each end.
The PDK's rule deck finds no error, LVS matches 22 devices and 7 ports, and
the project's own rule check finds no violation. The column sign-off reads
the column alone through this rail generator. The macro benches still use
its schematic.

.. image:: plots/cb_railgen.png
   :width: 400

6. Open items
=============

The rows not met and the parts not yet built are listed in signoff/pending,
which CI prints with each run.
