# StrongARM latch design notes

## 1 Design

The comparator is a PMOS-input StrongARM latch followed by a NOR SR latch. Its inputs are the preamplifier outputs at the output common mode oref of the preamplifier, 0.45 V at ss_cold to 0.55 V at ff_hot, which an NMOS pair could not take at 1.08 V. The latch evaluates while lclk is high and resets while lclk is low. In reset, four NMOS switches pull both drain nodes (dn1, dn2) and both outputs (outn, outp) to ground. Both outputs low is the hold state of the NOR SR latch, so cmp_q keeps the last decision through the reset. cmp_q is 1 when V(inp) was above V(inn) at the rising edge of lclk.

Each latch output drives two inverters in series before the SR latch. The first inverter gives outp and outn the same load whatever state the SR latch holds. lclk passes through one inverter (lclk_b) to the reset switches and through two more to the tail gate, so the reset switches are off before the tail conducts.

The table below lists the ports in their .subckt order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| lclk | input | strobe, high evaluates |
| inp, inn | input | preamplifier outputs, 0.45 to 0.55 V common mode |
| cmp_q | output | 1 when inp was above inn at the strobe |

## 2 Sizing

The offset is set mostly by the overdrive of the input pair. With the inputs at 0.30 V and a strong tail, the tail node rises close to vdd and the pair runs at about 0.5 V of overdrive. Its gm/I is then low, the gain built up before the cross-coupled pairs take over is about 2, and the current-factor mismatch of the pair and the threshold mismatch of the cross-coupled devices both reach the input almost undivided. The tail is therefore kept weak, and the input pair is wide and short.

The sizes are listed in the following table.

| Device | W/L (um) | Fingers | Reason |
|---|---|---|---|
| MIP, MIN input pair | 24 / 0.25 | 8 | 6 um2 each, above the 2 um2 floor, high W/L for gm/I |
| MT tail | 2 / 0.5 | 1 | limits the current, so the pair runs near weak inversion |
| MCP1, MCP2 | 4 / 0.3 | 1 | 1.2 um2, for their share of the offset |
| MCN1, MCN2 | 3 / 0.3 | 1 | 0.9 um2, same reason |
| MR1 to MR4 reset | 0.5 / 0.13 | 1 | offset share 0.24 mV sigma, measured with an earlier sizing |
| buffers, SR latch | minimum | 1 | offset share 0.20 mV sigma, measured with an earlier sizing |

## 3 Measured figures

The figures come from the testbench strongarm_dev on the schematic netlist. Its inputs are driven through 5 kOhm with 100 fF of cap_cmim on each side, and cmp_q drives the D input of a kit flip-flop. The decision delay runs from lclk to cmp_q at half supply, with the output changing sign on every strobe. The resolution test steps the input from 20 mV down to 0.2 mV, alternating in sign, so memory of the last decision would show. The supply current is the average over 14 strobes at 20 MHz.

The table below gives the nominal figures at each corner.

| Figure | tt | ss_cold | ff_hot | ff_hot_rwcs |
|---|---|---|---|---|
| Delay, 20 mV (ns) | 1.53 | 2.22 | 1.27 | 1.27 |
| Delay, 1 mV (ns) | 1.86 | 2.73 | 1.56 | 1.56 |
| Smallest input resolved (mV) | 0.2 | 0.2 | 0.2 | 0.2 |
| Supply current (uA) | 4.49 | 3.47 | 6.06 | 6.06 |
| Common-mode kickback on inp (mV peak) | 70 | 46 | 90 | 90 |
| Differential kickback after the decision (mV peak) | 9.5 | 8.5 | 9.8 | 9.8 |
| Offset without mismatch (mV) | -0.007 | -0.007 | -0.007 | -0.007 |

0.2 mV is the smallest step in the test, not a limit of the latch. The ff_hot_rwcs figures equal those of ff_hot because the block holds no resistor.

The offset is found by bisection within one ngspice session. The static differential input is set with alterparam, one strobe is run, and cmp_q halves the interval, in 11 steps from plus and minus 15 mV (15 uV resolution). Over 20 mismatch samples at tt (samples 1 to 20, offset section of the testbench), the mean was -0.42 mV and the sigma 2.09 mV, against the 3 mV target. A 20-sample sigma has about 16 % standard error. The whole testbench over samples 1 to 8 gave a sigma of 1.51 mV, a 20 mV delay of 1.53 to 1.55 ns and 4.30 to 4.50 uA. Under mismatch the smallest input resolved follows the sample's own offset (0.2 to 5 mV).

## 4 Design failures

- Systematic offset of -0.52 mV and memory of the previous decision. The latch outputs drove the NOR SR latch directly, and the Miller capacitance of a NOR input depends on the state held. An inverter pair now buffers each output.
- Offset sigma of 4.5 mV (6 samples) with a 4/0.13 tail and an 8/0.3 pair, 4.0 mV (20 samples) with a 2/0.13 tail and a 24/0.25 pair, and 4.7 mV (20 samples) with a 1.5/0.13 tail and an 8/0.75 pair. A longer input L made it worse, which pointed at the overdrive rather than at device area. Runs with mismatch on one group of devices at a time gave 2.4 mV from the input pair and 1.9 mV from the cross-coupled pairs. The tail was made weak (2/0.5), which brought the sigma to 2.09 mV.
- Decision delay of 4.3 ns at ss_cold with a 0.6/0.5 tail (offset sigma 1.49 mV). The tail also carries the regeneration current. A 2/0.5 tail, with the cross-coupled pairs at L 0.3, gives 2.2 ns.

## 5 Open items

- The 20 mV decision at ss_cold takes 2.2 ns to cmp_q against about 2 ns. A stronger tail is faster and raises the offset. The clock generator's lclk leads the fall of phi2 by 1.98 ns at ss_cold and 1.55 ns at tt. The regeneration ends before cmp_q switches, but whether it ends before phi2 falls at ss_cold has not been measured, and the whole-path testbench should show it.
- The common-mode kickback reaches 46 to 90 mV through the 5 kOhm of the testbench. It is equal on both inputs to within the differential figure above, which is reached only after the decision. The preamplifier testbench should confirm that its closed loop recovers before phi2 ends.

## Input common mode

The figures above were taken with the inputs at 0.30 V, the preamplifier's first output level. The preamplifier now holds its outputs at oref (0.45 to 0.55 V), and benches/strongarm_dev.sp now drives 0.50 V. One run of that bench at ss_cold with the inputs at 0.45 V resolved 0.2 mV, with a decision delay of 3.3 ns at 1 mV. The offset sigma has not been run again at the new level.
