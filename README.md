# BOOTA

BOOTA is a fully differential gain-boosted folded-cascode OTA on SKY130 at 1.8 V, for the switched-capacitor
residue stage of a 13-bit ADC. An NMOS input pair drives a folded PMOS and NMOS cascode, and four boosters
hold the cascodes' sources still. The boosters take their input levels from a replica of the output stack
in the bias block, so each current source sits a set margin above its own saturation voltage over supply
and temperature, and the gain holds at full swing at 1.62 V. A switched-capacitor CMFB sets the output
common mode, and a small sequencer makes the stage's sampling and amplification phases from the master
clock.

```
                 vbn, vbp, vcn, vcp
  boota_bias ─────────────────────────────────────────────┐
    │ vrefp (P replica) ──► boota_booster_p x2 ──► PMOS cascode gates
    │ vrefn (N replica) ──► boota_booster_n x2 ──► NMOS cascode gates
    │                                                      ▼
    │        inp, inn ──► boota_amp: NMOS pair, PMOS sources, cascodes, sinks ──► outp, outn
    │                                  ▲ cmfb_in                                   │
    │                      boota_cmfb: Cs from the outputs, Cr refreshed ◄─────────┘
    │                                  ▲ ph1, ph2
  clk, rst_n ──► boota_sequencer ──────┘──► ph1, ph1_b, ph2, ph2_b
```

boota_core holds boota_amp, the four boosters and boota_cmfb. boota adds boota_bias and boota_sequencer,
joins cmfb_out to cmfb_in, and joins each booster output to its cascode gate.

The [datasheet](doc/datasheet.rst) is the IP's reference manual: operating conditions, ports, timing, the
results at every corner, the real-number model and the plots.

## Results

Two runs of this revision's circuits give the figures below, each the worst over the five
corners (tt_1v80_27, ss_1v62_m40, ss_1v62_125, ff_1v98_m40, ff_1v98_125) and, where a row says so, over
its supply and temperature ends and mismatch samples:

- **Extracted**: the `signoff run signoff/boota.toml` that `.ci/run` made from a fresh clone with an empty
  HOME. boota_core in it is the drawn layout, extracted by signoff with Magic (capacitance, no wire
  resistance); boota_bias and boota_sequencer are simulated from their netlists. signoff's table marks each
  row "met on the schematic", since those two cells have no layout.
- **Schematic**: `signoff sim signoff/boota.toml ac swing settle noise stage booster startup cmloop offset
  --schematic`, the leaves' netlists in place of the layout.

The model row compares the real-number model with the transistors at each corner; the model's own figures
are in the [datasheet](doc/datasheet.rst), which also gives every row at every corner with its run and its
view.

| Row | Limit | Extracted | Schematic | Where (extracted) |
|---|---|---|---|---|
| dc_gain | at least 85 dB | 90.6 dB | 90.6 dB | ff, 1.62 V, 125 C |
| gain_swing | at least 80 dB | 88.0 dB | 87.9 dB | ff, 1.62 V, 125 C |
| ugb | at least 40 MHz | 74.8 MHz | 77.0 MHz | ss_1v62_125 |
| phase_margin | at least 60 deg | 64.9 deg | 70.9 deg | ff_1v98_125 |
| cm_phase_margin | at least 45 deg | 87.8 deg | 86.6 deg | ss_1v62_m40 |
| settling | at most 180 ns | 95.3 ns | 92.3 ns | ss_1v62_m40 |
| noise | at most 20 nV/rtHz | 17.2 nV/rtHz | 17.2 nV/rtHz | ss_1v62_125 |
| supply_current | at most 1.6 mA | 0.84 mA | 0.84 mA | tt_1v80_27 only |
| function_typical | at most 0.05% | 0.0082% | 0.0078% | tt_1v80_27 only |
| function | at most 0.05% | 0.013% | 0.013% | ff_1v98_125 |
| booster_phase_margin | at least 60 deg | 70.3 deg | 73.8 deg | ff_1v98_125 |
| startup | at most 10 us | 4.78 us | 4.85 us | ff_1v98_m40 |
| startup_release | at most 1% | 8.8e-5 % | 8.8e-5 % | ff_1v98_125 |
| dc_gain_mismatch | at least 85 dB | 89.8 dB | 89.6 dB | ff, 1.62 V, 125 C, of 60 samples |
| gain_swing_mismatch | at least 80 dB | 87.2 dB | 86.4 dB | ff, 1.62 V, 125 C, of 60 samples |
| offset_sigma (stretch) | at most 2 mV | 1.23 mV | 1.13 mV | tt_1v80_27, 30 samples |
| gain_cold_stretch (stretch) | at least 95 dB | 101.1 dB | 101.1 dB | ss_1v62_m40 |
| core_dc_gain (boota_core.toml) | at least 85 dB | 93.6 dB | | ff_1v98_125, the core bench alone |
| model_agreement | at most 15% | 0.92% | not run | ss_1v62_125, the model against the extracted core |
| model_settling (the project's row) | at most 180 ns | 94.8 ns | not run | ss_1v62_m40, the model |
| model_step_agreement (the project's row) | at most 2% | 1.64% | not run | ff_1v98_125, the model against the extracted core, step by step |
| model_params_current (the project's row) | at most 0.1% | 0% | not run | every corner, the bench's fit against model/params |
| sequencer_bench | 0 failures | 0 | | Icarus, RTL with the model |
| sequencer_reset | 0 unknown outputs | 0 | | Icarus, RTL and gate-level netlist |
| flow_violations | 0 | 0 | | the routed sequencer |
| flow_setup_slack | at least 0 ns | 17.6 ns | | slow corner, 40 MHz, 5% derate |
| flow_hold_slack | at least 0 ns | 0.18 ns | | fast corner |
| pd_current, pd_current_typical, wakeup | at most 5 uA, 0.1 uA, 5 us | not built | | pending: boota has no power-down yet |

model_step_agreement holds each step of the settle stage, model against transistors, to 2%, and
model_params_current holds the committed model/params files within 0.1% of the model bench's own fit, so
`make records` and the sequencer testbench never read the parameters of an older circuit.

The gain rows under mismatch are judged at mean minus three sigma of `make mc-gain` (100 samples at each
row's worst 1.62 V case and 30 at the other five, on the extracted core), since CI's ten samples a case show
only the middle of the distribution:

| Row | Goal at mean minus 3 sigma | Least over the six 1.62 V cases | Where |
|---|---|---|---|
| gain_swing_mismatch | at least 82 dB | 85.5 dB (mean 87.7 dB, sigma 0.71 dB, worst sample 84.3 dB) | ff, 1.62 V, 125 C, 100 samples |
| dc_gain_mismatch | at least 88 dB | 88.9 dB (mean 90.6 dB, sigma 0.54 dB, worst sample 89.4 dB) | ff, 1.62 V, 125 C, 30 samples |

Before the margin core the same run gave 79.6 dB and 87.6 dB (design notes, "Gain rows at 3 sigma of
mismatch").

The mismatch samples of the layout are other draws than the schematic's, since each extracted finger draws
its own mismatch, so those two columns differ by more than the wiring. signoff/boota_core.toml holds the
drawn core to zero DRC errors (met), an LVS match (85 devices and 27 ports match) and its planted layout
fault (caught by LVS).

signoff/boota.toml also plants three faults, each caught: the bias start-up's kick node labelled vss
(row startup), the bias resistor at the kit's narrowest width, which brings the bias currents to about 40%
(row model_settling, through the model's fitted slew and poles), and ph2 one clock early in the sequencer
(row sequencer_bench).

That CI run took 21 minutes 43 seconds of wall time and 115.7 minutes of user CPU time (118.0 with system
time) on 8 cores, with nothing else running, and its three faults' reruns 6.8 minutes of the wall time. An
earlier CI run of the same circuits and benches, on a commit before the last documents, made while other
runs shared the machine, wrote the same
values.csv in 42 minutes 42 seconds and 154.7 minutes of user CPU time. The model bench costs 155 s to 203 s
of CPU a corner (`make model-check` at the five corners side by side). The schematic column comes from
`signoff sim signoff/boota.toml ac swing settle noise stage booster startup cmloop offset --schematic -j 5`
on this revision, 10 minutes 18 seconds of wall time and 51.1 minutes of CPU time on a machine shared with
other runs; its row wakeup prints no figure, as in CI, since the power-down is not built.

## Ports of boota

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | input common mode 1.1 V to 1.3 V |
| outp, outn | output | common mode near vcm, 1.4 Vpp differential linear swing |
| vcm | input | output common-mode reference, 0.8 V |
| clk | input | master clock, 40 MHz nominal |
| rst_n | input | asynchronous active-low reset, holds the stage in the sampling phase |
| ph1, ph1_b, ph2, ph2_b | output | sampling and amplification phases with complements for the residue stage |

A stage period is 16 master clocks. ph1 (sampling) lasts 6 clocks and ph2 (amplification) 8, with one clock
of non-overlap before each. The CMFB refreshes its capacitors only during ph2, and reset holds ph1 high and
ph2 low, so no refresh happens while rst_n is low or the clock is stopped. The outputs are valid 32 stage
periods (12.8 us at 40 MHz) after every release of rst_n and every restart of the clock, not after
power-up. After release the first period leaves the common-mode error as it was, and each later one
removes a fifth of it, so the largest error, about 0.8 V, falls under 1 mV after 31 periods.

## Installation

The project runs on Linux with the tools below on PATH. The versions are those of the machine on which this
revision was built and timed.

| Tool | Version | Used by |
|---|---|---|
| ngspice | 45, with KLU | every bench, through signoff |
| xschem | 3.4.7 | the leaf netlists (make build), the schematic plots |
| Magic | 8.3.629 | make layout, and extraction in signoff |
| Netgen | 1.5.321 | LVS in signoff |
| KLayout | 0.30.8, with its Python module 0.30.12 in $PYTHON_EXE | make layout-plot and its tests |
| Yosys, with read_slang built in | 0.69 | the sequencer's synthesis |
| Icarus Verilog | 13.0 | the sequencer's testbenches and the model |
| OpenROAD | 26Q2 | make flow, with the OpenROAD flow scripts in $FLOW_HOME |
| GNU make | 4.4.1 | every target |
| Python | 3.11.7, with pytest 9.2.0, NumPy 2.4.6 and Matplotlib 3.11.2 | the tools and the tests |
| ImageMagick | 7.1.1 | make plots only |
| SKY130 kit | open_pdks 1.0.493 (sky130_fd_pr and sky130_fd_sc_hd) | every target |
| signoff | 1.6c | sign-off |

| Variable | Default | Meaning |
|---|---|---|
| PDK_ROOT | /opt/pdk | the folder that holds sky130A |
| FLOW_HOME | none, must be set | the flow folder of the OpenROAD flow scripts, the one with their Makefile |
| PYTHON_EXE | /opt/eda/bin/python3 | a Python that imports klayout.db and klayout.lay |
| PYTHON | python3 | the Python of the tools and the tests, in make only |

signoff is the sign-off command that the project is judged by (`signoff help` explains it). It is installed
with the machine and is never edited. The last line of `signoff run` gives its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists every
unmet figure and every part of the specification not built yet.

The Python packages go into the python3 that is first on PATH, for example a venv of its own:

    python3 -m venv ~/boota-venv && . ~/boota-venv/bin/activate
    python3 -m pip install pytest==9.2.0 numpy==2.4.6 matplotlib==3.11.2
    make test

`bash .ci/run` is the CI's script. It installs with apt only what is missing of make, python3 and
python3-venv. It stops with the missing name where a tool of the table other than ImageMagick, the kit,
$FLOW_HOME or KLayout's module in $PYTHON_EXE is absent, because those come with the machine. It then makes
a venv in build/venv with the three Python packages above, so that a package left on the machine cannot
hide a missing install line. It creates $HOME/.xschem, which xschem needs, and runs `make test`.
It passes with an empty HOME and no standard input.

## Use

Every target builds what it needs first: the leaf netlists from the xschem schematics, boota_core's
schematic from its leaves and spice/boota_core.spice, and the sequencer through Yosys to sky130_fd_sc_hd
cells and SPICE. CORNER is one of tt_1v80_27 (the default), ss_1v62_m40, ss_1v62_125, ff_1v98_m40 and
ff_1v98_125. make sim, make extract and make model-check stop before building anything when CORNER is not
one of them or VIEW is not empty or `--schematic`.

make sim and make extract run signoff on SIM_JOBS cores (default 2). The CPU time is the user and system
time of the make command, measured on this revision at those 2 cores with every prerequisite already built. The figures of make sim, make extract and make model-check come from the
extracted core, with boota_bias and boota_sequencer as netlists.

| Command | What it does | CPU time |
|---|---|---|
| `make build` | the leaf netlists, boota_core's schematic and the sequencer's netlist | 1.6 s from a clean tree |
| `make layout` | the drawn core, build/layout/boota_core.gds | 3.9 s |
| `make sim CORNER=ss_1v62_m40` | ac, swing, settle and noise at one corner without mismatch, on the extracted core (`VIEW=--schematic` runs the leaves' netlists instead), kept in build/signoff/sim_CORNER (sim_CORNER_schematic for the schematic) with the printed figures in summary.txt and signoff's spec/table.md and spec/values.csv | 201 s at tt_1v80_27, 236 s at ss_1v62_m40 |
| `make extract` | LVS and extraction of the core with netgen's verdict printed, then make sim at CORNER | 206 s at tt_1v80_27, of which 4.6 s is the extraction |
| `make mc` | offset over 100 samples at tt_1v80_27, then make mc-gain | 4.4 min for the offset at 3 cores, then make mc-gain |
| `make mc-gain` | the two gain rows at 3 sigma of mismatch, 500 mismatch samples | 199 min at MC_JOBS=3 (68 min of wall time, on a machine shared with other runs) |
| `make model-check CORNER=ss_1v62_m40` | the model bench at one corner, writing model/params/CORNER.txt | 139 s at tt_1v80_27 (its signoff command alone); 111 s to 187 s over the corners |
| `make records` | the model over the whole code range at every corner, doc/records.csv | 21 s |
| `make logic` | the sequencer's testbench and reset test in Icarus | 0.9 s |
| `make flow` | the sequencer through the stock OpenROAD flow (`PERIOD=12.5` for 80 MHz) | 64 s |
| `make plots` | the datasheet's plots in doc/plots, from signoff sim runs | 31.5 min (31 min of wall time, on a machine shared with other runs) |
| `make layout-plot` | the drawn core rendered to doc/boota_core_layout.png with KLayout's Python ($PYTHON_EXE) | 0.3 s |
| `make margins`, `make switches`, `make placement`, `make cmcheck` | the project's own decks in bench/project.toml | not timed |
| `make pairs` | the 3.3 V input pair candidates beside the product's pair, at ss_1v62_m40 and ff_1v62_125 | 51 s |
| `make unit` | the project's pytest tests | 6.1 s |
| `make test` | make unit, then `signoff run` on each configuration | 118 min on 8 cores (21 min 43 s of wall time), from the CI run under Results |

Every row of make sim, and of `signoff run signoff/boota.toml`, reads "met on the schematic" although the
core in those runs is the extracted netlist, because boota_bias and boota_sequencer have no layout and
signoff labels each row by the least-drawn cell that it simulates.

`make mc-gain` runs the gain rows dc_gain_mismatch and gain_swing_mismatch at 3 sigma: 100 samples at each
row's worst 1.62 V case and 30 at each of the other five. tools/mc_sigma.py prints the mean, sigma and mean
minus three sigma of each case to build/mc_gain.txt.

The decks of bench/project.toml hold no row of the specification. They give the headroom against the
architecture's goals at the six 1.62 V cases (margins), the switch on-resistance at ss_1v62_m40 (switches),
the booster placement and the start-up crossing (placement), the clocked common-mode runs (cmcheck) and the
3.3 V input pair candidates (pairs). Their results are in doc/design_notes.rst.

## The drawn core

![boota_core](doc/boota_core_layout.png)

boota_core (135 um by 116 um) is drawn by one Magic Tcl script per block in layout/ and one that places and
wires them, with the kit's device generators. The amplifier sits in the centre with its input pair as a
common-centroid cross-quad, its PMOS sources interdigitated and its halves mirrored about the vertical axis.
The N and P boosters stand beside the nodes they hold, mirrored left and right, and the CMFB's MIM units run
in one row along the top edge with the outp and outn units interleaved and a dummy at each end. The picture
is made by `make layout-plot` from the layout that `make layout` writes. signoff/boota_core.toml holds the
core's DRC, LVS and the row core_dc_gain on the extracted core alone, and signoff/boota.toml lists the core
with its layout, so every row there simulates the extracted core with the bias and the sequencer as
schematics.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the leaf cells, drawn in xschem, with each size's reason and the typical operating point |
| spice | boota_core and boota, hand-written |
| layout | the Magic Tcl script of each drawn block and of boota_core, and the drawing procedures that the two boosters' scripts share |
| rtl, syn | the sequencer and the real-number model in SystemVerilog, the sequencer's Yosys script |
| tb | Icarus testbenches of the sequencer and the model |
| model | the model's fitted parameters, one file per corner, written by make model-check |
| flow | the sequencer's stock OpenROAD flow: script, configuration and constraints |
| bench | ngspice testbenches and their shared servo, capacitor and switch subcircuits; bench/model holds the model bench's own decks; bench/project.toml holds the decks that hold no row |
| signoff | boota.toml, boota_core.toml, the locked limits and the pending list |
| tools, tests | netlist converter, model fit and records, logic and flow benches, plots, measurement scripts and their tests; tests/faults holds the planted faults |
| doc | the datasheet with its plots, the model's records, design notes, the design review table and the layout picture |
