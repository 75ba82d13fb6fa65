===========================
cbsram16x16 design failures
===========================

Each entry is a failure met while the first cut was designed, with its cause
and the fix now in the design. Figures are schematic figures from the block
testbenches in tests/blocks.toml unless a macro bench is named.

1. Rail generator
=================

1.1 RAIL too low
----------------

RAIL sat at 0.44 V at tt (0.37 VDD), below the window that the RSNM sweep
gives. The diode MD at 1.0/0.3 um ran at too high an overdrive for the 20 uA
of the sink. MD was widened to 20 um, which put RAIL at 0.755 V at tt, and
the RSNM attempts of section 6 then settled on 10 um, for 0.712 V at tt.

1.2 Boost dip
-------------

Switching the boost leg on dipped RAIL by 208 to 244 mV. MD had been widened
without MDB, so the boost leg no longer ran at the density of the main leg.
MDB is now kept at ten times MD. A dip of 31 to 50 mV remains, from charge
kicked onto the sink gate node.

1.3 RAIL high at wake-up
------------------------

RAIL came back 59 mV high after sleep. The sinks at L = 1 um put a large gate
charge on IBIAS, which the 5 uA reference had to recharge from 0 V while the
diodes were already on. The sink length is now 0.25 um, and MHN and MHP hold
the sink gate node through sleep.

2. Bit-line conditioning
========================

2.1 Residual split at ss_cold
-----------------------------

A full-swing split left 3.8 mV after precharge at ss_cold, which the pair
grew to 36 mV within 2 ns. The NMOS equaliser MNEQ at 0.60 um was too weak at
1.08 V. MNEQ is now 1.20 um, and the residue is 0.6 to 0.8 mV.

3. Decoder and header
=====================

3.1 Deselect margin of the predecoder
-------------------------------------

The old row fell only 38 ps before the delayed WLE rose at tt, because the
four-stage deselect path matched the four-stage replica path. Only the
devices on the deselect edge were strengthened. The margin is now 71 to
145 ps over the five corners.

3.2 Header leakage
------------------

A header of 40/0.13 um leaked 2.55 nA per um at ff_hot. The header is now
100/0.20 um, which leaks 51 nA at ff_hot with VDDP held at 0 V.

3.3 Time step too small in the decoder testbench
------------------------------------------------

The decoder testbench stopped at ff_hot with a time step too small at its
last time point, whatever the stop time. A 25 ps print step instead of 20 ps
cleared it.

4. Logic synthesis
==================

4.1 Unknown port directions
---------------------------

Synthesis failed its final check after buffer insertion because the kit's
cells had no known port directions. The Liberty is now read with -lib before
the RTL.

4.2 Hold of the gated data clock
--------------------------------

The first whole CI run read 480 wrong bits in the march at ss_cold and at
fs_hot, and none at ff_hot. Every word of a checkerboard or inverse write
that was followed by another write held the data of the next write. The AND
gate that clocked the sixteen data flops reached them 306 ps after CLK at
ss_cold, against 330 ps for DIN moving at the 0.3 ns hold limit, in a bench
of the register alone; in the macro the heavier CLK net used up the rest. The
data flops now run on CLK, as the address flops do, and load DIN through a
multiplexer only for an accepted write. The register alone then keeps its
word with DIN moving at the clock edge itself at ss_cold. The cost is 23.6 uA
of read current at tt (power bench, 244.6 uA against 221.1 uA before).

5. Sense path
=============

5.1 Amplifier offset near VDD
-----------------------------

With the first latch NMOS at 1.00/0.20 and the pair at 1.50/0.30, eight
mismatch samples gave 20 to 30 mV of offset sigma at a common mode near VDD,
and several failed a 30 mV input. Near VDD the input pair is in triode when
the latch fires, so the latch NMOS mismatch counts about three times. The
latch NMOS are now 2.00/0.60, the pair 2.00/0.40 and the tail 1.00/0.26,
which gives 13.0 mV at VDD and 9.3 mV at 0.8 V over 16 samples at tt.

5.2 Systematic amplifier offset
-------------------------------

The amplifier showed 20 to 40 mV of systematic offset at ss_cold and ff_hot.
cb_dout loaded Q with a 1.0 um set stack and QB with a 0.6 um reset stack.
The loads on Q and QB are now mirror images.

5.3 Slow output reset
---------------------

The ratioed first cut of cb_dout reset DOUT in 0.6 ns at ss_cold, because a
minimum keeper had to be overpowered. The keeper pull-ups are now cut by the
set and reset signals. The reset still takes 0.67 ns at ss_cold through four
stages, which is open.

5.4 Output latch leakage
------------------------

Longer PMOS did not cut the sleep leakage of cb_dout, which is junction and
gate current and barely depends on temperature, while longer NMOS leak more
in this PDK. The PMOS are at L = 0.20 um and the NMOS at 0.13 um, for 4.3 nA
a latch at ff_hot. Reducing it further is open.

5.5 Sense chain delay
---------------------

Symmetric long-channel inverters gave 1.39 ns at tt and followed PMOS and
NMOS strength alike. Only the NMOS of stages 1, 3 and 5 are now long, so the
delay follows the cell's NMOS current, at 1.09 ns at tt.

5.6 Read current of the sense path
----------------------------------

The first macro power run drew 333.6 uA at tt against 300 uA. Sixteen
amplifiers took 68 uA, because the latch NMOS at 2.00/0.60 put about 16 fF on
Q and QB, one of which swings fully on every read, and the chain then drove
about 120 fF of SAE gates. The amplifier now has a 1.00/0.30 pair, 0.50/0.13
latch NMOS, 0.30/0.13 latch PMOS, minimum reset devices and a 0.50/0.13 tail,
the chain's taper is halved, and the NOR gates, write stacks and output
inverter of cb_dout are about half their first size. The sense path fell from
139 to 71 uA. The cost is an amplifier offset sigma of 18.7 mV at a 0.8 V
common mode, against 8.1 mV before, which the near full-swing split at SAE
still covers.

5.7 Data register clocked on every read
---------------------------------------

The sixteen data flops of the input register drew about 1.6 uA each at tt
with the clock running, on reads too. Their clock was then gated by a latch
and an AND gate, enabled only for an accepted write. Section 4.2 gives why
that gate was taken out again.

6. Read margin gain
===================

The row read_margin_gain asks 10 % more RSNM at the lowered precharge than
the same cell gives with its lines at VDD, at every corner. The first cut
(PD 0.40, AX 0.20, PU 0.15 um, all L 0.13 um, diode 20/0.30 um) gave 6.4,
5.9, 7.1, 5.2 and 7.3 % at tt, ss_cold, ff_hot, sf_cold and fs_hot.

Lowering the lines helps only the side storing 0, by cutting the access
current into it, while the side storing 1 is pulled towards the line and
collapses below a certain level. At ss_cold and sf_cold the access device
works just above threshold at 1.08 V, so its current falls by only 17 % from
a line at VDD to a line at 0.58 V, and the high side gives way near 0.55 V.
Every sizing peaks at 6 to 7.5 % there, while a weaker cell gains 10 to 21 %
at the fast and hot corners.

Three attempts were recorded, each run on the rsnm testbench at all five
corners (schematic, nominal). The table gives gain, RSNM at the lowered level
and RSNM at VDD.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 1: all devices 0.15/0.13 um
     - 9.0 %, 230, 211 mV
     - 7.2 %, 245, 229 mV
     - 12.1 %, 185, 165 mV
     - 6.5 %, 255, 239 mV
     - 10.6 %, 174, 158 mV
   * - 2: PD 0.20, AX 0.20, PU 0.40 um, diode 10/0.30 um
     - 8.7 %, 252, 232 mV
     - 6.9 %, 256, 240 mV
     - 10.6 %, 231, 209 mV
     - 6.5 %, 264, 248 mV
     - 8.0 %, 199, 184 mV
   * - 3: PD 0.20, AX 0.20, PU 0.15 um, diode 20/0.30 um
     - 8.5 %, 237, 219 mV
     - 7.0 %, 244, 229 mV
     - 10.8 %, 202, 183 mV
     - 6.1 %, 258, 243 mV
     - 9.8 %, 183, 167 mV

Attempt 2 is built. It ties for the best worst corner and keeps the most
absolute margin, at 11 to 16 mV less RSNM than the first cut and about 21 %
less read current. Its PU devices were then set to 0.60/0.20 um for the
sleep current (section 7.1), which moves the gain at sf_cold from 6.5 to
6.4 %. Eight diode sizes were also tried, and none moved the
worst corner by more than a point, because the PMOS diode puts the sf_cold
rail about 70 mV above ss_cold while both corners peak near 0.575 V. Ten
percent at ss_cold and sf_cold needs a measure that the architecture leaves
to later work, such as a read assist, so the row stays open.

7. Sleep current
================

7.1 Always-on logic and cell pull-ups
-------------------------------------

The first sleep run gave 1127 nA at ff_hot against 500 nA. A run with an
ammeter in every block's supply put 551 nA in the always-on logic, where each
of its 26 flops leaks about 12.8 nA, and 428 nA in the columns, where the PU
devices at L = 0.13 um leaked most of the 1.55 nA a cell. The input register
now sits on VDDP, since its state is not needed in sleep and the first access
after wake-up loads it, and the PU devices are 0.60/0.20 um, which leaks
0.73 nA a cell and keeps the RSNM gain at sf_cold (6.4 % against 6.5 %). The
sleep current fell to 527 nA.

7.2 DOUT lost in the sleep operating point
------------------------------------------

The sleep bench set DOUT by an initial condition on the output alone, and the
latches settled to 0 from their unset inner nodes. The stimulus now sets the
keeper nodes too.

8. Testbenches
==============

8.1 Operating point of the whole macro
--------------------------------------

The first access run took 7 minutes for 40 ns at tt, and most of it went to
the operating point: with SLEEP high the lines, VDDP and RAIL float, direct
Newton iteration failed, and gmin stepping took about 550 iterations of the
3000 devices. A 50 ps print step also capped the time step. The access,
march, power and pairleak benches now start from their initial conditions
(uic, with RAIL set near its level) and use a 0.2 ns step, which gives the
same access time within 0.5 % in 70 s. The wake and sleep benches keep the
operating point, since they start from the sleep equilibrium.

8.2 Measures run twice in the pair-leak bench
---------------------------------------------

A control section in the pair-leak bench ran its transient and then, in
batch mode, the stimulus measures ran a second time on vectors that no
longer existed, so signoff saw failed measures. The bench now uses plain
measures only, with a ramp that bounds the trip time where the split never
reaches 100 mV.

8.3 Time-out of the march bench
-------------------------------

The first march run at tt stopped at signoff's default limit of 30 minutes
a run. The march and wake benches now allow 120 minutes each, since the wake
bench took 54 minutes at ss_cold in the first whole CI run.

8.4 Time step too small at the firing of the sense chain
--------------------------------------------------------

The first whole CI run stopped 16 runs with a time step too small: the march
at tt and sf_cold, the wake bench at fs_hot, and 12 of the 80 access runs of
the mismatch row. Each stop came 1.6 to 2.0 ns after a rising edge, where
the sense chain fires. In the access run at fs_hot, sample 4, the step had
grown to 165 ps while the lines split, and the last accepted step leapt
over the firing; no step from that point converged, down to 2.5e-22 s.
ngspice names the first node that fails its test, here the reference node of
the host's bias mirror, which was not the cause: a smooth gate on the host
source, a constant source, a buffered mirror gate and a shorter mirror each
moved the stop elsewhere or to another sample. The trapezoidal method and
raising the iteration limit to 100 did not help either. A tighter relative
tolerance of 1e-4 passed the four hardest samples but doubled the run time.
Every bench that reads now caps the step at 0.1 ns, which passed the same
four samples for about 15 % more time, and KLU takes back about as much.

The second whole CI run, with the cap, still stopped three access samples
and the march at ss_cold, this time 2.1 ns after the start, with the host's
IBIAS node nearly unloaded while the cells settled. A shunt of 1e11 ohm on
every node passed the access sample but not the march. Absolute tolerances
of 10 pA and 50 uV, against the defaults of 1 pA and 1 uV, passed both and
all 15 access samples that had stopped in either run. The figures of the
benches are in nA and mV, well above these tolerances.

The third whole CI run, with both changes, still stopped one access run, at
ff_hot with mismatch sample 1, 26.2 ns into the run as the sense chain
fired, after 40 runs had finished without a stop. That row stays open on the
pending list until the cause is found.

The fourth whole CI run finished with the march at 0 bit errors at all five
corners, but the wider tolerances brought two stops of their own: one RSNM
mismatch run at ff_hot (sample 11) 1.1 ns after its start, and the
operating point of the wake bench at ss_cold, both of which had run with the
default tolerances. These rows stay open on the pending list. The stops
follow no single node, setting or bench, and a fix must be shown on all the
runs that stopped in the four whole runs before it replaces the present
settings.

8.5 Latches without a start
---------------------------

The stops of section 8.4 had one cause in common. A deck that starts from an
operating point or from uic leaves every latch without an initial state at
its balance point, with both nodes near mid-rail under an operating point and
both at 0 V under uic. With long steps the latch is held there and then flips
by a volt in one step, and ngspice stops at a node that is only a victim.

The RSNM run at ff_hot, sample 11, stopped 1.114 ns in at the host's buffer
node, because the fifteen cells that the bench did not set sat at their
balance point. Their data was set by numerical noise in every run, not only
in that one. The access run at ff_hot, sample 1, was rerun alone on the
netlist of that whole CI run with a relative tolerance of 1e-4, which ran
through. SAE rose at 26.33 ns with a split of 1.14 to 1.16 V in all sixteen
columns, and every amplifier and DOUT latch resolved within 0.1 ns, so the
stop at 26.23 ns was the simulator's and no metastable amplifier or latch.
The DOUT latches of the access, march, power and pair-leak programs had no
start then.

Every latch of every deck now has a defined start: all cells, the DOUT
latches and the amplifiers in reset. The options are unchanged. With the
latches set, all 150 RSNM samples ran at the five corners, and the access
run at ff_hot, sample 1, ran to its end.

8.6 Operating point of the wake bench at ss_cold
------------------------------------------------

Only leakage holds VDDP, RAIL and the floating bit lines in sleep. At ss_cold
that leakage is so small that the operating point of the wake bench failed
direct iteration and both kinds of gmin stepping, and was found only by
source stepping, in 125 to 237 s. It put VDDP at 0.13 V, RAIL at 0.26 V and
the two lines of one column 0.2 V apart, which says more about the solver
than about the circuit. A `.nodeset` of all three did not change the path.
The bench now starts these nodes at 0 V by `.ic`, the deepest sleep state,
which asks the most charge of the boost by E1. The operating point then
converges by dynamic gmin stepping in 50 s. The first wake-up from that state
gave 18.4 ns at ss_cold, 17.6 ns at sf_cold and 17.1 ns at tt, against
18.2 ns at ss_cold from the old start (schematic column, a shortened deck of
the first wake-up).

8.7 Cell nodes of the extracted column
--------------------------------------

The first access run on the extracted column stopped with an `.ic` syntax
error. The extraction is flat, so a cell node is XC3_Q inside the column
and no longer XC3.Q. The stimulus generator now writes the extracted names.
Decks that place a column themselves keep the schematic names, which
signoff maps.

8.8 Host reference with a corner at its resting point
-----------------------------------------------------

The whole CI run of commit 31a06d2 stopped one run of 255: the wake bench at
tt, at 1236.69 ns, 1.69 ns after the rising edge of the ninth read after the
long sleep, where the sense chain fires. ngspice named the reference node of
the host's bias mirror, as in section 8.4. That source was a clipped ramp,
5 uA times min(1, (VDD - SLEEP) / VDD), whose corner lies at SLEEP = 0 V, the
level at which SLEEP rests while the macro is awake. The SLEEP net is held by
a buffer, and the macro's input gates couple the firing onto it by
microvolts, so the slope of the source could flip between 0 and
-4.2 uA/V from one Newton step to the next. The gate is now a smooth step
centred at VDD/2, which is flat within 1e-8 of its value at either rail. It
moved the sleep current at ff_hot from 474.224 to 474.219 nA and the access
time at tt from 2.34986 to 2.34985 ns (``signoff sim`` at one corner each).
The deck, the macro and the options are unchanged. The whole CI run of
commit 845ce62, with the smooth gate, ran all its runs to the end, the wake
bench at tt included (17.20 ns).

8.9 Column bench through undrawn blocks
---------------------------------------

The first column bench took its wordline, amplifier enable and output from
the macro's header, predecoder, wordline driver, sense chain and output
latch. None of them is drawn, so signoff held ``column_read`` to the
schematic although the column itself was extracted. The column bench now
drives the wordline and SAE through standard-cell buffers and reads the
amplifier's outputs, with the drawn rail generator as its only other block.
The old bench stays in the macro configuration as ``colwrite``, which holds
``write_mismatch`` and the planted output-latch fault.

8.10 Faster settings that stopped the march
-------------------------------------------

The march and the wake bench set the length of the whole CI run, and
ngspice spends about nine tenths of their time in device evaluation, about
23 ms a Newton iteration for the whole macro. Five settings were tried on a
copy of the march deck of the whole CI run of commit 845ce62, cut to its
first 200 ns at tt, against 384 s with the present ones. All five read the
same 32 words.

.. list-table::
   :header-rows: 1
   :widths: 50 15

   * - Setting
     - Time
   * - Step cap 0.2 ns
     - 357 s
   * - Truncation tolerance 10
     - 347 s
   * - Step cap 0.2 ns and truncation tolerance 10
     - 304 s
   * - Relative tolerance 2e-3
     - 304 s
   * - Trapezoidal integration
     - 297 s

The whole march then stopped with a time step too small under each setting
taken further: the relative tolerance at ff_hot after 636 ns, the
trapezoidal method (run at ff_hot only) after 216 ns, and the step cap with
the truncation tolerance at fs_hot after 1237 ns. The runs at the other
corners were ended at each stop and give no figure. Each stop named the
host reference node. The march keeps the present settings. The wake bench
ran with the relative tolerance of 2e-3 at all five corners without a stop
(``signoff sim`` of the wake bench, commit c66350b with the setting added),
with the same bits and wake_ns at most 0.06 ns longer than in the whole CI
run of commit 845ce62, so that bench alone takes it. In the whole CI run of
commit 4051505 its runs took 14.3 to 15.3 min against 19 to 21 min in that
of commit 845ce62, where the march, whose deck did not change, took 47 to
51 against 58 to 62 min; the rest is the machine's speed on the day.

9. Dummy wordline
=================

The dummy wordline DWL was loaded by 32 drains with grounded gates, 20 to
30 % lighter than a wordline, so it fell early and ate the margin that keeps
precharge off until the wordline is low. It now carries 32 access-device
gates whose channels sit on VSS, as on a node storing 0. Sixteen real cells
would draw read current through their lines on every access.

10. Column layout
=================

10.1 Magic's device generators
------------------------------

The kit's Magic generator for ``sg13_lv_nmos`` at W = 0.20 um, with its
default vias, gave Metal2 spacing, Metal1 and Metal2 area and Via1 spacing
errors. Every device of the column is drawn in plain paint instead, with
0.30 um contact landings under channels narrower than 0.30 um.

10.2 First rule check
---------------------

The first run of Magic's rules gave 81 errors: Metal2 at 0.20 um against
0.21 um between the amplifier's XL and XR lines and the latch's Q and QB
lines, Metal1 minimum area on the wordline pads and the write driver's
inner contacts, Metal2 minimum area at the SAE via stacks, and poly spacing
between the gate contact of MC1 and the gate end of MEN. The latch NMOS moved
0.07 um inward, the pads grew and MEN moved up 0.2 um.

10.3 SAE shorted to BL
----------------------

LVS merged SAE with BL. The poly contact pad of the amplifier's BL input
touched the gate end of the tail device, and shapes on one layer merge, so
no spacing rule saw it. The stack below the tail moved down 0.30 um, which
leaves a gap of 0.19 um.

10.4 Cell name of the GDS
-------------------------

``signoff extract`` found no cell cb_column in the GDS, because saving the
.mag under its path renames the cell. The script writes the GDS first.

10.5 Rail generator layout
--------------------------

The rail generator is drawn by the same script, with its three capacitors
over the transistors. With one TopMetal1 plate on each capacitor, the 1.0 um
gaps between the plates broke TM1.b (1.64 um), so one TopMetal1 sheet covers
all three. Magic's own rules then flag the 0.2 um rim of each capacitor under
that sheet as MIM.e, spacing to unrelated TopMetal1, although the sheet is
the top plate's own net. The PDK's KLayout deck passes MIM.e, and sign-off
uses that deck, so the flag stays unfixed.

11. Sleep current in the worst state
====================================

The sleep bench held every input low, in one DOUT state. With the inputs
high the macro draws 18.5 nA more, while the DOUT word moves the figure by
less than 0.2 nA (schematic column, ff_hot). The bench now holds A, DIN, CE
and WE high with DOUT at 0xFFFF, and the clock low. With the extracted column
and the clock buffer inside the macro, sleep.i_sleep_na is 515.1 nA at
ff_hot against 500 nA, so the row sleep_current is not met. With the inputs
high the current still rises by 1.3 % between the two windows of the bench,
so the settled figure is somewhat higher.

An ammeter in each block's supply gave, in the worst state with the extracted
column and a header of 140/0.30 um, 168.8 nA in the always-on logic, 215.4 nA
in the columns, 50.9 nA in the header, 33.9 nA in the DOUT latches, 12.8 nA in
the clock buffer, 9.9 nA in the SLP driver, 8.7 nA in the PRE_b and PEN_b
drivers and 1.4 nA in the rail generator, 502.3 nA in all. That header cut its
own leakage from 0.57 to 0.30 nA a micrometre, but it doubles the gate load
of the SLP driver and was not run through the wake bench, so it is not built.
The periphery outside the logic and the columns holds only about 116 nA, so
400 nA needs the always-on logic changed. Its cells use PMOS at L = 0.13 um,
which leak about 2.5 nA a micrometre at ff_hot against 0.57 nA at
L = 0.20 um. MEN at L = 0.20 um saved 9 nA on the schematic column and must be
drawn before it counts.

11.1 Duplicated cells in the always-on logic
--------------------------------------------

ABC gave each of the six flops of the sequencer its own two-input gate for
the sleep clear, and three of them their own inverter of the clock, so the
always-on logic held 31 cells where 23 do the same. Yosys merges identical
cells only of its own types unless told otherwise; ``opt_merge -share_all``
after the mapping now keeps one copy of each. The input register on VDDP
went from 56 to 37 cells in the same step. With nothing else changed,
``signoff sim signoff/sram.toml sleep --corner ff_hot`` gave 474.2 nA
against 515.1 nA before (extracted column, worst input state), which meets
the row; the whole CI run of commit 845ce62 gave the same figure. The same deck run on to 5 us outside the project read 471.5 nA at
1 us, 465.7 nA at 2 us and 456.5 nA at 5 us, so the row's window lies near
the peak of the settling and not below the settled figure. The 400 nA
that the review asked for before drawing is not reached: the sixteen
columns hold about 215 nA (the breakdown above), and the 23 cells of logic
alone draw 127 nA at ff_hot in the sleep state with CE and WE high (an
operating point of cb_logic alone, outside the project). Going lower needs
the sequencer's access toggles moved onto VDDP with a reset that holds
while VDDP ramps, which is not built.

12. Model and logic flow
========================

12.1 Rail recovery as a model rule
----------------------------------

The model first made the first read after a wake-up unknown when SAE came
before RAIL was back within 20 mV of its level. The wake block run gives
that recovery 7.8 ns after the boost at ff_hot, longer than the 5 ns boost,
and the model then read X at ff_hot while the macro's wake bench reads every
bit at every corner. The lines precharge to whatever RAIL holds and the pair
restores the high line from there, so a low rail costs split, not data. The
rule is removed and the recovery time is printed as a block figure
(``signoff sim signoff/sram.toml model``, five corners).

12.2 Sleep entry against the model's rules
------------------------------------------

The model's first rules made a word unknown whenever SLP rose under an open
wordline, or the registered address or data moved under one. With SLEEP
raised just after an accepted access, the sleep clear sets SLP at the
falling edge while the wordline is still closing (0.8 ns at the budget
delays of the architecture), and the logic bench counted 860 failures on
the unchanged sequencer (a run on those budget parameters, outside CI). The access has
finished by then (the write had its overlap, the read fired SAE), and SLP
clamps every wordline as the clear moves the registers, which the macro's
wake bench shows with no bit lost after such an entry. The rules now lose
only an access that has not finished, and ignore the moves that the sleep
clear makes.

12.3 Input timing checks at their exact limit
---------------------------------------------

The model's hold check fired on inputs that change exactly 0.3 ns after the
edge, as every macro bench moves them, because the difference of two real
times fell a few femtoseconds short of the limit. The setup and hold checks
now allow one step of the time precision (1 ps).

12.4 Clock tree of the sequencer
--------------------------------

With a clock tree, the stock flow put a root and two leaf buffers on the six
flops and copied the clock inverter twice, and the macro drew 486.7 nA in
sleep at ff_hot against 474.2 nA, and read in 2.503 ns at tt against
2.350 ns (``signoff sim`` of the sleep and access benches on that netlist,
extracted column, outside CI). The tree builder also followed the clock into the sleep clear and
stopped with a crash at the inverter whose only load is the CLEAR port. The
flow now skips the clock net (every clock pin is within the cells' fanout
limit) and keeps the clock inverter whole. Timing-driven placement removed
the READY buffer, which left an assign in the netlist, and added four
buffers, so it is off.


12.5 Model without its wordline path
------------------------------------

The model's column run drove its wordline from a bench buffer and fired SAE
a fixed 0.66 ns after it. A weaker wordline driver then moved the macro's
access by +23 ps and the model's by -8 ps, since the model's SAE to DOUT
never saw the smaller split that a late wordline leaves at the chain's
firing. The column run now opens its word through the decoder and fires
SAE from the sense chain, both from one WLE, and the model bench stops when
its wordline-to-SAE time differs from the control run's by more than a
tenth.

12.6 Column run under a short chain
-----------------------------------

With SAE from the real chain, the planted short-chain fault made one column
of the column run misread (2.5 mV of split at SAE, at tt), its DOUT measure
failed and the model bench stopped, which the sign-off counts as no catch.
The two columns read opposite data with the same amplifier, so a chain that
fires before the split leaves one column right. The bench now takes SAE to
DOUT from the column that read right, prints the misread bits of the column
run, and lets the model's own rule misread; the fault gives 323 bit errors
at tt (``signoff sim`` of the model bench on a patched copy).

12.7 Line leakage below the noise at cold corners
-------------------------------------------------

The leakage of the lines, taken as the column's current less that of its
cells alone with the lines at VDD, came out at -0.06 nA at ss_cold and
sf_cold, where both currents are a few tens of picoamperes and their
difference is set by other currents of the column. The model now draws the
whole current of a precharged column from VDD, with RAIL's share only where
the column takes current from RAIL; where the cells push more into BLB than
BL takes, RAIL's sink absorbs it at no cost to the supply. The lines' share
is still printed as a figure.

13. Benches that can fail
=========================

13.1 Wake bench without its step cap
------------------------------------

The wake bench was run without its 0.1 ns step cap (``signoff sim`` at the
five corners, extracted column, on the design of commit a4213ed), with a
new host reference that steers a plain 5 uA source between the diode and
the host's supply instead of a B-source on a tanh of SLEEP. At tt and fs_hot it still
stopped with a time step too small, 1.7 and 2.3 ns after the read at 115 ns,
where the sense chain fires, and at sf_cold at 1267 ns. ngspice names the
first unconverged node in its order, which had been the host's; with 34
macro nodes put ahead of it the stop came at the same instant and named the
first of them, so the breakdown is not the host's. Caps of 0.5 and 0.2 ns
stopped at the same read, and at the default tolerance the run without a cap
stopped at sf_cold and gave a keep droop 21 % above the capped run's at
fs_hot. The bench keeps the 0.1 ns cap and the tolerance of 2e-3; the cause
of the stop at the firing is not found.

13.2 Block decks on their real loads
------------------------------------

The header deck's first run on the macro's periphery (``signoff sim`` of the
block decks, schematic) woke VDDP from near VDD (0.657 ns at tt): its start leaves SLP low for the first picoseconds, so the
header was on. An ideal switch now holds VDDP at 0 V until 9 ns, and the
edges are taken after 9 ns, since at ff_hot the start-up fall of SLP had
been taken for the wake-up (11.2 ns). In the rail generator deck the
average of the return current followed the step cap, 3.39 uA at a 1 ns cap
against 2.78 uA at 0.1 ns; the charge is now integrated on a capacitor under
a 0.1 ns cap. A Tcl substitution in its control section had left every write
check unrun (16 column errors at tt) until it was written ``{$col}``.

13.3 Sleep current under mismatch
---------------------------------

A fixed-seed mismatch run of 16 samples at ff_hot averaged 496.9 nA against
474.2 nA nominal, since leakage grows as the threshold falls, which left the
mean under 1 % from the 500 nA limit. The blocks' shares showed the
always-on buf_4 clock buffer at 12.8 nA, the header at 63.8 nA and the DOUT
latches at 34.1 nA. The sequencer now has a buf_1 of its own on VDD, the
input register's 20 flops a buf_4 on VDDP, the header 150/0.30 um in place
of 100/0.20 um, and each keeper pull-down of the DOUT latch a second device
in series. The nominal figure fell to 450.0 nA and the mean to 471.8 nA
(sleep bench, ff_hot, 16 samples, extracted column).

13.4 Block currents by probe
----------------------------

ngspice's current probes reach only instances of the deck's top level, by
pin number, so they could not split the macro's VDD. A 0 V source in each
block's VDD behind the macro's one pin made the sleep run so slow that it
reached signoff's 30-minute limit, where a copy of the top level with a VDD
pin for each block took about two minutes. That copy is now written by the
top level's own script and run once at ff_hot beside the macro.

13.5 Model control run under the split clock
--------------------------------------------

The whole CI run of commit 0ea69b3 stopped the model bench's control run at
sf_cold with a time step too small at the bench's clock buffer, 27.2 ns in,
after the clock buffer had been split in that deck without the top level's
wire loads; model_agreement and model_read had no figure at sf_cold, and the
planted short-chain fault could catch nothing. The two clock nets now carry
the top level's 10 fF each, and the model bench runs at all five corners
(``signoff sim`` of the model bench, model_agreement 0.37 to 1.78 %).
