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
whole CI run of 24 December 2026 on a clean clone of commit 5d676df. That
run ended SIGNOFF FAIL: ngspice stopped one RSNM mismatch run, one access
mismatch run and the wake bench at ss_cold, so those rows have no figure and
stand open in `signoff/pending` (design failures, section 8.4). Every
figure is a schematic figure: no block is drawn yet, and estimated wire loads
stand in for the layout.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| `write_read_tt` | at most 0 bits | 0 bits | tt | met on the schematic |
| `write_read` | at most 0 bits | 0 bits | tt | met on the schematic |
| `read_mismatch` | at most 0 bits | none | - | not measured |
| `read_access` | at most 5 ns | 3.339 ns | ss_cold | met on the schematic |
| `rsnm_mean` | at least 60 mV | none | - | not measured |
| `rsnm_sigma` | at most 150 mV | none | - | not measured |
| `read_margin_gain` | at least 10 % | 6.3779 % | sf_cold | missed on the schematic |
| `wake_time` | at most 20 ns | none | - | not measured |
| `sleep_retention` | at most 0 bits | none | - | not measured |
| `sleep_current` | at most 500 nA | 486.78 nA | ff_hot | met on the schematic |
| `read_current` | at most 300 uA | 244.66 uA | tt | met on the schematic |
| `pair_leak` | at least 1 x | 604.59 x | ff_hot | met on the schematic |
| `model_agreement` | at most 15 % | none | - | not measured |
| `logic_bench` | at most 0 errors | none | - | not measured |
| `logic_reset` | at most 0 outputs | none | - | not measured |
| `flow_violations` | at most 0 violations | none | - | not measured |
| `flow_slack_slow` | at least 0 ns | none | - | not measured |
| `flow_slack_fast` | at least 0 ns | none | - | not measured |
| `read_access_3ns` | at most 3 ns | 3.339 ns | ss_cold | missed on the schematic (stretch) |
| `idle_leak_ratio` | at most 0.5 x | 0.78147 x | ff_hot | missed on the schematic (stretch) |

Rows that are not met, and the parts of the specification not built yet
(the model, the logic's own bench and flow, the column layout and the
planted faults), stand in `signoff/pending`, which CI prints with each run.

## Simulation cost

The macro holds about 3,800 PSP devices with its logic, and ngspice took
27 ms for each Newton iteration of it on one core (its own count of an
access run at tt, schematic, with KLU). The benches that need no sleep
equilibrium start from initial conditions, since the operating point of the
whole macro alone takes minutes.

The figures below come from the same run. One march run at tt took 3207 s of
analysis for 163 clock cycles, 19.7 s a cycle, and one access run at tt took
67 s for 3.6 cycles, 18.5 s a cycle, each on one core. The whole CI run took
69 minutes on the 8 cores of this machine. That misses the 30 minutes aimed at
for 8 cores and the 100 minutes for 2 cores (design review, R10), and stays
inside the 120-minute limit of CI. The march and wake benches set the length
of the run.

## Use

The project needs `signoff`, the sign-off command installed on the design
machines, besides ngspice, xschem, Yosys and Tcl. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is
on the list of open items, `signoff/pending`.

The typical write and read of the whole macro (the march bench at tt):

    make write-read

Everything that CI runs, the unit tests and `signoff run` on every corner:

    make test

## Layout of the repository

| folder | contents |
|---|---|
| `schematics/` | xschem schematics of the leaf blocks |
| `spice/` | the levels above the leaves; `cb_column*.spice` and `cbsram16x16.spice` are written by `scripts/` |
| `rtl/` | sequencer and input register in SystemVerilog |
| `synth/` | Yosys script and the gate-netlist-to-SPICE writer |
| `benches/` | ngspice testbenches, their stimulus programs and shared parts |
| `scripts/` | Tcl generators of the stimulus, the columns and the top level; the RSNM sweep |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the generators, their inputs, and the block testbench configuration |
| `doc/` | datasheet, design review and design failures |
