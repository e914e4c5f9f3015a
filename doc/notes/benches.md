# Bench notes

## 1 Whole-path benches

The read, taps, margin, latency and supply decks are typed out by
`scripts/gen_benches.py` from read schedules, so that the pin, fuse and
expected-bit waveforms of one deck always agree. Each deck starts at power-up
(the IP supply ramps in 20 ns), holds rst_n low until 275 ns, and counts its
first read. The fuse is a set of bench resistors with tc1 = 3.1e-3 /K behind
ideal switches, so one transient can apply fuses in both orders. A second
ladder fed by an ideal 20 uA gives R_ref at the run's corner and temperature
from an operating point before the transient, and the fuse values are set
from it. These decks draw no mismatch, so that ladder equals the one in the
read path.

| Deck | Reads | Simulated time | Post script |
|---|---|---|---|
| read | 0.9, 1.1, 0.9 of R_ref on the normal tap, then 1.1 from a one-period read_en pulse | 2.1 us | `meas.reads --reads 4` |
| taps | 0.9, 1.1, 0.9 of the tap ratio, open, intact, back to back on each of the three taps | 4.1 us | `meas.reads --reads 15` |
| margin | margin reads back to back: 0.9, 1.1, 0.9 of the low tap ratio, 0.9, 1.1, 0.9 of the high tap ratio, open, intact | 5.5 us | `meas.margin --reads 8` |
| latency | single read of 1.1 R_ref, then a margin read of 1.1 times the high tap ratio, read_en rising 1 ns after a clk edge | 1.9 us | `meas.latency --reads 2`, then `meas.reads` on the pass bit |
| supply | continuous reads; average over 16 periods (four reads) | 1.7 us | `meas.supply` |

A deck with margin reads also carries the expected pass bit, which is high
when the normal, low and high taps give the same bit. The data bit of a
margin read is that of the normal tap. In the margin deck the pass bit
takes both values, and meas.margin counts a read right only when its data
bit on data_valid and its pass bit on the next pass_valid both match. The
margin read of the latency deck is expected to pass, so its pass bit must
leave its reset level, and the latency bench prints that check as
pass_correct.

## 2 Offset bench

The offset bench drives the analog path (krimar_core) without the sequencer
and finds the trip point of one mismatch sample by bisection on the fuse
resistor. The figure is I_read (R_trip - R_ref), referred to the fuse node.

R_ref of the sample comes from one operating point with the legs on and the
fuse at 4 kOhm. The bleeder adds (V_F - V_S) / R_b at the normal tap, with
R_b = 4 R_ref, so R_ref = (5 V_S - V_F) / (4 I_ref), and I_read is taken
from the same point. At the operating point the preamplifier draws no charge
from the tap. In a transient, R_ref computed from the same nodes moves by a
few tenths of a percent with the sampling switches, so a value read there
depends on the instant.

Each read is one transient, as the sequencer runs a read long after
power-up, with the times below. The leg source carries a dc value that
turns the legs on for the R_ref operating point, and each transient starts
from the operating point at the time-zero values of its sources: supply up,
legs off, preamplifier in reset.

| Time (ns) | Event |
|---|---|
| 0 | operating point, legs off, preamplifier in reset |
| 20 | legs on (leg_en rises) |
| 100 to 150 | SETTLE, amp_rst_n low from the start, released at 150 ns |
| 150 to 200 | FLUSH |
| 200 to 250 | SENSE, cds_en rises at 225 ns |
| 250 | strobe (lclk rises) |
| 260 | cmp_q taken, end of the transient |

The sequencer turns the legs on two or more periods before SETTLE. Here they
come on 80 ns before it, so the bench gives a read less time to settle than
the sequencer does.

The bisection first spans plus and minus 1.6 mV at the fuse node around
R_ref, in four reads, which leave a final step of 0.2 mV. When all four
reads fall on one side, the trip point lies beyond 1.4 mV there, and four
more reads search from 1.4 to 4.6 mV on that side to the same step, so a
sample takes four reads, or eight when its offset lies beyond 1.4 mV. The
figure is the middle of the last interval. When the interval still touches
the outer limit, the trip point lies beyond 4.6 mV, and the bench prints an
ngspice error and no figure, so the run is voided. tests/test_offset_search.py
runs the control section of the deck on a stand-in circuit with known trip
points on both sides, inside and beyond 1.4 mV and beyond the range. On
seeds 1 to 8 at the four corners, with the extracted preamplifier, this
search gave the same 32 figures as the earlier five reads over plus and
minus 3.2 mV, in 45 to 52 s a sample with eight runs at a time on the
8 cores (`signoff sim`, outside CI). The bench uses reltol = 1e-3 and KLU, as the other whole-path benches do.

The bench it replaced took R_ref in the transient at the end of FLUSH, spent
its first read on a nominal 4 kOhm fuse to find it, and bisected plus and
minus 10 % in seven more reads (0.13 mV steps). Its reads ran to 320 ns,
with the legs on at 100 ns, the reset released at 200 ns and the strobe at
300 ns. Both benches were run with `signoff sim signoff/krimar.toml offset
--corner tt --samples 5` on the same schematic netlists (seeds 1 to 5, one
thread a run) on a shared 8-core machine, the old one from a copy of its
deck under another bench name. The CPU times below are the run times of
single-thread runs. The CI run of the old bench took 88 s a sample on an
idle machine.

| Seed | Old offset (mV) | New offset (mV) | Old R_ref (Ohm) | New R_ref (Ohm) | Old CPU (s) | New CPU (s) |
|---|---|---|---|---|---|---|
| 1 | 0.529 | 0.70 | 4009.5 | 4005.9 | 187 | 95 |
| 2 | 0.773 | 0.90 | 4002.8 | 3999.0 | 194 | 103 |
| 3 | 0.891 | 1.10 | 4013.4 | 4008.4 | 230 | 98 |
| 4 | 0.523 | 0.70 | 4013.7 | 4008.1 | 217 | 93 |
| 5 | 1.131 | 1.30 | 4008.7 | 4002.0 | 195 | 95 |
| mean | 0.769 | 0.94 | | | 203 | 97 |

The new bench reads 0.13 to 0.21 mV higher. R_ref from the operating point
is 3.6 to 6.7 Ohm lower than the old transient value, which accounts for
0.07 to 0.13 mV, and the rest is within the steps of the two benches. A
version with the reset released at 100 ns and the strobe at 200 ns read
seed 5 at 1.3 mV, against 1.1 mV with the old timing and with the timing
above (an earlier preamplifier netlist, with 22 dummy capacitors), so the
later release was kept. A change in the device count of a cell moves the
mismatch draws, so offsets of the same seed compare only on one netlist.
The new bench also ran seeds 1 and 2 at the other corners on the same
netlist, at 98 s a sample: 0.7 and 2.1 mV at ss_cold, -0.1 and 0.1 mV at
ff_hot, 0.7 and 0.9 mV at ff_hot_rwcs.

## 3 Failures met

- The first whole-path decks wrote PWL times with four significant digits, so
  two steps 0.2 ns apart past 1 us printed as the same time. The generator now
  writes times in ns with three decimals and refuses a step that lands on the
  ramp before it.
- The read deck (schematic netlists, tt, `signoff sim`) took 590 s of CPU for 2.1 us at reltol = 1e-4 with SPARSE.
  With gear integration, reltol = 1e-3 and KLU it takes about 300 s. The
  offset bench, whose decision is a few mV at the latch input, kept
  reltol = 1e-4 until it was compared on the extracted preamplifier
  (seeds 1 to 8 at tt and ss_cold, `signoff sim` and copies of its decks
  with the deck's reltol at 1e-3): 15 of the 16 samples gave the same
  figure, ss_cold sample 1 gave 0.7 mV against 0.5 mV, one step of the
  bisection, and a sample took 55 to 90 s against 100 to 140 s with the
  same load on the machine. The bench now uses reltol = 1e-3.
- A value echoed after `tran` was taken from the transient plot and was not
  found. R_ref is now echoed right after the operating point that makes it.
- The first rewrite of the stability bench, which breaks the loops at the
  preamplifier's pins, gave 464 degrees for the CMFB loop. The DC drive of
  the CMFB node entered on the gate side of the probe, so its own loop
  (gain 100 through 1 MH) stayed closed and resonated near 35 kHz. Each DC
  drive now reads and feeds its loop on the two sides of the probe.
- An operating point of the whole analog path with the supply up needs
  source stepping and takes 4 to 7 s, a third of a read, so the offset bench
  takes one for R_ref and starts every read from power-up.
- In the first sign-off run on the extracted preamplifier, ss_cold sample
  29 of the offset bench stopped with timestep too small at the cascode
  node of the bench read source (xi_read.ncas), 19 ns into its fourth read,
  near the end of the supply ramp, so the offset row could not be judged.
  With a largest step of 0.5 ns in place of 1 ns that sample ran through
  (-0.3 mV) and five others gave the same figures as before, but sample 9
  at ss_cold then stopped the same way, so the step went back to 1 ns.
  The cause was the supply ramp: each transient began at an operating point
  with the IP supply at 0 V and the bench currents, on their own supply,
  forced into the unpowered path; the cascode gate of a bench source, a
  node of a few fF held by a weak diode at ss_cold (0.08 V above ground),
  was kicked as the leg pin swung at the end of the ramp. A read comes long
  after power-up, so the IP supply is now up from the start and each read
  begins at the operating point with the legs off. Sample 29 at ss_cold then
  runs through and gives -0.3 mV, the figure of the 0.5 ns run.
  Without KLU the operating point of sample 29 fell on a false solution with
  almost no read current. In the CI run on commit 8c71d32 all 120 samples
  ran through.

## 4 Cost of a simulated microsecond

The runs below are copies of the decks of the CI run on commit 48071c3,
rerun by hand with ngspice's `rusage all` on this machine. Device
evaluation takes nine tenths of the time, so the cost follows the device
count and the number of Newton iterations.

| Deck | Time points | Iterations | Equations | Analysis time | Load time |
|---|---|---|---|---|---|
| read, tt, first 400 ns | 1412 (302 rejected) | 6277 | 5193 | 87 s | 78 s |
| offset, tt sample 1, operating point and 4 reads | 3880 (820 rejected) | 18128 | 1373 | 45 s | 40 s |

An iteration costs 12 ms with the sequencer and 2.2 ms without it. The
sequencer of that commit is 1066 kit transistors, 768 of them in its 24 flip-flops, about
two thirds of the devices of a whole-path bench. Within a read the time
points fall at 5 a nanosecond between clock edges, where the largest step
of 1 ns holds, and at about 47 around each of the two clk edges of a
period, where the phases switch one after another.

The changes below were tried on the same copies. None is taken.

| Change | Time | Figures |
|---|---|---|
| method=trap | read: 800 ns in 89 s against 170 s; offset: 35 to 50 s a sample | the read deck stopped with timestep too small at 500 ns (xi_read.ncas); 16 offset samples (4 a corner) gave the CI figures |
| chgtol = 1e-13 | half the time points; 400 ns of the read deck in 40 s against 87 s | 8 offset samples at ff_hot and ff_hot_rwcs all moved, by up to 2.4 mV |
| largest step 2.5 ns (offset), 2 ns (read) | offset 52 to 58 s a sample, no gain | one offset sample moved by 0.2 mV; the read deck stopped with timestep too small at 9 ns |
| trtol = 10 | 12 % fewer time points on the read deck | not compared |
| abstol = 1e-8, vntol = 1e-4 | 9 % fewer iterations | not compared |
| itl4 = 6 or 25 | no change | same iterations |

The wall time of CI is set by two runs in a row. signoff starts the runs
in the order of the rows of the locked limits, so the 120 offset samples
hold all 8 cores for about 13 minutes (52 s a sample, 4 reads of 260 ns,
the fewest that reach 0.2 mV over plus and minus 1.6 mV). The margin bench
starts after them and takes 19 to 22 minutes for its 8 margin reads of
600 ns, the table of the margin-read row, back to back. Together with the
build, the drawn preamplifier's sign-off and the tests, CI takes 33 to
39 minutes, against its aim of 30. The aim stays on the pending list.
