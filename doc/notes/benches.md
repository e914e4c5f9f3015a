# Bench notes

## 1 Whole-path benches

The read, taps, latency and supply decks are typed out by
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
| latency | single read, then margin read, read_en rising 1 ns after a clk edge | 1.9 us | `meas.latency --reads 2` |
| supply | continuous reads; average over 16 periods (four reads) | 1.7 us | `meas.supply` |

## 2 Offset bench

The offset bench drives the analog path (krimar_core) without the sequencer.
It measures R_ref of its own mismatch sample from two operating points, the
second with the fuse at the first estimate, so that the bleeder carries no
current and the normal tap carries I_ref alone. It then bisects the trip ratio
over plus and minus 10 % in seven reads (0.16 % or 0.13 mV steps). Every read
starts with the legs off, releases the preamplifier's reset, runs three flush
cycles and strobes at the end of SENSE, with cds_en high from mid-SENSE to
mid-CAPTURE as the sequencer gives it. The figure is
I_read (R_trip - R_ref), referred to the fuse node.

## 3 Failures met

- The first whole-path decks wrote PWL times with four significant digits, so
  two steps 0.2 ns apart past 1 us printed as the same time. The generator now
  writes times in ns with three decimals and refuses a step that lands on the
  ramp before it.
- The read deck (schematic netlists, tt, `signoff sim`) took 590 s of CPU for 2.1 us at reltol = 1e-4 with SPARSE.
  With gear integration, reltol = 1e-3 and KLU it takes about 300 s. The
  offset bench, whose decision is a few mV at the latch input, keeps
  reltol = 1e-4.
- A value echoed after `tran` was taken from the transient plot and was not
  found. R_ref is now echoed right after the operating point that makes it.
