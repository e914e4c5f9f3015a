# Krimar eFuse read path

Krimar reads one eFuse of the trim bank of a power-management chip. It is
built on IHP SG13G2 with sg13_lv devices only and works from 1.08 to 1.32 V
and from -40 to 125 C. The read is ratiometric: a bench read current flows
through the fuse and an equal bench reference current through an rppd ladder,
so the fuse node and the selected tap carry the same voltage when the fuse
resistance is the tap ratio times the reference resistor R_ref (4 kOhm). NMOS
source clamps hold the fuse below 0.3 V even when it is blown. A fully
differential capacitive-reset CDS preamplifier on cap_cmim compares the two
nodes, a StrongARM latch decides, and a SystemVerilog sequencer runs single
reads on the tap chosen by pins, or three-tap margin reads that return a pass
bit. The preamplifier is drawn in Magic, and every bench simulates its
extracted netlist; the other blocks are still schematics.

The datasheet, doc/datasheet.rst, gives the pins, operating conditions,
electrical characteristics, timing and typical curves, and what was not run.

```
 iread  iref  iclamp        ibias          clk rst_n read_en margin_en tap_sel_1,0
   |      |      |            |              |     |      |       |        |
 +-v------v------v--+         |           +--v-----v------v-------v--------v--+
 |    sense_legs    |         |           |        krimar_seq (sg13g2)        +--> data, data_valid
 | clamps, replica  |<--------+-----------+ leg_en     cds_en    tap_low/norm/ +--> pass, pass_valid
 +--+-----------+---+         |           |                      high         +--> busy
    F           ref_top       |           +----+---------+---------+----------+
    |           |             |                |         |         |   ^ cmp_q
  fuse   +------v---------+   |           +----v-----+   |         |   |
 (bench) |   ref_ladder   |   |           | clockgen |   |         |   |
    |    | 0.75/1.0/1.5,  |   |           +----+-----+   |         |   |
    +--->| bleeder F to S |   |         phases |    lclk |         |   |
    |    +------+---------+   |                v         |         |   |
    |           S             v      +-----------------+ |   +-----+---+---+
    +-----------+-------->  preamp:  capacitive-reset  +-+-->| strongarm    |
                            CDS, C1/C2 = 8, SC CMFB    |     | + NOR SR     |
                            +-------------------------+     +--------------+
```

## 1 Pins

The top level, `krimar` in `spice/krimar.spice`, has the pins below.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 20 MHz clock |
| rst_n | input | asynchronous reset, low active, released on a clock edge |
| read_en | input | high starts a read; held high, reads repeat back to back |
| margin_en | input | high makes each read a three-tap margin read (normal, low, high) |
| tap_sel_1, tap_sel_0 | input | tap of a single read: 00 normal, 01 low (0.75), 10 high (1.5), 11 normal |
| fuse | analog | top of the fuse, whose other end is on vss |
| iread, iref, iclamp | analog input | bench currents of 20 uA into the pin |
| ibias | analog input | bench current of 10 uA into the pin |
| busy | output | high from the first synchroniser stage of read_en until the last read ends |
| data | output | 1 when the fuse reads above the trip ratio of the selected tap (blown) |
| data_valid | output | high for one period when data is new |
| pass | output | margin read: 1 when all three taps agree |
| pass_valid | output | high for one period when pass is new |

read_en may rise, and tap_sel and margin_en may change, only while busy is
low. tap_sel and margin_en are registered on every rising clk edge, and a
read takes them as registered one period before it starts, one to two
periods after read_en rises, so they must be held from the rise of read_en
until busy falls. A read starts again if read_en is still high two periods
before the end of the current one, so read_en must fall within three
periods of its rise for a single read. A pin that changes while busy is high
lies outside these rules, and the sequencer testbench checks what it gives:
the taps stay one-hot, and a read_en pulse starts one more read only when
the synchronised read_en is high at the edge that ends the last CAPTURE.
Data comes 7.5 periods after read_en at the worst enable phase
(375 ns at 20 MHz), in both modes; in a margin read pass follows 10 periods
later.

## 2 Results

The table below is the specification table that `signoff run
signoff/krimar.toml` (signoff 1.6c) wrote in `.ci/run` on a clean clone of
commit 24dc2d5, with the corners tt, ss_cold, ff_hot and ff_hot_rwcs and
fixed-seed mismatch samples for the rows that have them; the last column is
added here. The preamplifier is drawn, and every bench that holds it
simulated its extracted netlist (capacitance only). The other blocks are
schematics with estimated wire loads, and for that reason signoff marks
those rows "on the schematic". The run ended SIGNOFF PASS, with the stretch
goal of the offset missed, which gates nothing. The last eighteen rows are
the project's own. The datasheet gives the same figures by block.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Residual sense offset after CDS, referred to the fuse node, mean plus and minus 3 sigma, extracted preamplifier | at least -3, at most 3 | -2.2309 | mV | ff_hot, 3sigma of 30 samples | -2.2309 | 1.8381 | met on the schematic | extracted preamplifier, other blocks schematic |
| Stretch goal for the residual sense offset | at least -1.5, at most 1.5 | -2.2309 | mV | ff_hot, 3sigma of 30 samples | -2.2309 | 1.8381 | missed on the schematic (stretch) | extracted preamplifier, other blocks schematic |
| Fuses at 0.9 and 1.1 times the reference resistor read correctly on the normal tap, applied in both orders | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted preamplifier, other blocks schematic |
| Intact, open and 0.9 and 1.1 times each tap ratio read correctly on all three taps, in both orders | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted preamplifier, other blocks schematic |
| Margin reads return the right data and pass bits for intact, open, and 0.9 and 1.1 times the low and high tap ratios, in both orders | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted preamplifier, other blocks schematic |
| Read-enable to latched data with a 20 MHz clock, worst enable phase | at most 400 | 324.7 | ns | ss_cold | 324.3 | 324.7 | met on the schematic | extracted preamplifier, other blocks schematic |
| Largest voltage across the fuse for any fuse from intact to open, during reads | at most 0.3 | 0.26034 | V | ff_hot_rwcs | 0.22634 | 0.26034 | met on the schematic | schematic |
| Preamplifier differential loop phase margin in the reset phase | at least 60 | 115.97 | deg | ss_cold | 115.97 | 115.97 | met on the schematic | extracted preamplifier, other blocks schematic |
| Preamplifier common-mode feedback loop phase margin in the reset phase | at least 60 | 107.01 | deg | ss_cold | 107.01 | 109.76 | met on the schematic | extracted preamplifier, other blocks schematic |
| Preamplifier common-mode loop phase margin while the preamplifier is held in reset by rst_n, outputs tied to the CMFB gate | at least 60 | 73.755 | deg | ss_cold | 73.755 | 101.82 | met on the schematic | extracted preamplifier, other blocks schematic |
| Phase margin of the clamp gate buffer loop of the sense legs, loaded by the clamp gates | at least 60 | 66.23 | deg | ff_hot | 66.23 | 91.8 | met on the schematic | schematic |
| Average supply current during continuous reads, bench read, reference and bias currents excluded | at most 150 | 120.44 | uA | tt | 120.44 | 120.44 | met on the schematic | extracted preamplifier, other blocks schematic |
| Largest difference between model and transistor trip ratio over the three taps | at most 2 | 0.7979 | % | ss_cold | 0.2516 | 0.7979 | met on the schematic | model against the extracted preamplifier and schematics |
| Share of self-checks passed by the sequencer testbench | at least 1 | 1 |  | tt | 1 | 1 | met | sequencer RTL and model |
| Share of sequencer output bits known after reset | at least 1 | 1 |  | tt | 1 | 1 | met | sequencer RTL and synthesised cells |
| Detailed-route violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |
| Setup slack of the routed sequencer, slow corner | at least 0 | 4.1382 | ns | tt | 4.1382 | 4.1382 | met | routed sequencer |
| Hold slack of the routed sequencer, slow corner | at least 0 | 0.3417 | ns | tt | 0.3417 | 0.3417 | met | routed sequencer |
| Setup slack of the routed sequencer, fast corner | at least 0 | 4.6421 | ns | tt | 4.6421 | 4.6421 | met | routed sequencer |
| Hold slack of the routed sequencer, fast corner | at least 0 | 0.1111 | ns | tt | 0.1111 | 0.1111 | met | routed sequencer |
| Preamplifier output common mode at the first strobe after the earliest reset release from power-up, against its final value | at most 20 | 8.6428 | mV | ff_hot_rwcs | 0.061812 | 8.6428 | met on the schematic | extracted preamplifier, other blocks schematic |
| Gap from the fall of phi1 to the rise of phi2 | at least 0.5, at most 3 | 0.9232 | ns | ff_hot | 0.9232 | 1.6493 | met on the schematic | schematic |
| Gap from the fall of phi2 to the rise of phi1 | at least 0.5, at most 3 | 0.9231 | ns | ff_hot | 0.9231 | 1.6492 | met on the schematic | schematic |
| phi1a falls ahead of phi1 | at least 0.3 | 0.4243 | ns | ff_hot | 0.4243 | 0.4968 | met on the schematic | schematic |
| phi2a falls ahead of phi2 | at least 0.3 | 0.4244 | ns | ff_hot | 0.4244 | 0.4969 | met on the schematic | schematic |
| lclk rises ahead of the fall of phi2, so the strobe and its kickback come while the amplify loop is closed | at least 0.5 | 1.4577 | ns | ff_hot | 1.4577 | 1.9759 | met on the schematic | schematic |
| StrongARM input offset sigma at the preamplifier output common mode, its budget in the sense offset | at most 3 | 2.6541 | mV | ff_hot, sigma of 20 samples | 1.3693 | 2.6541 | met on the schematic | schematic |
| Mean StrongARM input offset over the same samples | at least -1, at most 1 | 0.39063 | mV | ff_hot, mean of 20 samples | 0.26563 | 0.39063 | met on the schematic (stretch) | schematic |
| Gap from the fall of phi1 to the rise of phi2, every mismatch sample | at least 0.5, at most 3 | 0.91012 | ns | ff_hot sample 4 | 0.91012 | 1.676 | met on the schematic | schematic |
| Gap from the fall of phi2 to the rise of phi1, every mismatch sample | at least 0.5, at most 3 | 0.9086 | ns | ff_hot sample 1 | 0.9086 | 1.6662 | met on the schematic | schematic |
| phi1a falls ahead of phi1, every mismatch sample | at least 0.3 | 0.4016 | ns | tt sample 8 | 0.4016 | 0.54577 | met on the schematic | schematic |
| phi2a falls ahead of phi2, every mismatch sample | at least 0.3 | 0.40558 | ns | tt sample 5 | 0.40558 | 0.51829 | met on the schematic | schematic |
| lclk rises ahead of the fall of phi2, every mismatch sample | at least 0.5 | 1.4461 | ns | ff_hot sample 5 | 1.4461 | 2.0398 | met on the schematic | schematic |
| Low tap ratio (0.75) against the same ladder's normal tap, nominal devices | at least -0.5, at most 0.5 | 0.027829 | % | ff_hot | 3.833e-05 | 0.027829 | met on the schematic | schematic |
| High tap ratio (1.5) against the same ladder's normal tap, nominal devices | at least -0.5, at most 0.5 | -0.032823 | % | ff_hot | -0.032823 | -0.00011499 | met on the schematic | schematic |
| Sigma of the low tap ratio (0.75) against the same ladder's normal tap | at most 0.3 | 0.086621 | % | tt, sigma of 30 samples | 0.086621 | 0.086621 | met on the schematic | schematic |
| Sigma of the high tap ratio (1.5) against the same ladder's normal tap | at most 0.3 | 0.07034 | % | tt, sigma of 30 samples | 0.07034 | 0.07034 | met on the schematic | schematic |
| The margin read of the latency bench, a fuse above every tap, returns pass high | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted preamplifier, other blocks schematic |

The offset figures of that run, from the logs of its 120 samples, are given
below in mV at the fuse node. The 3 mV limit holds at every corner, by
0.77 mV at ff_hot. The 1.5 mV stretch is met at tt only; the attempts at it
are in the preamplifier notes, section 6.

| Corner | Samples | Mean | Sigma | Mean minus 3 sigma | Mean plus 3 sigma |
|---|---|---|---|---|---|
| tt | 30 | -0.08 | 0.47 | -1.49 | 1.33 |
| ss_cold | 30 | 0.34 | 0.50 | -1.16 | 1.84 |
| ff_hot | 30 | -0.75 | 0.49 | -2.23 | 0.72 |
| ff_hot_rwcs | 30 | 0.01 | 0.51 | -1.51 | 1.52 |

`signoff run signoff/preamp.toml` on the same clone ends SIGNOFF PASS: DRC
clean, LVS matched, and the reset-phase margin of the extracted preamplifier
alone 116.0 degrees at ss_cold (limit 60). Every row of the specification
has a running bench. signoff/pending holds the CI-time aim and one finding of
the sequencer testbench that is not mended yet, with their reasons.

## 3 Use

Two commands do the whole set-up and the work:

| Command | What it does |
|---|---|
| `make run` | builds the schematic netlists, the preamplifier layout and the synthesised sequencer, then runs one read bench at typical on the extracted preamplifier (fuses at 0.9 and 1.1 of R_ref, both orders, and a one-period read_en pulse) |
| `make tests` | runs the pytest tests of the measurement, netlist and layout scripts |

Both check the kit under `PDK_ROOT` first and stop with the missing file
when it is not there, and a target whose recipe fails is deleted, so the
next `make` builds it again. `make help` lists every target. `make tests`
installs numpy and pytest when python3 lacks them; where python3 refuses
installs, as a system Python does, scripts/python_env.sh makes a virtual
environment in `.venv` that sees the system's packages, and the Makefile
puts it first on PATH.

`make signoff` runs the whole sign-off of the read path, as CI does in
`.ci/run`, which also signs off the drawn preamplifier alone
(`signoff/preamp.toml`). The targets below run outside CI, and their results
are kept in the design notes.

| Target | What it runs |
|---|---|
| `make crossings` | the shortest bench of each block at the process, passive and supply crossings (crossings notes) |
| `make offset-breakdown` | the offset bench with mismatch in one block or device group at a time (preamplifier notes) |
| `make layout-plot`, `layout-rules`, `layout-coupling` | the layout picture, the LU.b and wide-line spacing figures, and the summing-node coupling table (layout notes) |
| `make legs-dev`, `strongarm-dev`, `preamp-dev` | the development benches of the sense legs, the latch and the preamplifier |
| `make model-sweeps` | the real-number model's trip ratio of each tap over -40 to 125 C and its margin reads over fuse ratios 0.5 to 2 (model notes) |
| `make logic-bench`, `flow` | the sequencer's testbench and reset test, and the sequencer through the OpenROAD flow |
| `make history-path` | the read-history searches through the whole path with the synthesised sequencer, normal tap and both margin steps, at tt and ff_hot (read-history notes) |
| `make plots PLOT_LABEL=...` | the datasheet's curves, from the last sign-off run, the waves and transfer benches and the model sweep |

## 4 Tools

The project needs the machine's EDA tools (ngspice, xschem, Magic, Yosys
with read_slang, Icarus Verilog, and OpenROAD with its stock flow under
`FLOW_HOME`) and the IHP SG13G2 kit under `PDK_ROOT`, plus Python 3 with
numpy and pytest, and KLayout's Python module (`PYTHON_EXE`). `make plots`
also needs matplotlib. It also needs
`signoff`, the sign-off command of this machine: it extracts the drawn
preamplifier, runs its DRC and LVS, simulates every bench at every corner and
mismatch sample that the locked limits name, and judges each row. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics (sense_legs, ref_ladder, preamp, strongarm, clockgen), the project's MOSFET symbols and the top-level symbol krimar.sym |
| `spice/` | the hand-written top level, krimar_core (analog path) and krimar (with the sequencer) |
| `rtl/` | the sequencer, krimar_seq.sv |
| `model/` | the real-number model of the analog path, krimar_core_model.sv |
| `tb/` | the sequencer's testbench and its reset test |
| `flow/` | the OpenROAD flow settings, constraints and run script of the sequencer |
| `scripts/` | schematic generators, synthesis script, the writer of the sequencer's SPICE, the generators of the whole-path and read-history decks, the Python set-up script, the mismatch-split netlist writer, the datasheet's plots |
| `scripts/layout/` | the Magic script of the preamplifier, its EXTBlock pass, plot, coupling and kit-rule scripts |
| `benches/` | ngspice decks, one for each figure; `model/` holds the decks and searches of the model bench, `logic/` the scripts of the logic benches |
| `meas/` | measurement scripts that the benches run after ngspice, the model bench and the flow's report reader |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/`, `sweeps/` | configurations that run outside CI: crossings and the offset breakdown |
| `doc/` | datasheet, design review, design notes and the datasheet's pictures |
| `tests/` | pytest tests, test cases and planted faults |

## 6 Run times

The times below were measured in the clean-clone run on commit 24dc2d5, on
8 cores with one ngspice thread a run, every bench that holds the
preamplifier on its extracted netlist. A bench's time is that of one run at
tt, taken from its run folder, with the other runs of the sign-off sharing
the machine. The run on commit 8b35f3f took 2047 s in all, with the same
benches about 10 % quicker, and the run on 01854b8, whose design is that of
24dc2d5, took 2295 s.

| Run | Time |
|---|---|
| offset, one mismatch sample (operating point and 4 reads of 260 ns; 8 reads for 3 of the 120) | 51 s mean over 120 samples (46 to 100 s) |
| margin (8 margin reads back to back, 5.5 us) | 1310 s |
| taps (15 reads back to back, 4.1 us) | 1006 s |
| read (4 reads, 2.1 us) | 486 s |
| latency (single and margin read, 1.9 us) | 432 s |
| supply (continuous reads, 1.7 us) | 423 s |
| model (block characterisation, model and transistor trip search on three taps) | 233 s |
| flow (sequencer through OpenROAD to detailed routing, one thread) | 88 s |
| stability, clockgen, clamp | 59 s, 31 s, 6 s |
| sequencer, reset, buffer, latch_offset, clock_phases, tap_ratio, one run | under 6 s each |
| `signoff run signoff/krimar.toml`, all corners, samples and the three planted faults | 2110 s wall |
| `signoff run signoff/preamp.toml` | 70 s wall |
| `.ci/run` as a whole | 2189 s wall (36.5 min) |

CI misses its aim of 30 minutes by 4 to 9 minutes. signoff starts the runs
in the order of the rows of the locked limits, where the offset rows come
first, so the 120 offset samples held all 8 cores for the first 13 minutes,
and the margin bench, the longest single run, started only then and set the
end of the run 22 minutes later. The order of the benches in
signoff/krimar.toml does not change this. The model, sequencer, reset and
flow benches ran beside the margin bench and did not lengthen the run. The
CPU time of all runs is about 14,300 s, which 8 cores would share in
30 minutes if the margin bench started first. The benches that carry the
sequencer as kit cells cost about 210 to 240 s of CPU a simulated
microsecond, four to five times the offset bench, which drives the analog
path without it. The margin, taps, read, latency and supply benches hold
45 % of the CPU time, and the offset samples 43 %.

The settings of ngspice that would shorten a simulated microsecond either
moved the offset figures or stopped a deck with timestep too small (bench
notes, section 4), so the aim stands unmet on the pending list (ci_time).
