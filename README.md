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
 CLK CE WE SLEEP A[3:0] DIN[15:0]
        |
        v
 cb_logic (SystemVerilog, sg13g2 cells, always-on VDD)
   A, DIN, CE, WE registered at CLK rise; sequencer drives
   PRE PRE_b PEN_b WLE SAE_EN WEN BOOST SLP READY
        | Aq
        v
 cb_decoder: 2 x cb_predec, WLE replica, 16 + 1 x cb_wldrv --> WL[15:0], DWL (gates PRE_b)
 cb_header: VDD --> VDDP (off in sleep)
 cb_railgen: diode PMOS, mirrored sink, boost replica, MIM --> RAIL
 cb_sachain: WLE --> SAE
 16 x cb_column: cb_cond | 16 x cb_bitcell | cb_wdrv | cb_sense --> cb_dout --> DOUT
```

## Results

The table gives the worst figure of each row of the specification from the
whole CI run of commit 4051505 on a clean clone, 25 December 2026, which
ended SIGNOFF PASS on the column configuration and SIGNOFF OPEN on the
macro configuration. The column of every macro bench is
the flat extraction of the drawn `cb_column` (capacitance only), and every
other block is a schematic with estimated wire loads, so signoff marks the
rows "on the schematic".

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| `write_read_tt` | at most 0 bits | 0 bits | tt | met, extracted column |
| `write_read` | at most 0 bits | 0 bits | all five corners | met, extracted column |
| `read_mismatch` | at most 0 bits | 0 bits | 80 samples | met, extracted column |
| `read_access` | at most 5 ns | 3.645 ns | ss_cold | met, extracted column |
| `rsnm_mean` | at least 60 mV | 192.5 mV | fs_hot | met, schematic |
| `rsnm_sigma` | at most 150 mV | 14.27 mV | ff_hot | met, schematic |
| goal: mean less 4 sigma | at least 60 mV | 135.4 mV | all corners | met, schematic |
| `read_margin_gain` | at least 10 % | 6.38 % | sf_cold | out of reach, three recorded attempts |
| `wake_time` | at most 20 ns | 18.545 ns | ss_cold | met, extracted column |
| `sleep_retention` | at most 0 bits | 0 bits | all five corners | met, extracted column |
| `sleep_current` | at most 500 nA | 474.2 nA | ff_hot, inputs high | met, extracted column |
| `read_current` | at most 300 uA | 267.3 uA | tt | met, extracted column |
| `pair_leak` | at least 1 x | 295.8 x | ss_cold | met, extracted column |
| `write_mismatch` (project row) | at most 0 bits | 0 bits | 80 samples | met, extracted column |
| `column_read` (drawn column) | at most 0 bits | 0 bits | all five corners | met, extracted column and rail generator |
| `model_agreement` | at most 15 % | none | - | not built |
| `logic_bench` | at most 0 errors | none | - | not built |
| `logic_reset` | at most 0 outputs | none | - | not built |
| `flow_violations` | at most 0 violations | none | - | not built |
| `flow_slack_slow` | at least 0 ns | none | - | not built |
| `flow_slack_fast` | at least 0 ns | none | - | not built |
| `read_access_3ns` | at most 3 ns | 3.645 ns | ss_cold | missed (stretch) |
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
the wide-metal spacing finds no violation in either cell. The pictures are
`doc/plots/cb_column.png` and `doc/plots/cb_railgen.png`. The macro
benches still take the rail generator's schematic.

Rows that are not met and the parts of the specification not built yet (the
model, the logic's own bench and flow, and their planted faults) stand in
`signoff/pending`, which CI prints with each run.

## Simulation cost

The macro holds 3,737 PSP devices with its logic. The whole CI run above
took 3934 s (66 minutes) on the 8 cores of this machine, and its runs used
474 CPU-minutes. Its runs took the times below, on one core each (ngspice's
own totals).

| Bench | Runs | Each | Total |
|---|---|---|---|
| march | 5 | 47 to 51 min | 243 min |
| access | 85 | 55 to 78 s | 93 min |
| wake | 5 | 14.3 to 15.3 min | 74 min |
| pairleak | 5 | 3.4 to 3.6 min | 17 min |
| power | 1 | 6.0 min | 6.0 min |
| colwrite | 80 | 2 to 4 s | 3 min |
| sleep | 1 | 67 s | 1.1 min |
| colread (column configuration) | 5 | 2.6 to 3.1 s | 0.2 min |

The march sets the length of the run: it cannot lose cycles without losing a
case, and it starts first, while the wake bench waits for the access samples
because signoff takes the rows in the order of the limits. The last two wake
runs start only when march runs end, so the run ends about 15 minutes after
the march.

This is inside the 75 minutes that the project keeps the whole run under on
8 cores and the 120-minute limit of CI, and it misses the 30 minutes aimed at
(design review, R10). The whole run of commit 845ce62 on this machine took
82 minutes, with the march at 58 to 62 min a run. The march deck did not
change since, so most of the difference is the machine's speed on the day.
The wake bench now runs at a relative tolerance of 2e-3, which took a fifth
off the first 200 ns of the march in runs side by side (design failures,
section 8.10); the march itself stopped under each faster setting tried.
The gap to 30 minutes is listed in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off command installed on the design
machines, besides ngspice, xschem, Yosys, Magic, KLayout and Tcl. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is
on the list of open items, `signoff/pending`.

The typical write and read of the whole macro (the march bench at tt):

    make write-read

It runs one march at tt and prints nothing until it ends, about 50 minutes
later on this machine.

Everything that CI runs, the unit tests and `signoff run` on every corner:

    make test

It builds the layout, runs the unit tests and the rule check of the column,
then `signoff run` on both configurations, for about 66 minutes on the 8
cores of this machine.

## Layout of the repository

| folder | contents |
|---|---|
| `schematics/` | xschem schematics of the leaf blocks |
| `spice/` | the levels above the leaves; `cb_column*.spice` and `cbsram16x16.spice` are written by `scripts/` |
| `rtl/` | sequencer and input register in SystemVerilog |
| `synth/` | Yosys script and the gate-netlist-to-SPICE writer |
| `benches/` | ngspice testbenches, their stimulus programs and shared parts |
| `scripts/` | Tcl generators of the stimulus, the columns and the top level; the RSNM sweep |
| `layout/` | Magic script of the drawn column, the own LU.b and wide-metal check, the layout picture script |
| `signoff/` | sign-off configurations of the macro and the drawn column, the locked limits and the open items |
| `tests/` | unit tests of the generators, the butterfly measure and the rule check, their inputs, the planted faults, and the block testbench configurations |
| `doc/` | datasheet, design review, design failures, crossings, the three attempt records and plots |
