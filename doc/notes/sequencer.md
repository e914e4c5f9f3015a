# Sequencer notes

## 1 States

The sequencer, `rtl/krimar_seq.sv`, is a Moore machine on the rising clk
edge. Its outputs to the analog path are registered, and the decision of the
latch is taken on the falling edge half a period after the strobe.

| State | Code | Length | What happens |
|---|---|---|---|
| RESET | 000 | until the first edge after reset release | preamplifier held in reset, legs off |
| IDLE | 001 | | legs off unless read_en or busy is high |
| SETTLE | 010 | 1 period | taps switched, preamplifier held in reset (amp_rst_n low) |
| SETTLE_END | 110 | 1 period | preamplifier still held in reset |
| FLUSH | 011 | 1 period | one CDS cycle on the new inputs |
| SENSE | 111 | 1 period | the sensing CDS cycle; cds_en rises at its falling edge |
| CAPTURE | 101 | 1 period | lclk strobes at its rising edge; cmp_q is taken at its falling edge |

The low bit of the state code is amp_rst_n, so the preamplifier reset comes
from a flip-flop with no gate behind it. A single read is SETTLE, SETTLE_END,
FLUSH, SENSE and CAPTURE (five periods), after two periods of read_en
synchroniser. SETTLE lasts two periods so that the inputs have settled from
the fuse read before when the reset ends (read-history notes). A margin read
runs the same five states on the normal tap (which gives data and data_valid),
then on the low and on the high tap, and raises pass and pass_valid in the
last CAPTURE. If the synchronised read_en is still high at the end of the
last CAPTURE, the next read starts with SETTLE.

## 2 Read mode and taps

margin_en and tap_sel pass through the mode register, two flip-flops that
take the pins on every rising edge. A read takes its taps and its margin
flag from this register on the edge that enters SETTLE, so the pins are
taken on the rising edge one period before the read starts. The codes of the
register are listed below.

| Mode | Pins | Taps of the read |
|---|---|---|
| 00 | margin_en low, tap_sel 00 or 11 | normal |
| 01 | margin_en low, tap_sel 01 | low |
| 10 | margin_en low, tap_sel 10 | high |
| 11 | margin_en high | normal, then low, then high |

A pin that moves at the sampling edge can leave each bit of the register
old or new, or hold one metastable for part of the period, but every code is
a whole mode. The tap flip-flops therefore load a decoded tap from settled
flops, and the taps stay one-hot in every state whatever the pins do. A
margin step loads the taps by shifting them (normal to low, low to high), so
the taps themselves count the steps of a margin read.

The pin rule changes by one period. tap_sel and margin_en are taken one
period before the read starts, which is the second rising edge after read_en
rises, one to two periods after it, in place of the third edge. They must be
held from before that edge until busy falls. The read-enable to data latency
is unchanged. Every whole-path bench sets the pins 5 ns before read_en rises,
so all of them keep the new rule.

## 3 Timing

The figures below follow from the state sequence. With one SETTLE period
the latency bench measured 324.3 to 324.7 ns from read_en to data_valid over
the four corners, in both modes, on the schematic netlists with the
sequencer as transistors (CI run on commit 24dc2d5), and 324.5 ns at tt with
the smaller netlist of section 5. With two SETTLE periods and the mode
register it measured 374.4 to 374.8 ns over the four corners (extracted
preamplifier, other blocks schematic, `signoff sim signoff/krimar.toml
latency` runs of `.ci/run` on a clean clone of commit 9a441f6).

| Figure | Periods | At 20 MHz |
|---|---|---|
| read_en to data_valid, worst enable phase | 7.5 | 375 ns |
| read_en to pass_valid, margin read, worst phase | 17.5 | 875 ns |
| back-to-back single reads | 5 | 250 ns |
| legs on before the SENSE phase that samples | at least 5 | 250 ns |

## 4 Testbench

The sequencer testbench runs the RTL around the real-number model of the
analog path. Besides the reads that keep the pin rules (every tap_sel code,
margin reads, enable phases, back-to-back reads and reset in the middle of a
read), it moves the pins while busy is high in the cases below.

| Case | Scenarios | What moves |
|---|---|---|
| edge_tap, edge_margin_on | 96 | tap_sel 01 to 10, or margin_en rising, near each of the 16 clock edges of a single read |
| edge_margin_off | 108 | margin_en falling and tap_sel 00 to 01, near each of the 36 edges of a margin read |
| edge_enable, edge_enable_margin | 140 | a second one-period read_en pulse near each edge from the third half-period to the last edge at which busy is high |
| scrambled | 48 | both pins set at random near every edge while read_en is held for 1 to 34 periods |

Near an edge means 0.1 ns before it, at it or 0.1 ns after it. A pin moved
at the edge is set by a nonblocking assignment, which the flip-flops of a
zero-delay simulation see after the edge. The testbench keeps the pins that
each rising edge sampled and derives the expected reads from the pin rules
alone. A read starts at an edge where read_en of two edges before is high
and the sequencer is idle or leaves the last CAPTURE of a read, and it takes
the mode of the edge before.

Every scenario is judged on the checks below.

| Check | Expected |
|---|---|
| taps | one-hot 10 ps after every rising and falling edge, and moved only on a rising edge where amp_rst_n falls, or in reset |
| reads | as many data_valid pulses, pass_valid pulses and strobes as predicted, and the predicted tap at each strobe |
| results | data and pass as the model gives them for the predicted taps |
| pulse times | data_valid 4.5 periods and pass_valid 14.5 periods after the SETTLE edge of their read, each one period wide |
| drive | the reset two periods long, ending two periods before each strobe, and the legs on for five periods ahead of it |
| rest | busy falls once, and every output is back at rest afterwards |

The bench makes 8460 checks with the two-period SETTLE (7483 with one). Two bits of a register splitting across an
edge is a timing effect that a zero-delay simulation cannot show, so the
bench holds the design to the pin timing instead. The RTL before the mode
register took the pins on the edge that enters SETTLE and fails 242 checks
of this bench (a pin moved between the second and the third edge after
read_en, and the scrambled cases). The planted tap decode fault fails 310.

## 5 Synthesised netlist

The whole-path transistor benches carry the synthesised sequencer as kit
transistors, so its size sets most of their run time. The registers before
and after the reduction are compared below. Before, Yosys re-encoded the
state and the margin step one-hot, and merged the normal-tap sample with data.

| Register | Before | After | Change |
|---|---|---|---|
| reset and read_en synchronisers | 4 | 4 | |
| mode register | | 2 | added for the one-hot taps |
| state | 5 | 3 | hand-coded, not re-encoded; amp_rst_n is its low bit |
| margin step | 3 | | counted by the taps |
| margin, taps | 4 | 4 | |
| active | 1 | | equal to a state other than IDLE |
| amp_rst_n | 1 | | a state bit |
| busy | 1 | 1 | registered from the next state, written once |
| cds_en, data, data_valid, pass, pass_valid, low-tap sample | 6 | 6 | cmp_q taken where cds_en falls |

The synthesis script maps for area and keeps one clock inverter for the
falling-edge flip-flops, in place of one for each. The netlist sizes below
count the cells of `build/logic/krimar_seq.spice` times the transistors of
each cell in the kit's standard-cell netlist.

| Netlist | Cells | Flip-flops | Transistors | Whole latency deck, devices |
|---|---|---|---|---|
| before (commit bb68eaf) | 82 | 25 | 1112 | 2483 |
| after | 71 | 20 | 886 | 2257 |

The latency bench at tt took the CPU times below, with the two netlists run
side by side on a shared 8-core machine (`/usr/bin/time` around `signoff
sim`). Both gave read_ns 324.4 to 324.5 and pass_correct 1.

| Netlist | User CPU, first pair | User CPU, second pair |
|---|---|---|
| before | 441.1 s | 466.4 s |
| after | 390.6 s | 374.2 s |

The smaller netlist saves 11 to 20 % of the CPU time, in step with the 9 %
fewer devices of the whole deck more than with the 20 % fewer of the
sequencer alone. The spread between the pairs comes from the load of the
shared machine. The falling-edge flip-flops could become latches open
while clk is low (sg13g2_dllrq_1, 20 transistors), since their inputs are
steady while clk is low. That would save 72 transistors more, and was not
done.

## 6 Failures met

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
  The sequencer had 25 flip-flops in place of 24.
- The three tap flip-flops loaded the tap decoded straight from tap_sel and
  margin_en on the edge that enters SETTLE, also on the edge of a
  back-to-back read. A pin moving at that edge, which only the pin rules
  forbid, could reach one tap flip-flop before the edge and another after it
  and register two taps (ladder taps shorted through S) or none (S floating).
  The taps now load from the mode register of section 2.
- With the smaller sequencer the OpenROAD flow stopped in the power grid
  (PDN-0185, core 53.3 um wide against 53.6 um for the TopMetal1 straps),
  because the core was sized at 50 % of the cell area. The core is now set
  to 16 rows square in the flow settings.
