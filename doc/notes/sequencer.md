# Sequencer notes

## 1 States

The sequencer, `rtl/krimar_seq.sv`, is a Moore machine on the rising clk
edge. Its outputs to the analog path are registered, and the decision of the
latch is taken on the falling edge half a period after the strobe.

| State | Length | What happens |
|---|---|---|
| IDLE | | legs off unless read_en or busy is high |
| SETTLE | 1 period | taps switched, preamplifier held in reset (amp_rst_n low) |
| FLUSH | 1 period | one CDS cycle on the new inputs |
| SENSE | 1 period | the sensing CDS cycle; cds_en rises at its falling edge |
| CAPTURE | 1 period | lclk strobes at its rising edge; cmp_q is taken at its falling edge |

A single read is SETTLE, FLUSH, SENSE and CAPTURE, after two periods of
read_en synchroniser. A margin read runs the same four states on the normal
tap (which gives data and data_valid), then on the low and on the high tap,
and raises pass and pass_valid in the last CAPTURE. If the synchronised
read_en is still high at the end of the last CAPTURE, the next read starts
with SETTLE.

## 2 Timing

The figures below follow from the state sequence. The latency bench measured
324.3 to 324.7 ns from read_en to data_valid over the four corners, in both
modes, on the schematic netlists with the sequencer as transistors (CI run of
`signoff run signoff/krimar.toml`).

| Figure | Periods | At 20 MHz |
|---|---|---|
| read_en to data_valid, worst enable phase | 6.5 | 325 ns |
| read_en to pass_valid, margin read, worst phase | 14.5 | 725 ns |
| back-to-back single reads | 4 | 200 ns |
| legs on before the SENSE phase that samples | at least 4 | 200 ns |

## 3 Failures met

- A fuse read open and then intact on the low tap read 1 in the taps bench at
  tt. The open fuse drove the preamplifier into saturation, which leaves charge
  on the summing nodes; a capacitive reset sheds it only through the hold
  capacitor precharge, by about 0.84 a cycle, so one FLUSH cycle did not clear
  it. The sequencer now holds the preamplifier in reset for the SETTLE cycle
  of every read and margin step (output amp_rst_n), and margin steps start
  with SETTLE as well. A margin read takes two periods more for pass.
- busy was the OR of read_meta, read_sync and active. On a one-period read_en
  pulse, read_meta falls as read_sync rises on one edge, and read_sync falls
  as active rises on the next, so busy, and leg_en with it, could dip for a
  gate delay (sequencer testbench, pulse cases). busy is now a register fed
  with the next values of the three, so it keeps its timing and cannot dip.
  The sequencer has 25 flip-flops in place of 24.
