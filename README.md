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
bit.

```
 iread  iref  iclamp        ibias          clk rst_n read_en margin_en tap_sel[1:0]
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
| tap_sel[1:0] | input | 00 normal, 01 low (0.75), 10 high (1.5), 11 normal |
| fuse | analog | top of the fuse, whose other end is on vss |
| iread, iref, iclamp | analog input | bench currents of 20 uA into the pin |
| ibias | analog input | bench current of 10 uA into the pin |
| busy | output | high from the first synchroniser stage of read_en until the last read ends |
| data | output | 1 when the fuse reads above the trip ratio of the selected tap (blown) |
| data_valid | output | high for one period when data is new |
| pass | output | margin read: 1 when all three taps agree |
| pass_valid | output | high for one period when pass is new |

read_en may rise, and tap_sel and margin_en may change, only while busy is
low. tap_sel and margin_en are taken from the pins when the read starts, two
or more periods after read_en rises, and must be held until then. A read
starts again if read_en is still high two periods before the end of the
current one, so read_en must fall within three periods of its rise for a
single read. Data comes 6.5 periods after read_en at the worst enable phase
(325 ns at 20 MHz), in both modes; in a margin read pass follows 8 periods
later.

## 2 Results

The table below is the specification table that `signoff run
signoff/krimar.toml` wrote (spec/table.md) in the CI run of this landing.
Every figure is from the xschem schematics with estimated wire loads, since no
block is drawn yet; none is from an extracted layout. The offset rows ask for
the extracted preamplifier, so their figures stand for the schematic until the
layout exists.

RESULTS-TABLE

Rows that are not met or not built yet are listed in signoff/pending, with
their reasons.

## 3 Use

Two commands do the whole set-up and the work:

| Command | What it does |
|---|---|
| `make run` | builds the schematic netlists and the synthesised sequencer, then runs one read bench at typical (fuses at 0.9 and 1.1 of R_ref, both orders, and a one-period read_en pulse) |
| `make tests` | runs the pytest tests of the measurement and netlist scripts |

`make signoff` runs the whole sign-off, as CI does in `.ci/run`.

## 4 Tools

The project needs the machine's EDA tools (ngspice, xschem, Yosys with
read_slang, Icarus Verilog) and the IHP SG13G2 kit under `PDK_ROOT`, plus
Python 3 with numpy and pytest. It also needs `signoff`, the sign-off command
of this machine: it simulates every bench at every corner and mismatch sample
that the locked limits name, and judges each row. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics (sense_legs, ref_ladder, preamp, strongarm, clockgen) and the project's MOSFET symbols |
| `spice/` | the hand-written top level, krimar_core (analog path) and krimar (with the sequencer) |
| `rtl/` | the sequencer, krimar_seq.sv |
| `scripts/` | synthesis script, the writer of the sequencer's SPICE, the generator of the whole-path decks |
| `benches/` | ngspice decks, one for each figure |
| `meas/` | measurement scripts that the benches run after ngspice |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and design notes |
| `tests/` | pytest tests, test cases and planted faults |

## 6 Run times

The times below are CPU seconds of single runs on this machine, measured with
`signoff sim` at tt.

RUN-TIMES
