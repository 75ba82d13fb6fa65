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

The blocks and the signals between them are shown below.

::

    CLK CE WE SLEEP A[3:0] DIN[15:0]            IBIAS (host reference, off in sleep)
         |                                        |
    cb_logic (sequencer, VDD, always on)  -- PRE PRE_b PEN_b WLE SAE_EN WEN BOOST SLP READY
    cb_inreg (A, DIN at CLK rise, VDDP)   -- AQ[3:0] DINQ[15:0]
         |                                        |
    cb_decoder (predecoders, wordline drivers, dummy wordline DWL)  -- WL[15:0]
    cb_sachain (WLE to SAE delay chain)                             -- SAE
    cb_header (VDD to VDDP)
    cb_railgen (diode, sink mirrored from IBIAS, boost leg, MIM)    -- RAIL
         |
    16 x cb_column (cb_cond, 16 x cb_bitcell, cb_wdrv, cb_sense)    -- Q QB
    16 x cb_dout (output latch, VDD, always on)                     -- DOUT[15:0]

The column is drawn (section 9). Every macro figure in this datasheet is
taken with the flat capacitance extraction of that column and with every
other block as a schematic with estimated wire loads of 0.5 fF of wordline
or control line per cell pitch. The RSNM bench draws the butterfly of a
schematic cell at the level of the extracted column, and the leakage ratio
sets the extracted column against the conventional column, which stays a
schematic with estimated wire loads.

2. Pins
=======

The macro has the pins below. Inputs are registered at the rising edge of
CLK, except that the release of SLEEP is sampled at the falling edge. Their
setup and hold times are given in section 4.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock, 100 MHz, 50 % duty. Must be low at power-up and held low in sleep, since the sleep current of section 5 holds only with the clock stopped. With the clock running in sleep the sleep current limit is not met. The clock must run again by the falling edge that samples the release of SLEEP.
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
     - Bias current from the host, 5 uA nominal. The host must turn it off in sleep: left on, it adds about 5.1 uA to the sleep current at ff_hot (section 5).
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

The diagram shows a read accepted at edge E, drawn to scale with the times
of the tt corner in the model bench (section 7) and PRE_b's fall from the
access bench. Inputs are valid from the setup time before E to the hold time
after it, and PRE_b falls only after the dummy wordline DWL.

::

                  E                             F                             E+1
    CLK   ________/-----------------------------\_____________________________/-
    A CE  xx========xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
    PRE_b ____________/---------------------------------\_______________________
    WLE   ____________/-----------------------------\___________________________
    WL    ______________/-----------------------------\_________________________
    SAE   __________________/-----------------------\___________________________
    DOUT  ======================X===============================================
                  |<- 2.31 ns ->|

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

The sleep current at ff_hot divides among the blocks as the table below
gives, from the sleep_parts bench, which holds the sleep bench's state on a
copy of the top level with a VDD pin for each block (nominal devices,
extracted column, whole CI run named in the README). The blocks add up to
the macro's own figure within 0.001 %. The always-on parts were cut for
this margin: the sequencer has a buf_1 clock buffer of its own on VDD while
the input register's buf_4 moved to VDDP, the header is 150/0.30 um in place
of 100/0.20 um, and each keeper pull-down of the DOUT latch is two devices in
series.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Block
     - Sleep current (nA)
   * - Array, sixteen columns on VDD
     - 215.4
   * - Sequencer
     - 127.7
   * - Header, with the VDDP decoupling still settling
     - 51.9
   * - Sixteen DOUT latches
     - 30.8
   * - Drivers of PRE_b, PEN_b and SLP
     - 18.7
   * - Sequencer's clock buffer
     - 3.6
   * - Rail generator, VDD part
     - 1.4
   * - IBIAS, host reference off
     - 0.2
   * - Sum
     - 449.8

Leakage grows as the threshold falls, so a fixed-seed mismatch run of 16
samples at ff_hot averages more than the nominal figure. The project row
sleep_current_mismatch holds that mean at 475 nA or less, 5 % under the
limit.

4. Timing
=========

The input timing below holds at every corner. The setup time is taken from
the PDK's slow Liberty (1.08 V, 125 C), where the register's flop needs at
most 0.84 ns and the data multiplexer adds its delay; the clock buffer's
delay is left as margin. No bench moves an input closer than 9.7 ns before
an edge, so the setup time is not simulated. The hold time is the one at
which the march bench moves every input at every corner.

SLEEP is sampled at the falling edge. Its setup is the input delay that the
flow's timing of the sequencer meets at the slow Liberty corner, and is not
simulated either. Its hold is the time after a falling edge at which the
wake bench releases SLEEP at every corner. That edge does not sample the
release: READY rises 0.37 (ff_hot) to 0.89 ns (ss_cold) after the next
falling edge, E0, at each of the bench's three wake-ups (whole CI run of
commit 0ea69b3, extracted column).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Figure
     - Source
   * - Setup of A, DIN, CE, WE before the CLK rising edge
     - 1.0 ns
     - PDK Liberty, not simulated (open items)
   * - Hold of A, DIN, CE, WE after the CLK rising edge
     - 0.3 ns
     - march bench, five corners, extracted column
   * - Setup of SLEEP before the CLK falling edge
     - 2.5 ns
     - the flow's timing at the slow Liberty corner, not simulated (open
       items)
   * - Hold of SLEEP after the CLK falling edge
     - 0.3 ns
     - wake bench, five corners, extracted column
   * - Read access, CLK rising edge to the last DOUT bit
     - 1.77 to 3.65 ns
     - access bench, five corners, extracted column, whole CI run of
       commit 0ea69b3
   * - Wake-up, SLEEP released at its hold limit, to the first valid DOUT
     - 16.5 to 18.5 ns
     - wake bench, five corners, extracted column, same run

5. Characteristics
==================

The table below comes from the last whole CI run that gave every figure, of
commit 136f76e, before the always-on cuts of section 3.2, the wake bench's
release at the hold limit and the pair bench's measured trip. The whole CI
run of commit 0ea69b3 after them gave the worst figures of the README's
results, with read access and wake-up within 0.11 ns and sleep current
24 nA lower.

.. include:: characteristics.rst

The pair trip is measured where the split of the column that leaks against
its data reaches 100 mV within 290 ns of the release. At ff_hot it does not,
and the bench prints the window as a lower bound with ``trip_bound = 1``.
At the other four corners that column trips towards BL, against its own
leakage, after 145 to 184 ns (whole CI run of commit 0ea69b3, extracted
column); the cause is
not found yet and stands in the open items.

The block benches were also run at the crossings that the ranges allow,
slow and cold, fast and hot at 1.08 V, and each process corner with the
opposite passives. No block stops working there. The crossings document
gives the table.

The first plot gives the read access at each corner, the nominal run and
its sixteen mismatch samples, from the whole CI run of commit 719c859
(extracted column). The row is judged on the nominal runs; the slowest
sample takes 3.731 ns at ss_cold.

.. image:: plots/access_time.png
   :width: 500

The second plot gives the sleep current against temperature at ff_hot and
tt (``make plots``, sleep bench at 0, 25, 50 and 70 C, commit 719c859,
extracted column). It was drawn before the always-on cuts of section 3.2,
which took 24 nA off the figure at ff_hot, and has not been redrawn since. At tt below 50 C the current has not settled inside the
bench's window, which the two windows drawn show, so those points are not
settled figures.

.. image:: plots/sleep_current.png
   :width: 500

6. Comparison with the conventional column
==========================================

The conventional column has the same cells, sense amplifier and write
driver, and precharges its lines to VDD through a PMOS pair and equaliser,
with no rail and no pair. It runs on the same benches.

The RSNM bench draws the butterfly of the cell at the macro's line level
and at VDD, and the gain in section 5 is their ratio. The plot below sweeps
the line level from 0.3 V to VDD at each corner (``make sweep``, schematic
cell). The margin peaks at 0.55 V (ss_cold, sf_cold) to 0.80 V (ff_hot), and
only ff_hot gains 10 % or more, from 0.75 to 0.90 V.

.. image:: plots/rsnm_sweep.png
   :width: 500

The leak bench sets the idle line leakage of the drawn column at its
lowered precharge against the conventional column's at VDD (section 5).

``make conventional`` runs the macro's access and power benches on a
variant with the conventional column in all sixteen places, without the
rail generator and the pair's drivers, nominal devices only. The table gives
its run of 25 December 2026 on commit 719c859 (schematic conventional
column, schematic periphery) beside the macro's figures from the whole CI
run of commit 719c859 (extracted column). No run failed or stopped, and the
variant read every bit at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Read access, conventional (ns)
     - 2.308
     - 3.539
     - 1.736
     - 2.745
     - 3.027
   * - Read access, lowered precharge (ns)
     - 2.350
     - 3.645
     - 1.776
     - 2.836
     - 3.096
   * - Supply current, conventional (uA)
     - 218.8
     - 194.1
     - 249.7
     - 194.8
     - 196.0
   * - Split at SAE, conventional (mV)
     - 1230
     - 1072
     - 1357
     - 1048
     - 1113

The conventional variant reads 1.8 to 3.2 % faster and draws 218.8 uA at
tt against 267.3 uA. Part of both differences is the netlist, since its
column is a schematic with estimated wire loads while the macro's is
extracted, and part is the rail generator's 20 uA sink and the pair, which
the conventional column does without. No run of the macro on its schematic
column was made to separate the two.

7. Model
========

``model/cbsram16x16.sv`` is a real-number SystemVerilog model of the macro
with its pins and a real supply current I_VDD. It contains the sequencer and
input register RTL and a behavioural array. The sequencer's outputs reach
the array one clock-to-WLE delay after the edge, the wordline opens one
decoder delay after WLE, SAE rises one chain delay after WLE, and DOUT takes
the word one amplifier-and-latch delay after SAE. Read access is therefore

    t_access = t_clk_wle + max(t_wle_wl + t_split, t_chain) + t_sae_dout

where t_sae_dout is taken at the split that the chain leaves at the corner.
Stored data becomes unknown (X) after an access that breaks a timing rule:
SAE before the lines have split, a wordline open while precharge is on, a
wordline that opens after the pair has tripped, two wordlines at once, the
registered address or data moving under an open wordline, a write shorter
than t_write, a setup or hold violation, sleep entry before an access has
finished, a wordline before VDDP is up, or IBIAS missing at an accepted
read. The pair trips when the time from precharge release to the wordline
reaches t_trip. A further rule flags PEN_b low while PRE_b is low, the pair
enabled under precharge. Each rule prints a line when it fires. In sleep the
words are kept and DOUT holds. I_VDD is the sum of the parts' sleep leakage
in sleep. Awake, it is the leakage of the sixteen precharged columns plus
the charge of each read spread over its cycle. The periphery's awake
leakage and the write current are not modelled.

The parameters come from block runs at the same corner, made by the model
bench in CI through the corner's models and the same netlists as the macro
(the extracted column, every other block a schematic). The table lists them.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Parameter
     - Meaning
     - Block run
   * - t_clk_wle, t_clk_wle_fall
     - CLK pin to WLE, rising and falling
     - control: clock buffer, routed sequencer, input register, decoder,
       sense chain with sixteen amplifiers
   * - t_wle_wl, t_wle_wl_fall
     - WLE to the wordline, 32 access gates
     - control
   * - t_chain
     - WLE to SAE
     - control
   * - t_split
     - wordline to a 100 mV split, worst data
     - column: two extracted columns with the rail generator, word 3
       opened through the decoder with the gates of fourteen more columns
   * - t_sae_dout
     - SAE to DOUT, 20 fF and one buffer, SAE fired by the sense chain
       from the same WLE as the wordline
     - column, with two output latches and fourteen more amplifiers on SAE
   * - t_write
     - wordline to the cell's turn-over in a write
     - column
   * - t_trip
     - precharge release to a 100 mV split with the wordlines low, every
       cell against the read and the pair offset by three sigma
     - pair: two extracted columns released with the pair enabled
   * - i_precharged
     - current of one precharged column from VDD and RAIL, worst data
     - pair
   * - t_vddp
     - SLP low to VDDP at 95 % of VDD
     - wake: header and 1 pF of periphery
   * - i_sleep
     - sleep current, sum of the parts with VDDP at ground
     - sleep: one column, two latches, logic, header, rail generator, decoder
   * - q_read
     - charge of one read from VDD
     - control and column
   * - t_setup, t_hold
     - input timing
     - section 4

The column run stops the bench when its wordline-to-SAE time differs from
the control run's by more than a tenth, since its t_sae_dout then belongs to
another split. A column of the column run that misreads gives no SAE-to-DOUT
time, and the other column's is taken. The bench then stops unless the
model misreads as well, since a model that reads every bit on a misreading
column lacks the cause. Where the column with the offset does not split by 100 mV within 2 us,
t_trip is that window, a lower bound, and the parameter file says so. In
the runs below the offset case tripped at every corner, in 14.0 (ss_cold)
to 30.6 ns (ff_hot), and the leakage alone only at ff_hot, in 350.5 ns. At
the other corners it outlasted the window. The wake run also gives
the rail's recovery after the boost, 4.6 to 7.8 ns (schematic rail
generator). At ff_hot that is longer than the 5 ns boost, yet the wake bench
reads every bit, because the pair restores the high line from any precharge
level, so the model takes no rule from it.

The model bench then runs the model's timed read, the same sequence as the
access bench, and the macro's own access bench at the same corner. The model
takes no figure from that macro run. The table gives its figures in the
whole CI run of commit 7246da0 (model against extracted column with
schematic periphery). The base run of ``make wordline-check`` on commit
ead4054 gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Read access, model (ns)
     - 2.321
     - 3.554
     - 1.747
     - 2.774
     - 3.028
   * - Read access, transistors (ns)
     - 2.350
     - 3.645
     - 1.776
     - 2.837
     - 3.096
   * - Difference (%)
     - 1.2
     - 2.5
     - 1.6
     - 2.2
     - 2.2
   * - Split at SAE, column run (mV)
     - 1027
     - 922
     - 1157
     - 855
     - 958
   * - Pair trip over release-to-wordline, model
     - 46.5
     - 22.5
     - 111.2
     - 32.5
     - 51.4
   * - Precharged column, leakage (nA)
     - 0.45
     - 0.01
     - 16.06
     - 0.29
     - 3.07
   * - Wake-up, model (ns)
     - 17.12
     - 18.35
     - 16.55
     - 17.57
     - 17.83
   * - Sleep current, model (nA)
     - 14.4
     - 1.1
     - 456.2
     - 9.3
     - 63.3
   * - Read current at 100 MHz, model (uA)
     - 284.0
     - 243.7
     - 331.3
     - 251.3
     - 255.2

The model's access is within 2.6 % of the transistors at every corner,
against the 15 % the specification allows. Its sleep current at ff_hot is
456.2 nA against 474.2 nA in the sleep bench of the same run. The model
also reads both words of its timed read at every corner
(row model_read), which the planted circuit fault breaks: with the sense
chain's delayed input wired to WLE, SAE rises 0.25 ns after WLE at tt,
before the wordline has split the lines. One column of the column run then
misreads at tt, ff_hot and fs_hot, and both resolve late, 1.4 ns after SAE,
at the cold corners. The model's read counts 323 bit errors and rule lines
at every corner (the fault's runs in the same CI run).

The model's wordline path was checked with ``make wordline-check`` on
commit ead4054, outside CI. It runs the model bench at the five corners on
the product and on a copy whose wordline drivers have their PMOS cut from
3.00 um in two fingers to 0.30 um in one (a test patch), and compares the
two. The table gives the changes from the product to the slowed copy: WLE to
wordline in the control run, SAE to DOUT in the column run, and the read
access of the model and of the macro's access bench.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - WLE to WL (ps)
     - SAE to DOUT (ps)
     - Model access (ps)
     - Macro access (ps)
   * - tt
     - 147.6
     - 8.2
     - 8.0
     - 34.4
   * - ss_cold
     - 251.8
     - 54.8
     - 72.0
     - 119.1
   * - ff_hot
     - 92.4
     - -0.4
     - -1.0
     - -11.1
   * - sf_cold
     - 156.4
     - 17.0
     - 35.0
     - 52.4
   * - fs_hot
     - 212.7
     - 10.6
     - 15.0
     - 28.7

The model's access moves the same way as the transistors' at every corner,
by about half as much or less. The chain still sets the access, so the
later wordline reaches the model only through the smaller split at SAE and
the shared supply of the control run. At ff_hot both get faster, the model
by 1.0 ps and the macro by 11.1 ps. A copy with the PMOS cut to 0.60 um
moved the model against the macro at ff_hot (-2.0 against +4.9 ps), where
the change is under 0.3 % of the access (a run on the working tree before
commit ead4054).

8. Logic and its flow
=====================

The sequencer cb_logic has a self-checking Icarus testbench around the
model, so the RTL drives the model's array. It runs 4756 cycles of random
reads, writes and idle cycles with a fixed seed against a scoreboard of the
sixteen words, with 140 sleep entries at ten phases of the cycle (SLEEP
rising at the hold limit after an accepted access and later, released just
after a rising and just after a falling edge). It checks that no access is
accepted while READY is low, that data survive sleep and that DOUT holds
through it. A reference of the sequencer, written from the timing rules of
section 4, gives PRE, PRE_b, PEN_b, WLE, SAE_EN, WEN, BOOST, SLP and READY
from the bench's own clock, inputs and the model's DWL, and each output of
cb_logic is compared with it 0.4 ps after every change of either. The
model's parameters come from the model bench's block runs, which this bench
makes again at tt. It counts every mismatch and every rule line of the model
as a failure and finds none. The planted logic fault (precharge no longer
waiting for DWL) gives 13746 failures in its run in the whole CI run of
commit 7246da0. Three more slips, run once, are listed in the design
review, section 6.1.

The reset test drives SLEEP high with CLK low and never a clock edge, and
checks that every output of cb_logic is then 0 or 1 at its sleep value. It
runs on the RTL from each of the 64 power-up states of the sequencer's six
flops and from all X, and on the flow's routed netlist with the PDK's cell
models, whose flops start at X, each with CE, WE and DWL held at every
combination of 0 and 1. No output is unknown.

The stock ORFS flow of the ihp-sg13g2 platform places and routes the Yosys
netlist of cb_logic with fill cells only, no decap, at the slow and fast
Liberty corners with a 5 % derate and a 10 ns clock. The clock net is left
without a tree: CLK drives five pins and the clock inverter three, within
the cells' fanout limit of 8. A tree built on it added three buffers and
two inverter copies, and 12.5 nA of sleep current at ff_hot in the sleep
bench on that netlist (a run outside CI, extracted column, design
failures, section 12.4). The ports stay unbuffered for the same reason. The table
gives the flow's figures from the whole CI run of commit 7246da0.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Routing, antenna, slew, capacitance and fanout violations
     - 0
   * - Worst slack at the slow corner (setup and hold)
     - 0.380 ns
   * - Worst slack at the fast corner (setup and hold)
     - 0.151 ns (hold, CLK to CLEAR)
   * - Cells of the routed netlist
     - 23 logic cells, 303 fill cells
   * - Core
     - 68 um square at 10 % utilisation, set by the platform's power grid

The flow bench reads these figures from the flow's reports and metrics. It
fails unless the corner report holds the four sections of setup and hold at
each corner, the same path groups in each and every slack with its four
decimals, and unless the worst setup and hold slacks over both corners equal
the flow's own metrics within half a unit of the last digit. Its tests run
it on 25 intact, cut and garbled reports.

The macro benches simulate the routed netlist, which holds the same 23
cells as the Yosys netlist, so the sleep current of the macro stays at
474.2 nA at ff_hot.

9. Layout
=========

The column of sixteen cells, bit-line conditioning, sense amplifier and
write driver is drawn by one Magic script from plain paint. It measures
5.6 by 70.3 um (393.6 um2) and, extracted in the column sign-off of the CI
run of commit 719c859, carries 55.3 fF of wiring capacitance, 8.5 fF
of it on BL and 9.0 fF on BLB. The PDK's KLayout rule deck finds no error,
LVS matches 122 devices and 28 ports, and the project's own check of LU.b and
the wide-metal spacing finds no violation. That check misses a jogged
neighbour of a 45-degree line, a case its tests keep as a known miss, and
metal density and antenna rules were not run on either drawn cell; both
stand in the open items.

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

10. Open items
==============

The rows not met are listed in signoff/pending, which CI prints with each
run. They are the three below. The same list holds the plan's sleep budget,
which the nominal figure misses, the checks that are not simulated or not
run (the setup times, the rule check's known miss, and the density and
antenna rules), the bench findings not yet explained, the review findings
not yet mended, and the runs outside CI made before the present design.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Row
     - Worst figure
     - Reason
   * - RSNM gain over the conventional column, at least 10 %
     - 6.38 % (sf_cold)
     - Out of reach within the architecture after three recorded attempts
       (design failures, section 6). At 1.08 V and 0 C the access device sits
       near threshold at both line levels, so lowering the lines gains little.
   * - Read access at most 3 ns (stretch)
     - 3.65 ns (ss_cold)
     - At ss_cold the clock to WLE takes 1.00 ns, the sense chain 1.61 ns
       and the amplifier with the output latch 0.93 ns (model bench, whole
       CI run of commit 719c859, extracted column). The chain keeps 0.59 ns
       (ff_hot) to 0.89 ns past the wordline and split.
   * - Idle line leakage at most half the conventional column's (stretch)
     - 0.738 (ff_hot)
     - At ff_hot the lines sit at 0.887 V, 0.67 of VDD (leak bench, same
       run, extracted column), so they lose only part of their drain bias.
