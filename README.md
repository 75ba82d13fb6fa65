# cbsram16x16

cbsram16x16 is a 256-bit SRAM hard macro, 16 words of 16 bits, for the
duty-cycled sensor hub of a wearable patch. It is built from `sg13_lv`
devices of the IHP SG13G2 PDK and runs at 1.08 to 1.32 V, 0 to 70 C, with a
100 MHz clock. Every access reads or writes a whole word, one column per bit.

The bit lines precharge to a rail at VDD minus the Vgs of a diode-connected
PMOS instead of to VDD. A cross-coupled PMOS pair at the top of each column,
its gates on the opposite lines, pulls the high line to VDD during an access
and so amplifies the split. The lowered precharge is meant to buy read margin
and to cut the leakage of the unaccessed cells into the lines. The technique
follows the paper on cross-coupled bit-line biasing for 22-nm SRAM (Halupka
and Sheikholeslami, sections II and III).

## Block diagram

```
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
```

## Results

The table gives the worst figure of each row of the specification from the
whole CI run of commit 0ea69b3 on a clean clone, 26 December 2026. It ended
SIGNOFF PASS on the column configuration and SIGNOFF FAIL on the macro
configuration: the model bench's control run stopped at sf_cold with a time
step too small, so model_agreement and model_read had no figure there and
the planted short-chain fault could catch nothing. Commit 2d4000d gives that
run's clock nets the top level's wire loads (design failures, section 13.5).
The model rows below come from `signoff sim` of the model bench on it at
the five corners, and the logic bench was run on it at tt (0 errors, 0
unknown outputs); the whole CI run has not been made again on it. The
column of every macro bench is the flat extraction of the drawn `cb_column`
(capacitance only), and every other block is a schematic with estimated
wire loads, so signoff marks the rows "on the schematic".

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| `write_read_tt` | at most 0 bits | 0 bits | tt | met, extracted column |
| `write_read` | at most 0 bits | 0 bits | all five corners | met, extracted column |
| `read_mismatch` | at most 0 bits | 0 bits | 80 samples | met, extracted column |
| `read_access` | at most 5 ns | 3.654 ns | ss_cold | met, extracted column |
| `rsnm_mean` | at least 60 mV | 196.4 mV | fs_hot | met, schematic |
| `rsnm_sigma` | at most 150 mV | 15.24 mV | fs_hot | met, schematic |
| goal: mean less 4 sigma | at least 60 mV | 135.5 mV | all corners | met, schematic |
| `read_margin_gain` | at least 10 % | 6.38 % | sf_cold | out of reach, three recorded attempts |
| `wake_time` | at most 20 ns | 18.468 ns | ss_cold | met, extracted column |
| `sleep_retention` | at most 0 bits | 0 bits | all five corners | met, extracted column |
| `sleep_current` | at most 500 nA | 450.0 nA | ff_hot, inputs high, CLK low | met, extracted column |
| `read_current` | at most 300 uA | 269.2 uA | tt | met, extracted column |
| `pair_leak` | at least 1 x | 316.7 x | ss_cold, a measured trip | met, extracted column |
| `write_mismatch` (project row) | at most 0 bits | 0 bits | 80 samples | met, extracted column |
| `sleep_current_mismatch` (project row) | at most 475 nA | 472.1 nA | ff_hot, mean of 16 samples | met, extracted column |
| `sleep_parts` (project row) | at most 1 % | 0.000 % | ff_hot | met, extracted column |
| `dout_keep` (project row) | at most 0 bits | 0 bits | all five corners | met, extracted column |
| `sleep_hold` (project row) | at least 0 ns | 0.366 ns | ff_hot | met, extracted column |
| `column_read` (drawn column) | at most 0 bits | 0 bits | all five corners | met, extracted column and rail generator |
| `model_agreement` | at most 15 % | 1.78 % | sf_cold | met, model against extracted column (commit 2d4000d) |
| `model_read` (project row) | at most 0 bits | 0 bits | all five corners | met, model (commit 2d4000d) |
| `logic_bench` | at most 0 errors | 0 errors | Icarus, RTL | met |
| `logic_reset` | at most 0 outputs | 0 outputs | Icarus, RTL and flow netlist | met |
| `flow_violations` | at most 0 violations | 0 | ORFS, sg13g2_stdcell | met |
| `flow_slack_slow` | at least 0 ns | 0.396 ns | slow Liberty, 5 % derate | met |
| `flow_slack_fast` | at least 0 ns | 0.179 ns | fast Liberty, 5 % derate | met |
| `read_access_3ns` | at most 3 ns | 3.654 ns | ss_cold | missed (stretch) |
| `idle_leak_ratio` | at most 0.5 x | 0.738 x | ff_hot | missed (stretch) |

The RSNM bench takes its line level from the extracted column and draws the
butterfly of a schematic cell. The leak bench compares the extracted column
with the conventional column, which stays a schematic with estimated wire
loads, so the idle_leak_ratio sets drawn junctions against computed ones.

`column_read` comes from `signoff run signoff/column.toml` in the same CI
run, which judges the drawn column alone. Its bench writes and reads two
extracted columns from their own precharge, pair and amplifier, with the
drawn rail generator and with the wordline, SAE and the other control lines
driven through standard-cell buffers. SAE rises 0.66 ns after the wordline
at every corner, the shortest delay of the macro's sense chain at any
corner. The lines are split by 705 mV (ss_cold) to 1196 mV (ff_hot) when it
rises, against 859 mV (sf_cold) to 1161 mV (ff_hot) in column 0 of the
access bench of the macro, so the bench reads on less split than the macro
at the slow corners and on about the same at tt and ff_hot. Its wordline is
one buffer driving two columns, a faster edge than the macro's wordline
driver on sixteen. The configuration ends SIGNOFF PASS: DRC with the PDK's
KLayout deck (0 errors), LVS (match) and extraction of both drawn cells, the
row at 0 bit errors at every corner, and the planted layout fault caught.

In that run (extracted), the drawn column is 5.6 by 70.3 um,
`cb_column.area_um2` = 393.6, with `cb_column.wiring_fF` = 55.3 of wiring
capacitance, 8.5 fF on BL and 9.0 fF on BLB against the 9.6 fF estimated
before. The rail generator is 79.3 by 27.3 um, `cb_railgen.area_um2` =
2164.9, with `cb_railgen.wiring_fF` = 92.7; its three MIM capacitors set
its size and cover its transistors. The project's own check of LU.b and
the wide-metal spacing finds no violation in either cell; it misses a
jogged neighbour of a 45-degree line, a known miss of its tests, and metal
density and antenna rules were not run, both listed in `signoff/pending`. The pictures are
`doc/plots/cb_column.png` and `doc/plots/cb_railgen.png`. The macro
benches still take the rail generator's schematic.

The model takes its parameters from block runs at each corner (the
extracted column with the rail generator, amplifier and output latch, its
word opened through the decoder and SAE fired by the sense chain, the
control path, the pair's trip and the column's leakage after precharge, the
header and rail at wake-up, and the sleep leakage of each part) and is held
against the macro's own timed read at the same corner. The logic bench
compares every output of the sequencer with a reference at each change, on
the model's parameters from the same block runs at tt.
The sequencer is placed and routed by the stock ORFS flow of
`sg13g2_stdcell` with fill cells only, and the macro benches simulate its
routed netlist. Three of the four planted faults were caught in the same
run: the output latch's set gate (write_mismatch), precharge that no longer
waits for the dummy wordline (logic_bench) and the column's missing via
(LVS). The short sense chain caught nothing there, since model_read had no
figure at sf_cold without it. On commit 2d4000d, the faulted runs of
`signoff run --only faults` caught all three macro faults: model_read 323
bits at all five corners under the short chain, write_mismatch 1 bit in
each of 80 samples and logic_bench 13746 errors. Its run of the rows without
a fault was stopped by hand during the march, so that command gave no
verdict. The datasheet gives the
model, the flow and the comparison with the conventional column.

Rows that are not met stand in `signoff/pending`, which CI prints with each
run.

## Simulation cost

The macro holds 3,737 PSP devices with its logic. The whole CI run of
commit 0ea69b3 above took 4225 s (70 minutes) on the 8 cores of this
machine, and the machine's CPU counters, read 40 s after its start and at
its end, gave
536 CPU-minutes, of which about 10 were other runs of the model and logic
benches made in its last minutes. The runs took the times below, on
one core each (ngspice's own totals, and for pairleak and the model the
time between a run's deck and its last log).

| Bench | Runs | Each | Total |
|---|---|---|---|
| march | 5 | 47.6 to 50.4 min | 247 min |
| access | 85 | 66 to 89 s | 105 min |
| wake | 5 | 13.9 to 15.4 min | 74 min |
| sleep | 17 | 83 to 140 s | 33 min |
| pairleak | 5 | 3.3 to 3.5 min | 17 min |
| model | 5 | 1.8 to 1.9 min, and 21 s at sf_cold | 7.4 min |
| colwrite | 80 | 3.7 to 5.3 s | 6.0 min |
| power | 1 | 5.6 min | 5.6 min |
| sleep_parts | 1 | 4.0 min | 4.0 min |

The build runs on every core and takes about a minute, and the unit tests,
whose rule-check cases take about 2.5 minutes of KLayout, run beside the
sign-off. The march and the wake bench set the length of the run. The
march cannot lose cycles without losing a case, and it starts first, while
the wake bench waits for the access samples because signoff takes the rows
in the order of the limits, and its last two runs wait for the march's
cores. The sixteen mismatch samples of the sleep bench added 33 minutes of
one core, and the march ran 6 to 8 % longer a run than in the run of commit
136f76e before it, which took 62 minutes and 451 CPU-minutes. The planted
faults then took 173 s.

The whole CI run of commit 2dfea23 on a clean clone, which changed
documents only, took 4756 s (79 minutes) and 588 CPU-minutes by bash's
`time`, over the 75 minutes the project keeps the run under and inside CI's
120-minute cut-off. Its march runs took 52.7 to 55.5 min each and its wake
runs 16.5 to 18.2 min (ngspice's own totals), about 10 % and 18 % longer
than the same decks in the run of commit 0ea69b3. Its sleep current, read
access, wake-up and sleep mismatch figures were those of the results table.

The wake bench spends most of its time in its 1.05 us of sleep, where
nothing switches but the 0.1 ns step cap still holds. In a run at tt with
ngspice's accounting (`signoff sim` of the wake bench on commit 94ea9aa,
extracted column, with `.option acct` added to a copy of its deck), it took
14,520 time points over its 1330 ns, of which the cap alone asks for 13,300,
and 10,500 of those through the sleep. Without the cap, or with a cap of
0.5 or 0.2 ns, the bench stopped with a time step too small at the firing of
the sense chain at tt and fs_hot, also with a host reference that steers a
plain current in place of the earlier B-source (design failures, section
13.1), so it keeps the cap.

This is inside the 120-minute limit of CI and under the 75 minutes that the
project keeps the whole run under on 8 cores, with 5 minutes to spare, and
it misses the 30 minutes aimed at (design review, R10). The whole run of commit 719c859, with the
same macro benches and netlists, took 73 minutes and 532 CPU-minutes on
this machine, with the march at 52 to 56 min a run, so the same march can
take a fifth longer from one run to the next. The gap to 30
minutes is listed in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off command installed on the design
machines, besides ngspice, xschem, Yosys, OpenROAD with its flow scripts
(ORFS, at `FLOW_HOME`), Icarus Verilog, Magic, KLayout and Tcl. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is
on the list of open items, `signoff/pending`.

The main job writes four words into the whole macro at tt and reads them
back, each read turning every DOUT bit, and prints its bit errors, the
access time of the last two reads, the rail's range and the supply current:

    make write-read

It takes about 4 minutes on one core of this machine. In `signoff sim` of
that bench on commit 9a80fc6 (extracted column) it read 0 bit errors at tt
with an access time of 2.394 ns, and its ngspice run took 192 s. On the
design of commit 0ea69b3 it read 0 bit errors at ss_cold (3.708 ns) and
ff_hot (1.786 ns), also with the extracted column. The full march at tt, which CI
runs at every corner, takes most of an hour on its own:

    make march

Everything that CI runs, the unit tests and `signoff run` on every corner:

    make test

It builds the netlists, the sequencer through its flow and the layout on
every core, then runs the unit tests and the rule check of the column
beside `signoff run` on both configurations, for about 70 minutes on the 8
cores of this machine.

The stimulus programs set the stored data on the node names of the
extracted column, so `signoff sim ... --schematic`, which puts the column's
schematic in its place, starts every cell without data and without a
warning; use the extracted column for any bench with stored data.

Three longer runs stay outside CI and record their results in the
datasheet. `make conventional` runs the access and power benches on a
variant of the macro with the conventional column at the five corners.
`make wordline-check` runs the model bench at the five corners on the
product and on a copy with slowed wordline drivers, and prints how the
model's access and the macro's move (about 5 minutes on 8 cores). `make
plots` redraws the datasheet's plots, for which it also needs gnuplot
(`apt-get install gnuplot-nox`); it takes the access times from a sign-off
run's values, named by `ACCESS_VALUES` and `ACCESS_RUN`.

## Layout of the repository

| folder | contents |
|---|---|
| `schematics/` | xschem schematics of the leaf blocks |
| `spice/` | the levels above the leaves; `cb_column*.spice` and `cbsram16x16.spice` are written by `scripts/` |
| `rtl/` | sequencer and input register in SystemVerilog |
| `synth/` | Yosys script and the gate-netlist-to-SPICE writer |
| `benches/` | ngspice testbenches, their stimulus programs and shared parts; the model's block runs and Icarus benches, the logic's bench and reset test, the flow's report reader |
| `scripts/` | Tcl generators of the stimulus, the columns and the top level; the RSNM sweep, the conventional variant, the wordline check, the plots and the datasheet's tables |
| `model/` | real-number SystemVerilog model of the macro |
| `flow/` | ORFS configuration, constraints and hooks of the sequencer's flow |
| `layout/` | Magic script of the drawn column, the own LU.b and wide-metal check, the layout picture script |
| `signoff/` | sign-off configurations of the macro and the drawn column, the locked limits and the open items |
| `tests/` | unit tests of the generators, the butterfly measure, the rule check and the flow bench, their inputs, the planted faults, the slowed-wordline patch, and the configurations of the block testbenches and of the four-word bench |
| `doc/` | datasheet, design review, design failures, crossings, the three attempt records and plots |
