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
commit dd99928, with the corners tt, ss_cold, ff_hot and ff_hot_rwcs and
fixed-seed mismatch samples for the rows that have them; the last column is
added here. The preamplifier is drawn, and every bench that holds it
simulated its extracted netlist (capacitance only). The other blocks are
schematics with estimated wire loads, and for that reason signoff marks
those rows "on the schematic". The run ended SIGNOFF PASS, with the stretch
goal of the offset missed, which gates nothing. The locked rows come first,
in the order of the lock, and the project's own rows follow from
read_history on. The datasheet gives the same figures by block.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Margin reads return the right data and pass bits for intact, open, and 0.9 and 1.1 times the low and high tap ratios, in both orders | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted preamplifier, other blocks schematic |
| Intact, open and 0.9 and 1.1 times each tap ratio read correctly on all three taps, in both orders | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted preamplifier, other blocks schematic |
| Read-enable to latched data with a 20 MHz clock, worst enable phase | at most 400 | 374.8 | ns | ss_cold | 374.4 | 374.8 | met on the schematic | extracted preamplifier, other blocks schematic |
| Fuses at 0.9 and 1.1 times the reference resistor read correctly on the normal tap, applied in both orders | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted preamplifier, other blocks schematic |
| Largest voltage across the fuse for any fuse from intact to open, during reads | at most 0.3 | 0.26034 | V | ff_hot_rwcs | 0.22634 | 0.26034 | met on the schematic | schematic |
| Preamplifier differential loop phase margin in the reset phase | at least 60 | 115.37 | deg | ss_cold | 115.37 | 115.37 | met on the schematic | extracted preamplifier, other blocks schematic |
| Preamplifier common-mode feedback loop phase margin in the reset phase | at least 60 | 105.89 | deg | ss_cold | 105.89 | 108.77 | met on the schematic | extracted preamplifier, other blocks schematic |
| Preamplifier common-mode loop phase margin while the preamplifier is held in reset by rst_n, outputs tied to the CMFB gate | at least 60 | 74.012 | deg | ss_cold | 74.012 | 102.03 | met on the schematic | extracted preamplifier, other blocks schematic |
| Phase margin of the clamp gate buffer loop of the sense legs, loaded by the clamp gates | at least 60 | 66.23 | deg | ff_hot | 66.23 | 91.8 | met on the schematic | schematic |
| Average supply current during continuous reads, bench read, reference and bias currents excluded | at most 150 | 117.13 | uA | tt | 117.13 | 117.13 | met on the schematic | extracted preamplifier, other blocks schematic |
| Largest difference between model and transistor trip ratio over the three taps | at most 2 | 0.5998 | % | ff_hot | 0.3958 | 0.5998 | met on the schematic | model against the extracted preamplifier and schematics |
| Share of self-checks passed by the sequencer testbench | at least 1 | 1 |  | tt | 1 | 1 | met | sequencer RTL and model |
| Share of sequencer output bits known after reset | at least 1 | 1 |  | tt | 1 | 1 | met | sequencer RTL and synthesised cells |
| Detailed-route violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |
| Setup slack of the routed sequencer, slow corner | at least 0 | 4.08 | ns | tt | 4.08 | 4.08 | met | routed sequencer |
| Hold slack of the routed sequencer, slow corner | at least 0 | 0.3653 | ns | tt | 0.3653 | 0.3653 | met | routed sequencer |
| Setup slack of the routed sequencer, fast corner | at least 0 | 4.6211 | ns | tt | 4.6211 | 4.6211 | met | routed sequencer |
| Hold slack of the routed sequencer, fast corner | at least 0 | 0.1212 | ns | tt | 0.1212 | 0.1212 | met | routed sequencer |
| Residual sense offset after CDS, referred to the fuse node, mean plus and minus 3 sigma, extracted preamplifier | at least -3, at most 3 | -1.888 | mV | ff_hot, 3sigma of 30 samples | -1.888 | 1.8871 | met on the schematic | extracted preamplifier, other blocks schematic |
| Stretch goal for the residual sense offset | at least -1.5, at most 1.5 | -1.888 | mV | ff_hot, 3sigma of 30 samples | -1.888 | 1.8871 | missed on the schematic (stretch) | extracted preamplifier, other blocks schematic |
| Trip of a fuse on the normal tap read right after an open fuse minus that right after an intact fuse, back-to-back reads, at the fuse node | at least -0.2, at most 0.2 | 0.125 | mV | ff_hot | -0.025 | 0.125 | met on the schematic | extracted preamplifier, other blocks schematic |
| Preamplifier output common mode at the first strobe after the earliest reset release from power-up, against its final value | at most 20 | 8.8483 | mV | ff_hot_rwcs | 0.041921 | 8.8483 | met on the schematic | extracted preamplifier, other blocks schematic |
| Gap from the fall of phi1 to the rise of phi2 | at least 0.5, at most 3 | 0.9232 | ns | ff_hot | 0.9232 | 1.6493 | met on the schematic | schematic |
| Gap from the fall of phi2 to the rise of phi1 | at least 0.5, at most 3 | 0.9231 | ns | ff_hot | 0.9231 | 1.6492 | met on the schematic | schematic |
| phi1a falls ahead of phi1 | at least 0.3 | 0.4243 | ns | ff_hot | 0.4243 | 0.4968 | met on the schematic | schematic |
| phi2a falls ahead of phi2 | at least 0.3 | 0.4244 | ns | ff_hot | 0.4244 | 0.4969 | met on the schematic | schematic |
| lclk rises ahead of the fall of phi2, so the strobe and its kickback come while the amplify loop is closed | at least 0.5 | 1.4577 | ns | ff_hot | 1.4577 | 1.9759 | met on the schematic | schematic |
| Preamplifier differential loop phase margin in the amplify phase, C2 in the loop | at least 60 | 100.9 | deg | ff_hot | 100.9 | 102.2 | met on the schematic | extracted preamplifier |
| Preamplifier common-mode feedback loop phase margin in the amplify phase, Cs across Cc | at least 60 | 80.24 | deg | ss_cold | 80.24 | 89.51 | met on the schematic | extracted preamplifier |
| Preamplifier read noise at the fuse node, rms, estimated from .noise in both phases plus the kT/C of the summing-node islands | at most 0.5 | 0.3494 | mV | ff_hot | 0.2391 | 0.3494 | met on the schematic | extracted preamplifier |
| StrongARM input offset sigma at the preamplifier output common mode, its budget in the sense offset | at most 3 | 2.6541 | mV | ff_hot, sigma of 20 samples | 1.3693 | 2.6541 | met on the schematic | schematic |
| Mean StrongARM input offset over the same samples | at least -1, at most 1 | 0.39063 | mV | ff_hot, mean of 20 samples | 0.26563 | 0.39063 | met on the schematic (stretch) | schematic |
| Gap from the fall of phi1 to the rise of phi2, every mismatch sample | at least 0.5, at most 3 | 0.90912 | ns | ff_hot sample 4 | 0.90912 | 1.6698 | met on the schematic | schematic |
| Gap from the fall of phi2 to the rise of phi1, every mismatch sample | at least 0.5, at most 3 | 0.90891 | ns | ff_hot sample 1 | 0.90891 | 1.6656 | met on the schematic | schematic |
| phi1a falls ahead of phi1, every mismatch sample | at least 0.3 | 0.40222 | ns | tt sample 8 | 0.40222 | 0.5464 | met on the schematic | schematic |
| phi2a falls ahead of phi2, every mismatch sample | at least 0.3 | 0.40572 | ns | ff_hot sample 5 | 0.40572 | 0.51833 | met on the schematic | schematic |
| lclk rises ahead of the fall of phi2, every mismatch sample | at least 0.5 | 1.4458 | ns | ff_hot sample 5 | 1.4458 | 2.0395 | met on the schematic | schematic |
| Low tap ratio (0.75) against the same ladder's normal tap, nominal devices | at least -0.5, at most 0.5 | 0.027829 | % | ff_hot | 3.833e-05 | 0.027829 | met on the schematic | schematic |
| High tap ratio (1.5) against the same ladder's normal tap, nominal devices | at least -0.5, at most 0.5 | -0.032823 | % | ff_hot | -0.032823 | -0.00011499 | met on the schematic | schematic |
| Sigma of the low tap ratio (0.75) against the same ladder's normal tap | at most 0.3 | 0.086621 | % | tt, sigma of 30 samples | 0.086621 | 0.086621 | met on the schematic | schematic |
| Sigma of the high tap ratio (1.5) against the same ladder's normal tap | at most 0.3 | 0.07034 | % | tt, sigma of 30 samples | 0.07034 | 0.07034 | met on the schematic | schematic |
| The margin read of the latency bench, a fuse above every tap, returns pass high | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted preamplifier, other blocks schematic |

The offset figures of that run, from the logs of its 120 samples, are given
below in mV at the fuse node. The 3 mV limit holds at every corner, by
1.11 mV at ss_cold and ff_hot. The 1.5 mV stretch is met at tt only; the
attempts at it are in the preamplifier notes, section 6. The offset bench
now takes R_ref from the ladder node below the tap switch, which moved the
corner means by up to 0.4 mV against the earlier runs (bench notes,
section 2).

| Corner | Samples | Mean | Sigma | Mean minus 3 sigma | Mean plus 3 sigma |
|---|---|---|---|---|---|
| tt | 30 | -0.05 | 0.48 | -1.47 | 1.38 |
| ss_cold | 30 | 0.21 | 0.56 | -1.47 | 1.89 |
| ff_hot | 30 | -0.38 | 0.50 | -1.89 | 1.13 |
| ff_hot_rwcs | 30 | -0.33 | 0.50 | -1.85 | 1.18 |

`signoff run signoff/preamp.toml` on the same clone ends SIGNOFF PASS: DRC
clean, LVS matched, and the reset-phase margin of the extracted preamplifier
alone 115.4 degrees at ss_cold (limit 60). Every row of the specification
has a running bench. signoff/pending holds the four leaves that are not
drawn yet, the 16-fuse bank, and the CPU aim of CI, with their reasons.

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

`.ci/run` prints the CPU time of all its children (bash's `times`) and its
wall time. On a clean clone of commit dd99928, on this 8-core machine with
one ngspice thread a run, it took 1473 s of wall time (24.6 minutes) and
10,144 s of user and 39 s of system CPU time, about 10,200 s. On two cores
that is about 85 minutes of simulation, plus the build and the tests. A
second run on commit c1763c3, whose circuits, decks and figures are those of
dd99928, took 1461 s and 10,406 s of CPU. The 30-minute aim on 8 cores
holds.

The same work on commit 8efd684 costs about 13,200 s of CPU on this
machine. That figure is not from a second whole CI run: the old and new
decks were timed side by side at tt and multiplied by the run counts of the
configuration (bench notes, section 5), which gives 15,100 s for the old
benches and 11,700 s for the new ones under that load, and the old sum is
scaled by the ratio of the measured 10,200 s to the new sum. The new CI is
about 23 % cheaper, short of the aim of a third, which stays on the pending
list (ci_cpu). The offset bench and the whole-path benches became cheaper,
but the two-period SETTLE that mends the read history lengthens every read
step by a period, and the read_history, amplify-phase and noise rows were
added.

The table below gives each bench's share of that CI run, from the start and
end times of its run folders, with other runs sharing the machine.

| Bench | Runs | Time a run | Share |
|---|---|---|---|
| offset (operating point and 4 reads of 160 ns; 8 reads for 1 of the 120) | 120 | 31.5 s | 36.5 % |
| read (4 reads, 1.84 us) | 4 | 353 s | 13.6 % |
| latency (single and margin read, 1.59 us) | 4 | 329 s | 12.7 % |
| margin (8 margin reads back to back, 6.29 us) | 1 | 1161 s | 11.2 % |
| taps (15 reads back to back, 4.54 us) | 1 | 864 s | 8.3 % |
| model (block characterisation, model and transistor trip search on three taps) | 4 | 126 s | 4.9 % |
| history (paired bisection on the analog path, 5.2 us) | 2 | 201 s | 3.9 % |
| supply (continuous reads, 1.31 us) | 1 | 238 s | 2.3 % |
| stability, clockgen, flow | 4, 4, 1 | 54 s, 25 s, 68 s | 3.8 % |
| latch_offset, clock_phases, tap_ratio, amplify_loops, noise, clamp, buffer, sequencer, reset | | under 6 s each | 3.0 % |

signoff starts the runs in the order of the rows, and the lock lists the
longest single runs first, so the margin bench (19 minutes) starts at once
and the 120 offset samples fill the other cores around it.
