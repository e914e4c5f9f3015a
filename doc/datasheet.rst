.. ----------------------------------------------------------------------------
.. datasheet.rst    datasheet of the Krimar eFuse read path
.. ----------------------------------------------------------------------------

==============================
Krimar eFuse read path
==============================

1 Description
=============

Krimar reads one eFuse of the trim bank of a power-management chip against
an on-chip rppd reference. It is built on IHP SG13G2 with sg13_lv devices
only and works from 1.08 to 1.32 V and from -40 to 125 C.

The read is ratiometric. A bench read current flows through the fuse and an
equal bench reference current through a ladder of rppd units, so the fuse
node F and the selected tap S carry the same voltage when the fuse
resistance is the tap ratio times the reference resistor R_ref (4 kOhm).
The taps sit at 0.75, 1.0 and 1.5 R_ref, and process spread of the rppd
cancels in the ratio. NMOS source clamps, biased from a replica on rppd,
hold the fuse below 0.3 V even when it is blown, and a bleeder of 4 R_ref
from F to S gives an open fuse a defined clamp current.

A fully differential switched-capacitor preamplifier with capacitive-reset
correlated double sampling compares F with S. Its C1 and C2 are cap_cmim
units (C1/C2 = 8), its summing-node switches open on advanced phases, so
their charge is common-mode, and the OTA offset is stored in the reset
phase. A StrongARM latch with a NOR SR latch decides at the end of the
amplify phase. A SystemVerilog sequencer runs single reads on the tap chosen
by the pins, or three-tap margin reads that return a pass bit for the
production tester. No trim is needed, and the residual offset is taken after
CDS and referred to the fuse node.

The block diagram is shown below.

::

   iread  iref  iclamp      ibias        clk rst_n read_en margin_en tap_sel_1,0
     |      |      |          |            |     |      |       |        |
   +-v------v------v--+       |         +--v-----v------v-------v--------v--+
   |    sense_legs    |       |         |        krimar_seq (sg13g2)        +--> data, data_valid
   | clamps, replica  |<------+---------+ leg_en     cds_en    tap_low/norm/ +--> pass, pass_valid
   +--+-----------+---+       |         |                      high         +--> busy
      F           ref_top     |         +----+---------+---------+----------+
      |           |           |              |         |         |   ^ cmp_q
    fuse   +------v---------+ |         +----v-----+   |         |   |
   (bench) |   ref_ladder   | |         | clockgen |   |         |   |
      |    | 0.75/1.0/1.5,  | |         +----+-----+   |         |   |
      +--->| bleeder F to S | |       phases |    lclk |         |   |
      |    +------+---------+ |              v         |         |   |
      |           S           v    +-----------------+ |   +-----+---+---+
      +-----------+------>  preamp: capacitive-reset +-+-->| strongarm    |
                            CDS, C1/C2 = 8, SC CMFB  |     | + NOR SR     |
                            +------------------------+     +--------------+

The IP is delivered as the SPICE top level ``krimar`` (spice/krimar.spice),
the xschem leaf schematics, the sequencer RTL with its synthesis script,
the real-number model of the analog path, the Magic layout script of the
preamplifier and the xschem symbol xschem/krimar.sym, whose pins follow the
SPICE top level.

2 Pins
======

The pins of ``krimar`` are listed below in the order of its subcircuit and
symbol.

======================  ==============  ==================================================================================
Pin                     Direction       Function
======================  ==============  ==================================================================================
vdd, vss                supply          1.08 to 1.32 V
clk                     input           20 MHz clock
rst_n                   input           asynchronous reset, low active, released on a clock edge
read_en                 input           high starts a read; held high, reads repeat back to back
margin_en               input           high makes each read a three-tap margin read
tap_sel_1, tap_sel_0    input           tap of a single read: 00 normal (1.0), 01 low (0.75), 10 high (1.5), 11 normal
fuse                    analog          top of the fuse, whose other end is on vss
iread, iref, iclamp     analog input    bench currents of 20 uA into the pin
ibias                   analog input    bench current of 10 uA into the pin
busy                    output          high from the first synchroniser stage of read_en until the last read ends
data                    output          1 when the fuse reads above the trip ratio of the tap (blown)
data_valid              output          high for one period when data is new
pass                    output          margin read: 1 when the normal, low and high taps agree
pass_valid              output          high for one period when pass is new
======================  ==============  ==================================================================================

read_en may rise, and tap_sel and margin_en may change, only while busy is
low. tap_sel and margin_en are registered on every rising clk edge, and a
read takes them as registered one period before it starts, one to two
periods after read_en rises, so they must be held from the rise of read_en
until busy falls. A read starts again if read_en is still high two periods
before the end of the current one, so read_en must fall within three
periods of its rise for a single read. A pin that changes while busy is
high never selects two taps or none: every code of the mode register is a
whole mode.

3 Operating conditions
======================

The IP is specified over the conditions below. The bench currents come from
cascoded PMOS mirrors on a supply of their own, so they are not part of the
supply current of the IP.

========================================  =====================  ======
Parameter                                 Range                  Unit
========================================  =====================  ======
Supply vdd                                1.08 to 1.32           V
Temperature                               -40 to 125             C
Clock frequency                           20                     MHz
I_read, I_ref, I_clamp                    20                     uA
I_bias                                    10                     uA
Fuse resistance                           0.02 R_ref to open
Fuse temperature coefficient (bench)      3.1e-3                 1/K
========================================  =====================  ======

The rows of section 4 are judged at the four corners below, each at the
corners that its limit names, and the mismatch rows over their fixed-seed
samples.

===============  ========  ======  ===========  ==============================
Corner           Process   vdd     Temperature  Resistors, capacitors
===============  ========  ======  ===========  ==============================
tt               tt        1.20 V  27 C         typical
ss_cold          ss        1.08 V  -40 C        worst case
ff_hot           ff        1.32 V  125 C        best case
ff_hot_rwcs      ff        1.32 V  125 C        resistors worst case,
                                                capacitors best case
===============  ========  ======  ===========  ==============================

4 Electrical characteristics
============================

Every row below was met in the sign-off run that ``.ci/run`` made on a
clean clone of commit dd99928 (``signoff run signoff/krimar.toml``, SIGNOFF
PASS), except the stretch goal, which is printed and gates nothing. The
worst figure over the four corners is given with the corner where it fell.
"Extracted" means that the bench held the drawn preamplifier with its
extracted capacitance and the other blocks as schematics with estimated wire
loads; "schematic" means that the bench held no preamplifier. The offset is
referred to the fuse node as I_read times the error in trip resistance.

.. list-table::
   :header-rows: 1
   :widths: 44 12 9 6 15 14

   * - Parameter
     - Limit
     - Worst
     - Unit
     - Where
     - Netlist
   * - Residual sense offset after CDS at the fuse node, mean plus and minus 3 sigma
     - -3 to 3
     - -1.89
     - mV
     - ff_hot, 30 samples
     - extracted
   * - Residual sense offset, stretch goal (not met)
     - -1.5 to 1.5
     - -1.89
     - mV
     - ff_hot, 30 samples
     - extracted
   * - Fuses at 0.9 and 1.1 R_ref read correctly on the normal tap, both orders
     - 1
     - 1
     -
     - every corner
     - extracted
   * - Intact, open, 0.9 and 1.1 of each tap ratio read correctly on all three taps, both orders
     - 1
     - 1
     -
     - tt
     - extracted
   * - Margin reads return the right data and pass bits for intact, open, 0.9 and 1.1 of the low and high ratios, both orders
     - 1
     - 1
     -
     - tt
     - extracted
   * - Margin read of a fuse above every tap returns pass high
     - 1
     - 1
     -
     - every corner
     - extracted
   * - Read history: trip right after an open fuse minus trip right after an intact fuse, normal tap
     - -0.2 to 0.2
     - 0.125
     - mV
     - ff_hot (tt: -0.025)
     - extracted
   * - Read-enable to latched data, 20 MHz clock, worst enable phase
     - at most 400
     - 374.8
     - ns
     - ss_cold
     - extracted
   * - Largest voltage across the fuse, intact to open, during reads
     - at most 0.3
     - 0.260
     - V
     - ff_hot_rwcs
     - schematic
   * - Preamplifier differential phase margin in the reset phase
     - at least 60
     - 115.4
     - deg
     - ss_cold
     - extracted
   * - Preamplifier CMFB loop phase margin in the reset phase
     - at least 60
     - 105.9
     - deg
     - ss_cold
     - extracted
   * - Preamplifier common-mode loop phase margin while held in reset by rst_n
     - at least 60
     - 74.0
     - deg
     - ss_cold
     - extracted
   * - Preamplifier differential phase margin in the amplify phase, C2 in the loop
     - at least 60
     - 100.9
     - deg
     - ff_hot
     - extracted
   * - Preamplifier CMFB loop phase margin in the amplify phase, Cs across Cc
     - at least 60
     - 80.2
     - deg
     - ss_cold
     - extracted
   * - Clamp gate buffer phase margin, loaded by the clamp gates
     - at least 60
     - 66.2
     - deg
     - ff_hot
     - schematic
   * - Output common mode at the first strobe after power-up, against its final value
     - at most 20
     - 8.85
     - mV
     - ff_hot_rwcs
     - extracted
   * - Supply current during continuous reads, bench currents excluded
     - at most 150
     - 117.1
     - uA
     - tt
     - extracted
   * - Read noise at the fuse node, rms, estimate from .noise (section 4.1)
     - at most 0.5
     - 0.349
     - mV
     - ff_hot
     - extracted
   * - Model against transistor trip ratio, largest over the three taps
     - at most 2
     - 0.60
     - %
     - ff_hot
     - model and extracted
   * - Low tap ratio against the normal tap, nominal devices
     - -0.5 to 0.5
     - 0.028
     - %
     - ff_hot
     - schematic
   * - High tap ratio against the normal tap, nominal devices
     - -0.5 to 0.5
     - -0.033
     - %
     - ff_hot
     - schematic
   * - Sigma of the low tap ratio
     - at most 0.3
     - 0.087
     - %
     - tt, 30 samples
     - schematic
   * - Sigma of the high tap ratio
     - at most 0.3
     - 0.070
     - %
     - tt, 30 samples
     - schematic
   * - StrongARM input offset sigma at the preamplifier output common mode
     - at most 3
     - 2.65
     - mV
     - ff_hot, 20 samples
     - schematic
   * - Mean StrongARM input offset (printed only)
     - -1 to 1
     - 0.39
     - mV
     - ff_hot, 20 samples
     - schematic
   * - Gap from the fall of phi1 to the rise of phi2
     - 0.5 to 3
     - 0.923
     - ns
     - ff_hot
     - schematic
   * - Gap from the fall of phi2 to the rise of phi1
     - 0.5 to 3
     - 0.923
     - ns
     - ff_hot
     - schematic
   * - Same two gaps, every mismatch sample
     - 0.5 to 3
     - 0.909
     - ns
     - ff_hot, 10 samples
     - schematic
   * - phi1a and phi2a fall ahead of phi1 and phi2
     - at least 0.3
     - 0.424
     - ns
     - ff_hot
     - schematic
   * - Same two advances, every mismatch sample
     - at least 0.3
     - 0.402
     - ns
     - tt, 10 samples
     - schematic
   * - lclk rises ahead of the fall of phi2
     - at least 0.5
     - 1.458
     - ns
     - ff_hot
     - schematic
   * - Same lead, every mismatch sample
     - at least 0.5
     - 1.446
     - ns
     - ff_hot, 10 samples
     - schematic
   * - Self-checks passed by the sequencer testbench (8460 checks)
     - 1
     - 1
     -
     - nominal model
     - RTL and model
   * - Sequencer output bits known after reset (1496 bits)
     - 1
     - 1
     -
     - zero delay
     - RTL and cells
   * - Detailed-route violations of the sequencer
     - 0
     - 0
     -
     -
     - routed sequencer
   * - Setup slack of the sequencer, slow corner, 5 % derate
     - at least 0
     - 4.08
     - ns
     - slow
     - routed sequencer
   * - Hold slack of the sequencer, slow corner
     - at least 0
     - 0.365
     - ns
     - slow
     - routed sequencer
   * - Setup slack of the sequencer, fast corner
     - at least 0
     - 4.62
     - ns
     - fast
     - routed sequencer
   * - Hold slack of the sequencer, fast corner
     - at least 0
     - 0.121
     - ns
     - fast
     - routed sequencer

The offset figures of that run by corner are given below in mV at the fuse
node, 30 samples each.

=============  ======  ======  ===================  ===================
Corner         Mean    Sigma   Mean minus 3 sigma   Mean plus 3 sigma
=============  ======  ======  ===================  ===================
tt             -0.05   0.48    -1.47                1.38
ss_cold        0.21    0.56    -1.47                1.89
ff_hot         -0.38   0.50    -1.89                1.13
ff_hot_rwcs    -0.33   0.50    -1.85                1.18
=============  ======  ======  ===================  ===================

The drawn preamplifier alone (``signoff run signoff/preamp.toml``, same
clone) has zero DRC errors, matches its schematic in LVS, and keeps a
reset-phase margin of 115.4 degrees at ss_cold.

4.1 Read noise
--------------

The read noise is an estimate from .noise, because ngspice has no periodic
noise analysis and its devices are silent in a transient. Three parts are
referred to the preamplifier input F - S and added as independent: the
charge that phi1a traps on each summing-node island, from .noise in the
phi1 state; the kT/C of each island (C1, C2, wiring and the input pair's
gates, read from the extracted cell at the corner) as its switch opens; and
the output noise at the strobe, from .noise in the phi2 state, divided by
the CDS gain of 16. The sum is multiplied by the bleeder's attenuation of
1.5 at the normal trip. The estimate counts the summing-node switch twice
and includes the noise of the bench's 3 kOhm input sources, so it errs
high. The noise is not part of the offset figure above.

The figures below come from ``signoff sim signoff/krimar.toml noise`` at
the four corners on the extracted preamplifier; the row read_noise (at most
0.5 mV at the fuse node, ss_cold and ff_hot) gave the same 0.24 and 0.35 mV
in the sign-off run of section 4. A fuse nearer than the flip band to its
part's own trip can read differently on repeated reads (the other way on
more than one read in a million).

=============  ===================  ======================  ===============
Corner         Input (uV rms)       Fuse node (mV rms)      Flip band (mV)
=============  ===================  ======================  ===============
tt             190                  0.28                    1.35
ss_cold        159                  0.24                    1.14
ff_hot         233                  0.35                    1.66
ff_hot_rwcs    232                  0.35                    1.66
=============  ===================  ======================  ===============

Over many parts the trip of a fuse spreads by the offset and, read after
read, by the noise. The table below adds the two as independent, with the
offset sigma of each corner from the sign-off run of section 4. A fuse that
lies further than the 3 mV offset limit plus the flip band from the nominal
trip (4.1 to 4.7 mV) reads the same way on every part and every read; the
fuses at 0.9 and 1.1 R_ref stand 7 to 9 mV from it.

=============  ======================  =====================  ======================
Corner         Offset sigma (mV)       Noise (mV rms)         Together (mV sigma)
=============  ======================  =====================  ======================
tt             0.48                    0.28                   0.56
ss_cold        0.56                    0.24                   0.61
ff_hot         0.50                    0.35                   0.61
ff_hot_rwcs    0.50                    0.35                   0.61
=============  ======================  =====================  ======================

4.2 Read history
----------------

A read does not depend on the fuse read before it. The read-history figure
is the trip of a fuse on the normal tap read right after an open fuse minus
its trip right after an intact fuse, back to back, with the fuse changed
0.75 period into the second read. An open fuse leaves the iread pin at the
bench rail and the ladder lifted by the bleeder, so the sequencer holds the
preamplifier in reset for two periods of SETTLE, and the reset ends after
both have settled. The table below gives the trips at the fuse node from
paired bisections at a final step of 0.05 mV, in mV (read-history notes,
runs with ``signoff sim`` on the extracted preamplifier, without mismatch).
The whole-path runs with two SETTLE periods were repeated on the sequencer
as delivered, with the mode register, and gave the same trips.

========================================  ========  ============  ==============  =========
Run                                       Corner    After open    After intact    History
========================================  ========  ============  ==============  =========
whole path, one SETTLE period (before)    tt        4.375         -0.375          4.75
whole path, one SETTLE period (before)    ff_hot    3.075         -0.525          3.60
whole path, two SETTLE periods            tt        0.075         0.075           0.00
whole path, two SETTLE periods            ff_hot    -0.025        -0.175          0.15
margin low step, whole path               tt        0.075         0.075           0.00
margin high step, whole path              tt        -0.025        -0.025          0.00
========================================  ========  ============  ==============  =========

The row read_history (at most 0.2 mV either way, tt and ff_hot) runs the
same search on the analog path driven with the sequencer's read schedule,
which gives the whole path's trips within one step; its figures in the
sign-off run are in the table of section 4.

5 Timing
========

The sequencer is a Moore machine on the rising clk edge. read_en passes a
two-flop synchroniser, margin_en and tap_sel are registered on every rising
edge into a two-bit mode register, and each read or margin step then runs
the states below. The clock generator has no reset, so the phases of the
preamplifier run whenever clk runs: phi1 (reset and sample) while clk is
high, phi2 (amplify) while clk is low. While rst_n is low the sequencer
holds amp_rst_n low, which keeps the preamplifier in reset with its CMFB
capacitors preset.

=========  ========  ==============================================================
State      Length    Action
=========  ========  ==============================================================
SETTLE     2 periods taps switched, preamplifier held in reset (amp_rst_n low)
FLUSH      1 period  one CDS cycle on the new inputs after the reset
SENSE      1 period  the CDS cycle that is decided; cds_en rises at its falling edge
CAPTURE    1 period  lclk strobes at its rising edge; cmp_q is taken at its falling
                     edge, and data or the margin step's bit is registered
=========  ========  ==============================================================

A margin read runs these states on the normal tap, then on the low tap and
then on the high tap. data and data_valid come after the normal tap, as in a
single read, and pass and pass_valid after the high tap. The legs are on
from the rise of read_en (leg_en is read_en or busy), so the fuse node has
settled for at least five periods when SENSE samples it. SETTLE lasts two
periods so that a read does not remember the fuse read before it: an open
fuse leaves the iread pin at the bench rail and the ladder lifted by the
bleeder, and both must have settled before the reset ends (section 4.2).

The timing of a read at 20 MHz is given below from the sequencer's design.
The measured latency is the read_latency row of section 4.

=====================================================  =======  ===========
Interval                                               Periods  At 20 MHz
=====================================================  =======  ===========
read_en to data_valid, worst enable phase              7.5      375 ns
data_valid to pass_valid, margin read                  10       500 ns
read_en to pass_valid, margin read, worst phase        17.5     875 ns
Back-to-back single reads, read_en held                5        250 ns
Back-to-back margin reads, read_en held                15       750 ns
=====================================================  =======  ===========

The waveforms of a single read and a margin read are shown in section 6.

6 Typical curves
================

The curves below come from the runs named under each. "Extracted" means
the drawn preamplifier with the capacitance that signoff extracts from it,
and the other blocks as schematics with estimated wire loads.

.. figure:: img/offset_histogram.png
   :width: 70%

   Offset at the fuse node over 30 mismatch samples at the corner with the
   worst mean plus or minus 3 sigma (extracted, CI run on commit dd99928).

.. figure:: img/preamp_transfer.png
   :width: 70%

   Preamplifier differential output at the strobe against the fuse-node
   input of a read, at the four corners without mismatch (extracted,
   benches/transfer.sp through ``make plots`` on commit 24dc2d5, whose read
   started with the legs off; not rerun since). The input is I_read times
   the fuse resistance less the trip resistance, so the slope holds the
   bleeder's attenuation of 1.5.

.. figure:: img/read_waves.png
   :width: 85%

   A single read of a fuse at 1.1 R_ref on the normal tap, then a margin
   read of a fuse at 1.65 R_ref, from power-up at tt (extracted,
   benches/waves.sp through ``make plots`` on commit 24dc2d5, with one
   SETTLE period and the earlier reset release; not rerun since). The fuse
   node and the selected tap follow the taps of the margin read, and pass
   rises since all three taps read 1.

.. figure:: img/trip_temperature.png
   :width: 70%

   Trip ratio of each tap over temperature, from the real-number model with
   its tt parameters (``make model-sweeps``). The model holds temperature
   only in R_ref, which cancels in the ratio, so the curves are flat; the
   transistor trip ratios are compared with the model at the corner
   temperatures by the row model_trip_ratio.

7 Layout
========

The preamplifier, with its OTA, common-mode feedback, C1, C2 and hold
capacitors and its switches, is drawn by one Magic script
(scripts/layout/preamp.tcl) from the kit's device generators and extracted
for capacitance. Every bench of the read path simulates that extracted
netlist. The C1, C2 and hold units of both halves form one common-centroid
array inside a ring of dummy units. The input pair and the cascodes are
split into halves placed in one row in the order M7 M8 M1 M2 M2 M1 M8 M7,
the loads likewise, and the two halves of the cell mirror each other. The cell measures
105.5 um x 149.9 um.

.. figure:: img/preamp_layout.png
   :width: 60%

   Layout of the preamplifier (make layout-plot).

The drawn preamplifier passes signoff's DRC and LVS (``signoff run
signoff/preamp.toml``). Two rules of the kit are also measured by the
project's own script (make layout-rules), which gates nothing. The figures
below are from that script on the layout of the same commit.

==========================================  ==============  ================
Rule                                        Limit (um)      Found (um)
==========================================  ==============  ================
LU.b, N+ outside NWell to a substrate tie   at most 20      1.926
Space beside a wide line, Metal2 to Metal3  at least 0.24   no neighbour
                                                            within 2.4
Space beside a wide line, Metal5            at least 0.24   0.370
Metal1, Metal4, TopMetal2 wide lines                        none in the cell
==========================================  ==============  ================

The sense legs, the ladder, the latch and the clock generator are not drawn
yet. Their schematics carry estimated wire loads, and so does the top level.

8 What was not run
==================

The items below were not run, or are not met, and are stated as such.

- Noise in a transient. ngspice's devices are silent in a transient, so
  the read noise of section 4.1 is an estimate from .noise and the kT/C of
  the summing-node islands. No seeded transient run with noise sources has
  checked it, and the offset figures hold no noise.
- Layout beyond the preamplifier. The sense legs, the ladder, the latch,
  the clock generator and the top level are schematics with estimated wire
  loads. The sequencer is routed by the OpenROAD flow, but the transistor
  benches use its synthesised netlist without wiring, and the flow's LVS
  fails as installed, so the routed sequencer has no LVS.
- Offset stretch. The 1.5 mV stretch limit is met at tt only (section 4);
  the attempts are in the preamplifier notes, section 6.1.
- Mismatch in the functional rows. The read, taps, margin, latency and
  supply benches run without mismatch. Mismatch is sampled by the offset
  row and by the latch, clock generator and tap-ratio rows.
- Temperature between the corners. Transistor benches run at -40, 27 and
  125 C only. Trip ratios between them come from the model.
- Model offset. The model trips 0.1 to 0.8 % of the ratio below the
  transistors at every tap and corner (model notes); its source has not
  been traced.
- CI CPU time. The CPU time of CI is about a quarter below that of commit
  8efd684, against the aim of a third; the repository's front page,
  section 6, gives the figures and the pending list holds the aim.
- Read history through the whole path. The row read_history runs the
  analog path on the sequencer's read schedule. The same search through
  the whole path with the synthesised sequencer (make history-path) ran at
  tt and ff_hot on the normal tap and at tt on both margin steps (read-history
  notes), not in CI.
