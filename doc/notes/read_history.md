# Read history

## 1 Design

A read must not depend on the read before it. In a bank every read follows
a read of another fuse, and the worst neighbours are an open fuse, which
leaves the fuse node at the clamp level of about 0.2 V and the bench read
source out of compliance, and an intact fuse, which leaves the fuse node
near 0 V. The read-history figure is the trip of a fuse on the normal tap
read right after an open fuse minus its trip right after an intact fuse,
referred to the fuse node. Its budget is 0.2 mV at tt and ff_hot (row
read_history).

The sequencer holds the preamplifier in reset for two periods of SETTLE in
every read and margin step, then runs FLUSH, SENSE and CAPTURE. In
back-to-back reads the benches apply the next fuse 0.75 period into the
read, after the last result has been sampled, so the fuse node and the tap
have 62.5 ns to settle before the reset is released and FLUSH samples them.

## 2 Benches

Each bench runs pairs of back-to-back reads in one transient: a
conditioning read of an open or an intact fuse, then a test read of a fuse
near the tap ratio. Two bisections at a final step of 0.05 mV at the fuse
node set the test fuse of each pair, one after open and one after intact
reads. The transient stops a period after each strobe, takes the decision
from cmp_q, and sets the next test fuse while that fuse is switched off.
R_ref comes from the reference ladder of the fixture at the run's corner,
as in the other whole-path decks, and a test fuse x mV above the trip is
R_ref times the tap ratio plus x / 20 uA. `scripts/gen_history.py` types the
decks from the sequencer's step timing, which `scripts/gen_benches.py` also
uses, and tests/test_history_search.py runs their control section on a
stand-in path with known trips in both orders.

The decks are listed below.

| Deck | Path | Test read | Search | Pairs | Simulated time |
|---|---|---|---|---|---|
| history | krimar_core on the sequencer's schedule | normal tap | after intact over plus and minus 1.6 mV (6 reads), then after open within 0.4 mV of that trip (4 reads) | 10 | 5.2 us |
| history_path | krimar, with the synthesised sequencer | normal tap | alternating, both over plus and minus 1.6 mV | 12 | 6.55 us |
| history_path_low | krimar | low step of a margin read | alternating, both over plus and minus 1.6 mV around 0.75 R_ref | 12 | 12.3 us |
| history_path_high | krimar | high step of a margin read | alternating, both over plus and minus 1.6 mV around 1.5 R_ref | 12 | 12.3 us |

The history deck drives leg_en, amp_rst_n, cds_en and the taps through kit
inverters with the edges of the sequencer, 0.3 ns after the clk pin (the
synthesised flops give amp_rst_n 0.36 to 0.40 ns and cds_en 0.25 to 0.30 ns
after clk at tt), and loads the logic lines and cmp_q as krimar does. It is
the bench of the row read_history. The three whole-path decks are run by
`make history-path` (tt and ff_hot), outside CI. In the margin decks the
conditioning read is a single read on the normal tap and margin_en rises
30 ns into it, so that the next read is a margin read while read_en stays
high. The pin rules ask for margin_en to change only while busy is low, but
the sequencer takes it only on the edge that starts a read.

## 3 Results

The table gives the trips in mV at the fuse node against the tap ratio
times R_ref, from `signoff sim` runs on the extracted preamplifier and the
schematics of the other blocks, without mismatch, one ngspice thread a run,
with other runs of the machine sharing its 8 cores. "Before" is the
sequencer with one SETTLE period, as on commit bb68eaf, and "after" the one
with two. The history deck was also run in the alternating order of the
whole-path decks, to compare trip for trip. The CPU time is that of the
ngspice process, sampled every 15 s.

| Deck | Order and search | Sequencer | Corner | After open | After intact | History | CPU (s) |
|---|---|---|---|---|---|---|---|
| history_path | alternating, 8 reads over plus and minus 6.4 mV | before | tt | 4.375 | -0.375 | 4.75 | 1660 |
| history | alternating, 8 reads over plus and minus 6.4 mV | before | tt | 4.275 | -0.425 | 4.70 | 250 |
| history_path | alternating, 8 reads over plus and minus 6.4 mV | before | ff_hot | 3.075 | -0.525 | 3.60 | 1460 |
| history_path | alternating, 6 reads over plus and minus 1.6 mV | after | tt | 0.075 | 0.075 | 0.00 | 1570 |
| history | alternating, 7 reads over plus and minus 3.2 mV | after | tt | 0.075 | 0.075 | 0.00 | 360 |
| history | as in the row (section 2) | after | tt | 0.05 | 0.075 | -0.025 | 210 |
| history_path | alternating, 6 reads over plus and minus 1.6 mV | after | ff_hot | -0.025 | -0.175 | 0.15 | 1470 |
| history | alternating, 6 reads over plus and minus 1.6 mV | after | ff_hot | -0.025 | -0.175 | 0.15 | 305 |
| history | as in the row (section 2) | after | ff_hot | -0.05 | -0.175 | 0.125 | 255 |
| history_path_low | alternating, 6 reads over plus and minus 1.6 mV | after | tt | 0.075 | 0.075 | 0.00 | 2750 |
| history_path_high | alternating, 6 reads over plus and minus 1.6 mV | after | tt | -0.025 | -0.025 | 0.00 | 2750 |

After the change the analog path on the sequencer's schedule gives the
same trips as the whole path at tt and ff_hot in the same order, and trips
within one step in the order of the row, whose open search lies on a grid
half a step away. Before the change it gave the history within one step and
the trip after an open fuse two steps lower. The row's bench costs about
465 s of CPU for both corners, against about 3,000 s for the whole path.
At ff_hot the history is 0.15 mV, three steps, against the 0.2 mV budget.
The low and high steps of a margin read, which follow the normal step of
the same fuse, show no history at tt after the change.

## 4 Cause

Waveforms of the analog path on the schedule of the sequencer before the
change, with a test fuse 1.5 mV above the trip, show the figures below at
tt (a copy of the history deck with fixed fuses, 2.35 us, 136 s of CPU).
Times are from the fuse change, which comes 37.5 ns into the one-period
SETTLE, so the reset is released and FLUSH samples the inputs from 12.5 to
37.5 ns. The errors are against the values 197.5 ns after the change.

| After | Time (ns) | F error (mV) | S error (mV) | ref_top error (mV) | iread (V) | outp - outn (mV) |
|---|---|---|---|---|---|---|
| open | 10 | 46.0 | 15.8 | 17.3 | 0.705 | 0 (reset) |
| open | 20 | 36.7 | 15.9 | 16.6 | 0.301 | -80 |
| open | 37.5 | 4.9 | 8.9 | 14.3 | 0.102 | -95 (end of FLUSH phi1) |
| open | 62.5 | 1.1 | 3.7 | 6.2 | 0.097 | -54 (end of FLUSH) |
| open | 87.5 | 0.6 | 0.4 | 0.8 | 0.097 | -64 |
| open | 112.5 | 0.3 | -0.2 | 0.0 | 0.096 | -20 (strobe) |
| intact | 10 | -11.6 | -6.5 | -9.3 | 0.079 | 1 (reset) |
| intact | 20 | 1.9 | 0.2 | -2.2 | 0.099 | 11 |
| intact | 37.5 | 1.7 | 1.1 | 1.4 | 0.098 | 11 (end of FLUSH phi1) |
| intact | 62.5 | 0.7 | 0.4 | 0.7 | 0.097 | 14 (end of FLUSH) |
| intact | 87.5 | 0.7 | 0.2 | 0.3 | 0.096 | 17 |
| intact | 112.5 | 0.6 | 0.1 | 0.2 | 0.096 | 15 (strobe) |

With an open fuse the bench read source is out of compliance and the iread
pin (0.2 pF of pad and the clamp drain) sits at 1.14 V. When the next fuse
is applied, that pin has to fall to 0.1 V, and while it slews the clamp
passes its discharge current into the fuse node as well, so the fuse node
stays 35 to 45 mV high for 20 ns. The tap and the ladder top sit 15 to
23 mV high as well, because the bleeder has pushed about 5 uA into the
ladder, and they come back within about 60 ns. The reset ends while both
are still moving. During the reset phase of FLUSH the OTA is held only by
the hold capacitor, so it turns the input movement (about -34 mV
differential from 12.5 to 37.5 ns) into a phi1 output of about -100 mV
(C1/Chold = 4). The island keeps part of that output through the finite OTA
gain (the memory of 0.42 a cycle of the preamplifier notes), so FLUSH ends
at -54 mV instead of about +11 mV, and SENSE, which keeps 0.42 of FLUSH,
reads a fuse 1.5 mV above the trip as intact. After an intact fuse the
inputs have settled to about 1 mV before the reset ends, and the same fuse
reads blown. The clamp gate line moves by 4 mV after an open fuse and by
18 mV for a few ns after an intact one, and is within 1 mV of its final
value when FLUSH samples.

The trip is therefore set by how far the fuse node and the tap still move
when the reset ends, more than by their error when SENSE samples them. A
second FLUSH cycle would keep 0.42 x 0.42 of the first one's -100 mV in
SENSE, an estimated 1.5 mV at the fuse node, and was not run. A second SETTLE
period moves the reset release to 62.5 ns after the change, where the
inputs move by about 3 mV during the FLUSH reset phase after an open fuse
and the tap has settled to 0.4 mV.

## 5 Change and its cost

SETTLE now lasts two periods (state SETTLE_END in rtl/krimar_seq.sv, with
amp_rst_n low in both). Each read and margin step takes five periods in
place of four, which adds one period to the latency of data and three to
that of pass in a margin read. The runs of section 3 used the sequencer as
it was before its mode register (sequencer notes, section 2), with one
state added, and the whole-path decks of that time, which released the
reset at 275 ns. The sequencer as it stands has both changes: the new state
takes a spare code of the three state bits, so it keeps 20 flip-flops, and
it synthesises to 908 transistors. The CI row's deck drives the analog path
alone and does not depend on either. `make history-path` with
HISTORY_BENCHES=history_path on the sequencer as it stands (commit a41ecef)
gave the same trips as section 3: 0.075 and 0.075 mV at tt, -0.025 and
-0.175 mV at ff_hot (history 0.00 and 0.15 mV), in 2,150 s of CPU for both
corners.

The rows below come from runs of `.ci/run` on a clean clone of commit
9a441f6, which holds the two-period SETTLE and the mode register, against
the CI run on commit 24dc2d5.

| Row | Before | After | Limit |
|---|---|---|---|
| read_latency (ns), four corners | 324.3 to 324.7 | 374.4 to 374.8 | at most 400 |
| margin_pass_latency, four corners | 1 | 1 | at least 1 |
| read_normal_tap, four corners | 1 | 1 | at least 1 |

The offset bench drives the analog path on its own schedule, which holds
the reset for one period from a settled operating point (bench notes,
section 2), so the change does not reach it, and no analog netlist changed.
The sequencer testbench, with its latency, spacing and reset-length checks
moved to the five-period step, passes all 8460 checks, and the reset test
finds all 1496 output bits known.

The longer read lengthens the whole-path decks: read to 1.84 us, taps to
4.54 us, margin to 6.29 us, latency to 1.59 us and supply to 1.31 us, where
they would have run 1.64, 3.69, 5.09, 1.39 and 1.11 us with four-period
reads from the same start. The bench notes, section 5, give their CPU time.
The second SETTLE period is needed where the fuse may have changed, which is
the first step of a read; giving it to that step alone would save two
periods of each margin read (0.6 us of the margin deck) at the cost of one
more condition in the sequencer, and was not done.

## 6 Open items

- The margin-step decks ran after the change at tt only, and not before
  it, nor at ff_hot.
- The row has about one step of margin at ff_hot. No waveforms were taken
  after the change; the remaining input movement after an open fuse, set
  by the iread pin's slew from the bench rail and the ladder's recovery from
  the bleeder current, is the likely rest of the history.
