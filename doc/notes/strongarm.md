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

### 3.1 Decision, resolution and kickback

The figures come from the testbench strongarm_dev (`make strongarm-dev`, which runs every corner) on the schematic netlist. The inputs sit at oref = 5/12 vdd and are driven through 25 kOhm, the closed-loop output resistance of the preamplifier (1/(beta gm) with beta = C2/(C1 + C2) and the pair's 370 uS). Each input carries four 25 fF cap_cmim units (the hold capacitor, C2 and the CMFB sense capacitor) and 10 fF of wire, and cmp_q drives the D input of a kit flip-flop. The decision delay runs from lclk to cmp_q at half supply, with the output changing sign on every strobe. The resolution test steps the input from 20 mV down to 0.2 mV, alternating in sign, so memory of the last decision would show. The supply current is the average over 14 strobes at 20 MHz.

The table below gives the nominal figures at each corner.

| Figure | tt | ss_cold | ff_hot | ff_hot_rwcs |
|---|---|---|---|---|
| Delay, 20 mV (ns) | 1.86 | 3.26 | 1.40 | 1.40 |
| Delay, 1 mV (ns) | 2.15 | 3.60 | 1.70 | 1.70 |
| Smallest input resolved (mV) | 0.2 | 0.2 | 0.2 | 0.2 |
| Supply current (uA) | 3.98 | 3.08 | 5.46 | 5.46 |
| Common-mode kickback on inp (mV peak) | 90 | 58 | 137 | 137 |
| Differential kickback after the decision (mV peak) | 21.1 | 17.6 | 22.3 | 22.3 |

0.2 mV is the smallest step in the test, not a limit of the latch. The ff_hot_rwcs figures equal those of ff_hot because the block holds no resistor.

### 3.2 Offset

The latch_offset bench finds the input offset of one mismatch sample by bisection within one ngspice session, with the same source and loads as above. The two input sources are altered between steps, because a reset would reload the circuit, and each step runs one strobe and reads cmp_q 4.9 ns after it. Eight steps from plus and minus 20 mV give 0.16 mV resolution, whose quantization adds under 0.05 mV rms. An offset within two steps of the span's end is not printed, so the sample fails instead of reading as 20 mV. The rows latch_offset_sigma (at most 3 mV) and latch_offset_mean (stretch, within 1 mV) take 20 samples at tt, ss_cold and ff_hot. One sample costs about 4.5 s of CPU.

The following table gives the figures from `signoff sim` runs on the schematic netlist.

| Corner | Mean (mV) | Sigma (mV) | Range (mV) |
|---|---|---|---|
| tt | 0.31 | 1.73 | -3.05 to 3.98 |
| ss_cold | 0.27 | 1.37 | -1.95 to 3.36 |
| ff_hot | 0.39 | 2.65 | -4.77 to 6.33 |

The sigma is highest at ff_hot, where the inputs sit at 0.55 V and the pair runs at a lower gm/I. A 20-sample sigma has about 16 % standard error, so the ff_hot figure leaves little room against 3 mV. Divided by the gain of about 11.5 from the fuse-node difference to the latch input and multiplied by 1.5 for the bleeder, 2.65 mV is 0.35 mV sigma at the fuse node.

## 4 Design failures

- Systematic offset of -0.52 mV and memory of the previous decision. The latch outputs drove the NOR SR latch directly, and the Miller capacitance of a NOR input depends on the state held. An inverter pair now buffers each output.
- Offset sigma of 4.5 mV (6 samples) with a 4/0.13 tail and an 8/0.3 pair, 4.0 mV (20 samples) with a 2/0.13 tail and a 24/0.25 pair, and 4.7 mV (20 samples) with a 1.5/0.13 tail and an 8/0.75 pair. A longer input L made it worse, which pointed at the overdrive rather than at device area. Runs with mismatch on one group of devices at a time gave 2.4 mV from the input pair and 1.9 mV from the cross-coupled pairs. The tail was made weak (2/0.5), which brought the sigma to 2.09 mV.
- Decision delay of 4.3 ns at ss_cold with a 0.6/0.5 tail (offset sigma 1.49 mV). The tail also carries the regeneration current. A 2/0.5 tail, with the cross-coupled pairs at L 0.3, gives 2.2 ns.
- Offset sigma of 2.65 mV at ff_hot with the inputs at oref. A 48/0.25 input pair in 16 fingers brought it to 2.01 mV at ff_hot and 1.20 mV at tt (latch_offset, 20 samples), but the 20 mV decision at ss_cold took 4.3 ns, the common-mode kickback at ff_hot reached 196 mV and the supply current at ff_hot rose from 5.5 to 7.4 uA (strongarm_dev). The 24/0.25 pair was kept, because the decision at ss_cold already runs past the fall of phi2.

## 5 Open items

- The 20 mV decision at ss_cold takes 3.3 ns to cmp_q with the inputs at oref, against the 1.98 ns by which lclk leads the fall of phi2 there. The read bench reads correctly at the four crossings (ss_rbcs_cold among them, slow transistors at 1.08 V and -40 C), but the end of regeneration against the fall of phi2 has not been measured.
- The common-mode kickback reaches 58 to 137 mV through the 25 kOhm source. It is equal on both inputs to within the differential figure above, which is reached only after the decision. The preamplifier testbench should confirm that its closed loop recovers before phi2 ends.
- The offset sigma at ff_hot is within 12 % of its limit. A wider input pair lowers it (section 4) but slows the decision at ss_cold.
