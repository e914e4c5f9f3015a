# Bench notes

## 1 Whole-path benches

The read, taps, margin, latency and supply decks are typed out by
`scripts/gen_benches.py` from read schedules, so that the pin, fuse and
expected-bit waveforms of one deck always agree. Each deck starts at power-up
(the IP supply ramps in 20 ns), holds rst_n low until 25 ns, raises read_en
at 110 ns, the earliest that the reset synchroniser allows, and counts its
first read, whose preamplifier reset ends at 350 ns, 50 ns after the
release of the stability bench's cm_settled row. Each deck ends 10 ns after the valid pulse of its
last read. The fuse is a set of bench resistors with tc1 = 3.1e-3 /K behind
ideal switches, so one transient can apply fuses in both orders. A second
ladder fed by an ideal 20 uA gives R_ref at the run's corner and temperature
from an operating point before the transient, and the fuse values are set
from it. These decks draw no mismatch, so that ladder equals the one in the
read path.

| Deck | Reads | Simulated time | Post script |
|---|---|---|---|
| read | 0.9, 1.1, 0.9 of R_ref on the normal tap, then 1.1 from a one-period read_en pulse | 1.84 us | `meas.reads --reads 4` |
| taps | 0.9, 1.1, 0.9 of the tap ratio, open, intact, back to back on each of the three taps | 4.54 us | `meas.reads --reads 15` |
| margin | margin reads back to back: 0.9, 1.1, 0.9 of the low tap ratio, 0.9, 1.1, 0.9 of the high tap ratio, open, intact | 6.29 us | `meas.margin --reads 8` |
| latency | single read of 1.1 R_ref, then a margin read of 1.1 times the high tap ratio, read_en rising 1 ns after a clk edge | 1.59 us | `meas.latency --reads 2`, then `meas.reads` on the pass bit |
| supply | continuous reads; average over 20 periods (four reads) | 1.31 us | `meas.supply` |

The read-history decks (history, and history_path with its low and high
margin-step variants) are typed out by `scripts/gen_history.py` from the
same step timing, and search trips by bisection inside one transient; the
read-history notes describe them.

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
fuse at 4 kOhm, on the ladder node of the normal tap (xladder.ladder4), which
lies below the tap switch. The bleeder current (V_F - V_S) / R_b flows down
the same four units, and R_b = 4 R_ref, so

    R_ref = (V_4 - (V_F - V_S) / 4) / I_ref.

I_read is taken from the same point. The model's trip bench takes R_ref the
same way. On ff_hot sample 1 this estimate gives 3679.2 Ohm at once, where
the fuse brought to the level of S in eight steps converges to 3679.0  Ohm.
The estimates used before are both high there: (5 V_S - V_F) / (4 I_ref),
which takes the tap node and so includes the switch's drop, gives
3695.4 Ohm (0.33 mV at the fuse node), and three steps of the fuse toward S
followed by V_4 / I_ref, as the trip bench did, gives 3685.9 Ohm (0.14 mV).

Each read is one transient from an operating point with the legs on, the
preamplifier in reset (amp_rst_n low) and clk high, which is the state of
SETTLE in a read whose legs came on two or more periods earlier, as the
sequencer turns them on. The sequencer holds the reset for two periods;
from the operating point the bench holds it for one, which reaches the
same state at the release (below). The times are below.

| Time (ns) | Event |
|---|---|
| 0 | operating point: legs on, preamplifier in reset, clk high |
| 0 to 50 | one clock period with the reset held, standing for the sequencer's two SETTLE periods |
| 50 | clk rises and the reset is released |
| 50 to 100 | FLUSH |
| 100 to 150 | SENSE, cds_en rises at 125 ns |
| 150 | strobe (lclk rises) |
| 160 | cmp_q taken, end of the transient |

The clocked SETTLE period is needed. Three variants of the read were run on
ff_hot sample 1 at fuse-node inputs of -0.3, -0.1 and +0.1 mV, taking the
preamplifier's differential output just before the strobe: the read above,
the earlier read (legs off at the operating point, on at 20 ns, reset
released at 150 ns), and a read whose reset is released at the operating
point while phi1 is already on. The first two give the same gain (6.39 and
6.40 at the preamplifier output per mV at the fuse node) and differ by
0.05 mV referred to the fuse node. The third gives 7.27, 14 % more, and
trips about 0.1 mV higher. A read that holds the legs on for three reset
periods before the release differs from the read above by 0.04 mV. With
clk low at the operating point, ss_cold sample 1 found no operating point
at two of seven fuse values, so the point is taken with clk high.

The bisection first spans plus and minus 1.6 mV at the fuse node around
R_ref, in four reads, which leave a final step of 0.2 mV. When all four
reads fall on one side, the trip point lies beyond 1.4 mV there, and four
more reads search from 1.4 to 4.6 mV on that side to the same step, so a
sample takes four reads, or eight when its offset lies beyond 1.4 mV. The
figure is the middle of the last interval. When the interval still touches
the outer limit, the trip point lies beyond 4.6 mV, and the bench prints an
ngspice error and no figure, so the run is voided. tests/test_offset_search.py
runs the control section of the deck on a resistive stand-in with a bleeder
and a tap switch, whose R_ref is 4.1 kOhm, with known trip points on both
sides, inside and beyond 1.4 mV and beyond the range; it also checks R_ref
to 0.05 Ohm, which the tap-node estimate misses by 3.5 Ohm. The bench uses
reltol = 1e-3 and KLU, as the other whole-path benches do.

The table below compares the bench with the one it replaced on seeds 1 to 4
at each corner (`signoff sim signoff/krimar.toml offset --samples 4`, the
same extracted preamplifier and schematic netlists, one thread a run, both
on this 8-core machine while other runs shared it). The trip resistance
R_trip = R_ref + offset / I_read is the quantity that the read decides; the
offset figure also moves with R_ref, by -0.22 mV at ss_cold, +0.32 mV at
ff_hot and -0.41 mV at ff_hot_rwcs. At tt the figures are equal and the
trip resistances agree within 0.3 Ohm. At ff_hot they agree within 4 Ohm.
At ss_cold three of four, and at ff_hot_rwcs two of four, new trips lie one
step (10 to 11.4 Ohm, about 0.2 mV) higher. Two bisections on grids 11 or
20 Ohm apart give that only when the trip itself rose by at least 1 Ohm, so
the new read trips slightly higher there. The earlier read turned the legs
on 130 ns before FLUSH from an operating point with them off, while the new
one starts with the fuse node settled, as in a read whose legs came on two
or more periods before SETTLE.

| Corner, seed | Old R_ref (Ohm) | Old offset (mV) | New R_ref (Ohm) | New offset (mV) | R_trip new - old (Ohm) |
|---|---|---|---|---|---|
| tt, 1 | 4005.9 | 0.3 | 4006.1 | 0.3 | +0.2 |
| tt, 2 | 3999.0 | 0.5 | 3998.9 | 0.5 | -0.1 |
| tt, 3 | 4008.4 | -0.3 | 4008.7 | -0.3 | +0.3 |
| tt, 4 | 4008.1 | 0.7 | 4008.3 | 0.7 | +0.3 |
| ss_cold, 1 | 4350.5 | 0.5 | 4361.8 | 0.5 | +11.3 |
| ss_cold, 2 | 4342.9 | 0.7 | 4354.1 | 0.7 | +11.1 |
| ss_cold, 3 | 4353.1 | 0.3 | 4364.6 | 0.1 | +1.4 |
| ss_cold, 4 | 4352.9 | 1.3 | 4364.2 | 1.3 | +11.4 |
| ff_hot, 1 | 3695.3 | -0.5 | 3679.2 | -0.1 | +3.9 |
| ff_hot, 2 | 3689.0 | -0.3 | 3672.4 | 0.1 | +3.4 |
| ff_hot, 3 | 3697.6 | -1.3 | 3681.6 | -0.9 | +4.0 |
| ff_hot, 4 | 3697.2 | -0.1 | 3681.2 | 0.3 | +4.0 |
| ff_hot_rwcs, 1 | 4457.4 | 0.3 | 4477.7 | 0.1 | +10.3 |
| ff_hot_rwcs, 2 | 4449.7 | 0.5 | 4469.8 | 0.3 | +10.1 |
| ff_hot_rwcs, 3 | 4460.0 | -0.5 | 4480.6 | -0.9 | +0.5 |
| ff_hot_rwcs, 4 | 4459.8 | 0.7 | 4480.3 | 0.3 | +0.4 |

The 16 old runs took 57.9 s of CPU a sample at tt (4 samples, 231.7 s)
and 58.8 s at the other corners (12 samples, 705.2 s); the 16 new runs took
37.8 s a sample (605.5 s). A rusage profile of tt sample 1 gives one
operating point in about 1 s and 430 iterations, and each read of 160 ns in
7 to 8 s and about 2,700 iterations, against 18,128 iterations for a whole
old sample. The read's cost lies in its six clock edges, not in its length:
a read that started half a period later took 1 % fewer iterations.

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

- In a sign-off run of the bench of section 2 on a clean clone of commit
  9a441f6, ss_cold sample 10 stopped with timestep too small at iread_m,
  4 ns after the strobe of its first read. The transient's last point then
  held a wrong decision (1 where the finished read gives 0), so the sample
  would have read -0.1 mV in place of 0.3 mV; signoff voided it. The source
  side of each bench ammeter held only the drain junction of the bench
  source. With 10 fF of output wiring on iread_m and iref_m the sample runs
  through and reads 0.3 mV, as it does with a largest step of 0.5 ns, and
  ss_cold samples 1 to 12 and samples 1 to 4 at the other corners give the
  same figures as without it.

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
| trtol = 10, offset bench of section 2 | 470 s against 606 s for 16 samples | 15 of 16 figures equal; ff_hot sample 2 moved by one step (0.1 to 0.3 mV), so it is not taken |

The wall time of CI is set by two runs in a row. signoff starts the runs
in the order of the rows of the locked limits, so the 120 offset samples
hold all 8 cores for about 13 minutes (52 s a sample, 4 reads of 260 ns,
the fewest that reach 0.2 mV over plus and minus 1.6 mV). The margin bench
starts after them and takes 19 to 22 minutes for its 8 margin reads of
600 ns, the table of the margin-read row, back to back. Together with the
build, the drawn preamplifier's sign-off and the tests, CI takes 33 to
39 minutes, against its aim of 30. The aim stays on the pending list.

## 5 CPU time of the changed benches, old and new

Every bench that changed was run once at tt (clock_phases at ss_cold, where
its operating point is hardest) on this 8-core machine, the old one from a
clone of commit 8efd684 and the new one from the working tree, started
together so that both saw the same load of 10 to 13 runs. The figure is the
user CPU time of `signoff sim` and its ngspice run (`/usr/bin/time`), which
includes the extraction of the preamplifier. The offset figures are from
the 16-sample runs of section 2.

| Bench | Old (s) | New (s) | Change | What changed | Figures |
|---|---|---|---|---|---|
| offset, one sample | 57.9 | 37.8 | -35 % | reads from an operating point with the legs on, 160 ns a read against 260 ns; R_ref from one operating point | equal at tt; section 2 |
| model | 171.4 | 124.5 | -27 % | trip reads as in the offset bench | trip_ratio_error_pct 0.5206 both; transistor_high one step apart (1.5012 against 1.4988) |
| read | 487.9 | 362.3 | -26 % | reset released at 25 ns and first slot two periods after power-up (a first read whose reset ends 50 ns after that of the stability bench's cm_settled row), deck ends after the last valid pulse, smaller sequencer; 5-period reads | correct_fraction 1 both |
| latency | 430.4 | 311.3 | -28 % | as read | read_ns 374.5 against 324.4, the second SETTLE period (read-history notes); pass_correct 1 both |
| supply | 399.3 | 252.7 | -37 % | as read, window of four reads (1000 ns against 800 ns) | 117.1 uA against 120.4 uA |
| taps | 929.3 | 863.2 | -7 % | as read; the deck runs 4.5 us against 4.1 us | correct_fraction 1 both |
| margin | 1216.0 | 1166.0 | -4 % | as read; the deck runs 6.3 us against 5.5 us | correct_fraction 1 both |
| clock_phases, 4 samples | 14.4 | 18.8 | +31 % | two periods, edges measured in the second | worst figures within 1 ps (clock generator notes) |
| sequencer | 1.4 | 1.5 | | 8460 checks against 1174 | pass_fraction 1 both |

The whole-path benches carry the synthesised sequencer, now 886
transistors in 20 flip-flops against 1112 in 25 (sequencer notes), about
nine tenths of whole-deck device count of before. The read-history mend adds
a period to every read step, so the taps and margin decks simulate 10 and
14 % longer than before and keep only a small part of the saving.

`signoff/krimar.toml` runs, from the rows: offset 120 samples, read and
latency at four corners, margin, taps and supply at tt, model at four
corners, and the short benches. Taking the tt figures above for every
corner, the old benches cost about 15,100 s of CPU and the new ones about
11,700 s, with the rows added since (read_history,
amplify-phase margins, read noise) included: 23 % less. The printed CPU
time of `.ci/run` is in the README, section 6. The levers that are left
either move a figure or change a read (section 4), so the aim of a third
less stays open on the pending list (ci_cpu).

