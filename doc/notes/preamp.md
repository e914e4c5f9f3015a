# preamp: capacitive-reset CDS preamplifier

## 1 Design

The preamplifier is a fully differential capacitive-reset gain stage with correlated double sampling. A single-stage OTA (PMOS tail, PMOS pair, cascoded NMOS loads) drives the StrongARM latch directly. Each half has a sampling capacitor C1 (eight 25 fF cap_cmim units), a feedback capacitor C2 (one unit) and a hold capacitor Chold (two units). The top plates of C1 and C2 sit on the summing node (xp, xn), so the bottom-plate parasitics hang on driven nodes. The C1, C2 and hold units of both halves form one common-centroid array with 26 dummy units around and inside it, whose plates are both on vss (layout notes).

In phi1 the left plate of C1 takes the half's first input (F for the p half, S for the n half), C2 takes oref, and Chold closes the OTA loop from the output to the summing node through the summing-node switch on phi1a. The output stays near its last value, because Chold still holds the previous output. In phi2 the inputs cross, C2 closes the loop from the output, and the free plate of Chold is precharged to xref on phi2a. The summing nodes have no DC path in operation.

The summing nodes and the outputs run at different common-mode levels, because the summing nodes are never tied to the outputs. The Chold precharge sets the summing nodes to xref, which leaves the PMOS pair its headroom at 1.08 V. The switched-capacitor CMFB sets the outputs to oref, which is higher and gives the cascoded loads room.

The summing-node switches open on phi1a and phi2a, before the input and C2 switches. Their channel charge then lands on nodes held at xref, so it is signal independent and, being matched, common mode.

The ports are listed below in their .subckt order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 10 uA bench current, sunk in a diode |
| rst_n | input | reset, low active (amp_rst_n of the sequencer: low in chip reset and in every SETTLE cycle) |
| inp, inn | input | fuse node F, selected ladder tap S |
| outp, outn | output | outp - outn = +G (inp - inn), common mode oref |
| phi1, phi1_b, phi1a, phi1a_b | input | reset phase and its advanced copy |
| phi2, phi2_b, phi2a, phi2a_b | input | amplify phase and its advanced copy |
| hold_outp, hold_outn | analog | output-side plates of the hold capacitors, tied to outp and outn at the level above |
| cmfb | analog | CMFB node, the gates of the CMFB loads M5 and M6 |
| cc_cmfb | analog | CMFB-side plates of the Cc capacitors, tied to cmfb at the level above |
| rst_cmfb | analog | CMFB side of the reset short R4, tied to cmfb at the level above |

phi1_b, phi1a_b and phi2a_b are not used inside the cell. The last five ports are loop breaks for the stability bench, so that it can open the loops on the extracted cell, whose devices are renumbered. krimar_core ties them. The schematic is typed out by scripts/schematics/preamp.py.

## 2 Charge equations

At the end of phi1 the island of the p-half summing node, with the OTA input at xv, holds

    Q = C1 (xv - F) + C2 (xv - oref)

In phi2 the same charge gives

    C1 (xv' - S) + C2 (xv' - outp) = Q
    outp = oref + (C1/C2)(F - S) + ((C1 + C2 + Cp)/C2)(xv' - xv)

The n half has F and S exchanged, so outp - outn = 2 (C1/C2)(F - S) = 16 (F - S) when the OTA input does not move between phases. With a finite OTA gain A, xv' - xv = -(outp2 - outp1)/A. In the capacitive reset outp1 is the previous phi2 output, so a linear error is a memory of the last output with the factor k/(1 + k) per cycle, where k = 1/(beta2 A) and beta2 = C2/(C1 + C2 + Cp), about 0.09. At A = 55 this is 0.17 per cycle. The OTA offset cancels because it enters xv and xv' alike. The model bench fits 0.42 to 0.44 a cycle on the extracted cell over the four corners (model notes, section 3), so more of the last output carries over than this linear estimate gives; the SETTLE reset before every read clears it.

The common mode of the island follows xcm(n) = ((C1 + C2 + Cp) xcm(n-1) + Chold xref)/(C1 + C2 + Cp + Chold), which decays by about 0.84 per cycle. The differential charge that the island keeps after a saturated phase decays by the same factor, which is the subject of section 6.

The switched-capacitor CMFB moves the voltage on Cc towards oref - vbias by Cs/(Cc + Cs) = 2/3 in every phi2.

The reset-phase feedback factor is beta1 = Chold/(Chold + C1 + C2 + Cp), about 0.13. The gate-drain capacitance of the pair closes a local loop around the OTA, so the reset-phase loop gain is near Chold/Cgd rather than A beta1.

## 3 Sizing

Every transistor of the OTA and its bias is drawn in 2 um fingers, at 1 uA a finger for the NMOS mirrors of ibias and 2 uA a finger for the PMOS side, so the replicas match their OTA counterparts finger for finger.

- Bias: Mbn is the ibias diode (10 fingers, L = 2u). Mbm (2 fingers of 1.7u, shortened because its drain sits 0.3 V above the diode) feeds the PMOS diode Mbp at 2 uA, and Mtail mirrors it 24 times to 48 uA at tt.
- Input pair M1, M2: 24u/0.5u in 12 fingers, bulk on the tail node. L = 0.5u gives gm/gds of about 60 at 0.3 V of drain voltage, and the pair's gds then sets the OTA gain.
- Cascodes M7, M8: 24u/0.5u, gate at vcasc. They raise the load output resistance far above that of the pair. vcasc is the Vgs of the diode Mcd plus 2 uA through Rc (100 kOhm), which leaves the bottom loads about 0.17 to 0.23 V.
- Bottom loads: M3, M4 (12u/1u) on vbias and M5, M6 (12u/1u) on the CMFB node share the current equally. L = 1u is enough below a cascode and halves the gate capacitance that the bias has to charge at power-up.
- vbias comes from a replica half at 1/12 (Mtr, Mpr, Mcr, Mnr). Mpr has its gate on xref, so the replica tail sits at the drain voltage of the OTA tail, and Mnr is a cascoded diode, so it sits at the drain voltage of the bottom loads.
- xref = vdd - 3 uA x Rx - Vsg(Mpx), with Rx = 100 kOhm and Mpx at the pair's current density. The tail then keeps the drop across Rx (0.30 V at tt) at every corner, while xref follows the PMOS threshold (0.26 V at ss_cold, 0.60 V at ff_hot).
- oref = 5/12 vdd from twelve 6.25 kOhm rppd units (16 uA at 1.2 V, an 18 kOhm source). It drives capacitors only, but every phi1 recharges the C2 and Cs plates from it, and while the reset holds the outputs at the CMFB gate level those plates swing by 0.2 to 0.35 V, so the source has to be stiff enough for oref to settle within the first SETTLE (section 7). At 1.08 V it is 0.45 V, and benches/strongarm_dev.sp at that input common mode and ss_cold resolves 0.2 mV with a delay of 3.3 ns at 1 mV.
- CMFB: one 25 fF unit of Cc per side from the Cc node to the CMFB node, and two units of Cs per side, refreshed to oref and vbias in phi1 and placed across Cc in phi2.
- Switches: 1u/0.13u NMOS for the inputs and the phi1a summing-node switch (a pole near 1 GHz with the 42 fF seen through Chold), 0.5u/0.13u for the reference, precharge and CMFB switches, and an NMOS plus PMOS pair on phi2 for C2 to the output.
- Reset: rst_n low ties the summing nodes and the Chold plates to xref, shorts the outputs onto the CMFB gate (R4, 2u/0.13u, and R5), and swaps Cc from the output to oref (R6, R2). The OTA then balances itself in a diode loop, no OTA current flows into a reference, and Cc is preset to oref minus the CMFB voltage that balances the OTA. The second reset inverter delays the reconnection of Cc, so the diode opens first.
- Wire estimates (cap_cpara): 4 fF on each summing node, 6 fF on each C1 bottom plate and each output, 2 fF on each Chold plate, 2 fF on each cascode source and 3 to 5 fF on the tail, CMFB and reference nodes.

## 4 Operating point at ss_cold

The table is taken from benches/preamp_dev.sp at ss_cold (ss, 1.08 V, -40 C, schematic netlist), as the kit operating point in the phi1 state with the DC loop closures of that bench. Voltages are magnitudes, and margin is |vds| - vdsat with the kit's vdss. The summing nodes sit at 0.259 V and the outputs at oref = 0.450 V.

| Device | Id (uA) | Vgs (V) | Vds (V) | Vdsat (V) | Margin (V) | gm (uS) | gds (uS) |
|---|---|---|---|---|---|---|---|
| M1 (pair) | 20.8 | 0.517 | 0.328 | 0.117 | 0.211 | 370 | 5.9 |
| Mtail | 41.5 | 0.547 | 0.302 | 0.136 | 0.165 | 580 | 8.2 |
| M7 (cascode) | 20.8 | 0.414 | 0.284 | 0.096 | 0.188 | 550 | 26.7 |
| M3 (fixed load) | 10.4 | 0.388 | 0.166 | 0.105 | 0.061 | 235 | 10.2 |
| M5 (CMFB load) | 10.4 | 0.387 | 0.166 | 0.105 | 0.061 | 234 | 10.2 |
| Mbp (PMOS diode) | 1.8 | 0.547 | 0.547 | 0.136 | 0.411 | 25 | 0.2 |
| Mpx (xref diode) | 2.8 | 0.521 | 0.521 | 0.118 | 0.403 | 49 | 0.5 |
| Mtr (replica tail) | 1.7 | 0.547 | 0.303 | 0.136 | 0.167 | 24 | 0.3 |
| Mnr (replica load) | 1.7 | 0.388 | 0.163 | 0.105 | 0.058 | 39 | 1.7 |
| Mcd (cascode bias) | 1.8 | 0.391 | 0.391 | 0.095 | 0.296 | 47 | 1.9 |

The load stack keeps 0.25 V above the sum of the two vdsat values. The bottom loads run with only 0.06 V of margin, which the cascode makes harmless to the gain.

## 5 Results

The loop margins and cm_settle_mv of the first table are from benches/stability.sp (`signoff sim signoff/krimar.toml stability --schematic`), and the rest from benches/preamp_dev.sp (`make preamp-dev`), both run on the schematic netlist without wire estimates, with R4 at 2u, the oref divider of 6.25 kOhm units and 7 fF of cap_cmim on each output in place of the latch. The second table is the extracted cell with the same load, and section 5.1 gives the stability bench with the latch's input pair.

The stability bench breaks each loop with Tian's method at a loop-break port: the differential loop between hold_outp, hold_outn and the outputs, the CMFB loop between cc_cmfb and cmfb with the switches in their phi1 state, and the preset loop between rst_cmfb and cmfb with rst_n low. It probes only ports and the labelled nets xref, oref, vbias, hp and hn, so the extracted cell runs in it unchanged, and it places the latch's input devices as kit devices, so signoff/preamp.toml runs it on the preamplifier alone. In the phi1 state the summing nodes and the CMFB node get DC paths through 1 MH inductors for the operating point, and each DC drive reads and feeds its loop on the two sides of the probe, so the probe breaks it as well. In the preset loop the reset switches set those nodes, and the DC paths are open.

preamp_dev prints the open-loop gain of the OTA (the DC change of outp - outn over the change of xp - xn, phi1 state with the DC paths of the stability bench), the operating point of the table in section 4, the supply current without ibias (average from 600 to 800 ns), and a read after a saturated one. That read holds F at 0.3 V until 400 ns, then sets it 2.6 mV below S and runs a read as the sequencer does: SETTLE (rst_n low) from 400 to 450 ns, FLUSH, SENSE and the strobe at 550 ns. The closed-loop gain is the output at 800 ns over -2.6 mV, seven cycles after the reset, where the linear memory has died out. residue_mv is the difference between the outputs at 550 and 800 ns, referred to the input by that gain.

The figures of both benches are listed below.

| Corner | OTA DC gain | Closed-loop gain | dm_phase_margin_deg | cm_phase_margin_deg | preset_cm_phase_margin_deg | cm_settle_mv | residue_mv | Output and summing-node CM (V) | Supply current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 61.0 | 15.72 | 115.3 | 102.2 | 180 (no convergence, see below) | 13.3 | 0.61 | 0.498, 0.441 | 73.2 |
| ss_cold | 54.8 | 15.51 | 120.4 | 95.5 | 70.1 | 3.0 | 0.63 | 0.450, 0.258 | 62.9 |
| ff_hot | 66.2 | 15.71 | 113.9 | 105.1 | 98.3 | 25.8 | 0.66 | 0.543, 0.665 | 83.0 |
| ff_hot_rwcs | 57.7 | 15.76 | 115.5 | 105.4 | 97.8 | 26.4 | 0.72 | 0.542, 0.598 | 80.0 |

cm_settle_mv is taken with the reset released 300 ns after power-up, 50 ns before the earliest end of the sequencer's first SETTLE (two periods since the read-history mend).

The same bench on the extracted preamplifier (the layout of the layout notes, capacitance only, `signoff sim signoff/krimar.toml stability` at the four corners, which simulates the preamplifier's layout key) gives the figures below, with the oref divider of 6.25 kOhm units (section 7) and the 7 fF load. The loop margins hold, and cm_settle_mv meets its 20 mV limit at every corner.

| Corner | dm_phase_margin_deg | cm_phase_margin_deg | preset_cm_phase_margin_deg | cm_settle_mv |
|---|---|---|---|---|
| tt | 111.3 | 108.8 | 85.5 | 0.96 |
| ss_cold | 116.0 | 107.0 | 73.8 | 0.06 |
| ff_hot | 110.5 | 109.7 | 101.2 | 6.62 |
| ff_hot_rwcs | 112.4 | 109.8 | 101.8 | 8.64 |

On the schematic netlist with the same divider, which has no wiring capacitance, the same bench gives cm_settle_mv of 13.3, 3.0, 25.8 and 26.4 mV at tt, ss_cold, ff_hot and ff_hot_rwcs. There the release of the reset kicks cmfb down by about 0.14 V through Cc, and the output common mode overshoots to 0.71 V at ff_hot before the CMFB pulls it back; the wiring capacitance of the drawn cell damps that step. At tt the operating point of the preset state does not converge on the schematic netlist without ngspice's transient operating point, and its loop then reads under one at every frequency (180 degrees). The rows are judged on the extracted cell, which is what the IP uses; these two schematic results are open items (section 8).

The supply current at tt splits into 48 uA of tail, 2 uA each in Mbm, the replica and the cascode bias, 3 uA in the xref branch and 16 uA in the oref divider.

After a full-scale read (0.94 V of differential output at tt), the SETTLE reset leaves 0.63 mV at the input of the next read at tt and 0.75 mV at ff_hot_rwcs. That is about 1 % of the full-scale output, against 70 % when one FLUSH cycle followed the saturated read without a reset.

### 5.1 Loop margins with the latch's input pair

Each output of the stability bench is loaded by the StrongARM's input devices as kit devices of the latch's sizes: the 24u/0.25u input transistor, the shared 2u/0.5u tail device and the 0.5u/0.13u drain reset, held in the latch's reset state (lclk low), with 4 fF of wire as at the top level and the latch's own estimates of 2 fF on the tail and 1 fF on each drain. In that state the drain resets hold the drains on vss and the tail device is off, so the tail floats 8 to 27 mV above the gates (operating points at tt, ss_cold and ff_hot) and the pair adds little capacitance. The level that the tail keeps after a strobe was not simulated. The deck holds no other project cell, so it runs unchanged in signoff/preamp.toml.

The four figures of the stability bench on the extracted cell are listed below, with the 7 fF load of the earlier deck (commit bb68eaf) and with the latch's input pair. Both sets come from `signoff sim ... stability` at the four corners on the same extraction; the new set is `signoff sim signoff/krimar.toml stability --corner tt,ss_cold,ff_hot,ff_hot_rwcs --out build/dev/stability`.

| Corner | dm_phase_margin_deg, 7 fF / pair | cm_phase_margin_deg, 7 fF / pair | preset_cm_phase_margin_deg, 7 fF / pair | cm_settle_mv, 7 fF / pair |
|---|---|---|---|---|
| tt | 111.28 / 111.17 | 108.81 / 107.76 | 85.49 / 85.90 | 0.96 / 1.05 |
| ss_cold | 115.97 / 115.37 | 107.01 / 105.89 | 73.76 / 74.01 | 0.06 / 0.04 |
| ff_hot | 110.54 / 110.53 | 109.70 / 108.73 | 101.23 / 101.44 | 6.62 / 6.80 |
| ff_hot_rwcs | 112.42 / 112.38 | 109.76 / 108.77 | 101.82 / 102.03 | 8.64 / 8.85 |

`signoff sim signoff/preamp.toml stability --corner ss_cold` gives 115.37 degrees on the preamplifier alone (116.0 with the 7 fF load). The stability run takes 57 s of CPU at tt against 53 s with the 7 fF load (the two decks run side by side under /usr/bin/time, so both saw the same load on the machine).

The amplify-phase loops close inside the cell, through C2 from the outputs to the summing nodes and through Cs on its phi2 switches, so no loop-break pin opens them. benches/amplify_loops.sp opens each at two nodes instead. A current injected at one node leaves every other node equation as it was, so the ratio of two node voltages in that run is the loop's transfer between them. The forward transfer of the differential loop is (outp - outn)/(xp - xn) with antisymmetric injection at the summing nodes, and its feedback transfer is (xp - xn)/(outp - outn) with injection at the outputs; the CMFB loop takes the output common mode over cmfb with injection at cmfb, and cmfb over the output common mode with injection at both outputs in phase. Minus the product of the two is a loop gain whose closed-loop poles are those of the amplifier, and meas/loop.py reads its margin as for a Tian probe. The state is phi2 with rst_n high, the summing nodes on the bench's 1 MH DC paths (each at oref - xref below its output) and the CMFB drive as in the stability bench.

The same two-node split of the reset-phase differential loop gives 98.0, 103.2 and 96.4 degrees at tt, ss_cold and ff_hot, with crossovers of 27.0, 29.5 and 24.6 MHz, where Tian's probe at the hold-capacitor pins gives 111.2, 115.4 and 110.5 degrees at 22.6, 23.7 and 20.2 MHz (a development deck on the same netlist). The two open different loops: the Tian probe leaves the local loop through the pair's gate-drain capacitance closed, while the split at the summing nodes takes the hold capacitor and that capacitance together, so its figure is the lower one.

The figures of `signoff sim signoff/krimar.toml amplify_loops --corner tt,ss_cold,ff_hot,ff_hot_rwcs --out build/dev/amplify_loops` on the extracted cell are listed below. Each row holds 60 degrees at every corner.

| Corner | dm_phase_margin_deg | Crossover (MHz) | Loop gain at 10 kHz (dB) | cm_phase_margin_deg | Crossover (MHz) | Gain margin (dB) |
|---|---|---|---|---|---|---|
| tt | 101.9 | 14.0 | 15.4 | 86.0 | 44.0 | 21.4 |
| ss_cold | 102.1 | 14.4 | 14.5 | 80.2 | 42.4 | 32.9 |
| ff_hot | 100.9 | 13.2 | 16.0 | 89.5 | 34.9 | 17.8 |
| ff_hot_rwcs | 102.2 | 13.1 | 14.8 | 89.5 | 35.7 | 17.8 |

The differential loop has no -180 degree crossing below 10 GHz. The CMFB loop gain at 10 kHz is 1.0 to 1.2 dB under its value at 100 kHz, because the bench's CMFB drive, with its gain of 100, still passes some current through its 1 MH there. The run takes 6.6 s of CPU at tt.

The amplify-phase differential loop crosses over at 13 to 14 MHz, under the 50 MHz of the architecture's budget. The forward gain at tt is 61 at 10 kHz and 1.6 at 100 MHz, so the OTA reaches unity near 150 MHz with its phi2 load, against the 500 MHz that the budget assumed. The latch's input pair is not the cause: with the 7 fF load of the earlier deck the crossover is 14.9 MHz at tt and 15.3 MHz at ss_cold (margins 102.2 and 102.6 degrees, development deck). No row holds the bandwidth (section 8).

### 5.2 Read noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the read noise is an estimate from .noise in the two states of the CDS cycle plus one hand term. benches/noise.sp holds the preamplifier with the stability bench's load, DC paths and 3 kOhm input sources, which stand for the source resistance of F and S and are counted. It runs at the default solver, because KLU breaks .noise. Each part below is referred to the differential input F - S, and meas/noise.py sums them as independent parts and multiplies by 1.5 to refer the total to the fuse node. That factor is the bleeder's attenuation 1 + (R_F + R_ref)/R_b at the normal trip; at the trips of the low and high taps it is 1.375 and 1.75.

| Part | What is integrated (10 kHz to 10 GHz) | Referred to the input by |
|---|---|---|
| Sampled island charge | phi1 state: ((C_island/C1) x - a - (C2/C1) b) of each half, the p half less the n half, halved (x summing node, a C1 plate, b C2 plate) | the expression itself |
| Island kT/C | none: a charge variance of kT C_island per island as the summing-node switch opens | 1/(2 C1), so kT C_island/(2 C1^2) |
| Amplify phase | phi2 state: outp - outn at the strobe | the CDS gain 2 C1/C2 = 16 |

C1 is eight times one cap_cmim unit of 4.03 um x 4.03 um placed in the bench, read by AC at the corner. C_island is read from the extracted cell at the corner's operating point: with phi1 high and phi1a low, the outputs held by 1 F and the DC paths closed, an antisymmetric 1 MHz current into the summing nodes sees C1, C2, the wiring and the pair's gates. The differential reading counts the 6.9 fF between xp and xn twice. At 1 GHz the same reading falls to 200 fF at tt, because the input plates are no longer held through the input switch and the 3 kOhm source.

The figures of `signoff sim signoff/krimar.toml noise --corner tt,ss_cold,ff_hot,ff_hot_rwcs --out build/dev/noise` on the extracted cell are listed below, in uV rms at the input except the last three columns. The row read_noise takes ss_cold and ff_hot.

| Corner | C_island (fF) | C1 (fF) | Sampled island charge | Island kT/C | Amplify phase | Input total | Fuse node (mV) | Flip band (mV) | Guard band (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 350.9 | 200.0 | 123.8 | 134.8 | 49.2 | 189.5 | 0.284 | 1.35 | 4.35 |
| ss_cold | 372.7 | 219.5 | 103.0 | 111.6 | 48.4 | 159.4 | 0.239 | 1.14 | 4.14 |
| ff_hot | 328.2 | 180.6 | 152.8 | 166.3 | 57.1 | 232.9 | 0.349 | 1.66 | 4.66 |
| ff_hot_rwcs | 328.6 | 180.6 | 151.8 | 166.4 | 56.3 | 232.2 | 0.348 | 1.66 | 4.66 |

The estimate errs high in three ways. The phi1 part already holds the summing-node switch's own noise for a switch that opens at once, and the kT/C part counts the same switch again for one that opens slowly, with the whole island behind it. Both .noise parts keep the OTA's noise below the CDS corner, which the two samples of a cycle largely cancel, although the part below 1 MHz is only about 2 % of the variance. And the 3 kOhm sources add the thermal noise that the legs and the ladder would give. The phi1 spectrum still falls slowly at 10 GHz (0.8 nV/sqrt(Hz) at ff_hot), and the decade from 1 to 10 GHz holds about a sixth of the total variance there; the kT/C part covers the charge that the switch leaves above that. The input total stays under the figure of about 0.3 mV that the architecture (section 4) gives for kT/C on C1 at 125 C.

The flip band is 4.753 sigma of the fuse-node noise: a fuse that far from its part's own trip reads the other way on one read in a million, and a fuse nearer than that can give different bits on repeated reads. The part's trip lies within the 3 mV offset limit of the nominal trip, so the guard band, 3 mV plus the flip band, is how far from the nominal trip a fuse must stand to read the same on every part and nearly every read: 4.7 mV at ff_hot, inside the 7 to 9 mV by which fuses at 0.9 and 1.1 R_ref stand from the normal trip. With the offsets of the CI run on commit 24dc2d5 (front page, section 2; sigma 0.49 mV and mean -0.75 mV at ff_hot), parts and reads together spread the trip by 0.60 mV sigma, and the mean minus 3 sigma moves from -2.23 to -2.55 mV.

The row read_noise holds the fuse-node figure to 0.5 mV, so a fuse 3 mV from its trip, the width of the offset limit, stands 6 sigma away and reads the same way on all but about one read in 10^9. The run takes 7.3 s of CPU at tt.

A copy of one oref divider unit (rppd 0.5u/12u, 6.23 kOhm at tt) sits alone in the deck, and its .noise density at 1 MHz equals 4kTR to within 0.1 % at the four corners (rppd_noise_ratio), so the kit's rppd is thermal in .noise; meas/noise.py fails a run where it is not. ngspice's per-device summaries (the pts_per_summary argument of noise) printed 0.032 for each summing-node switch against an integrated phi1 total of 0.00012 V, on the kit's OSDI devices, so only the totals are used, which agree with the integral of the spectra to 0.1 %.

## 6 Offset breakdown

The table splits the residual sense offset at ss_cold by the block whose devices carry mismatch. `make offset-breakdown` writes a copy of the leaf netlists with mm_ok=0 on every kit device outside the named block (scripts/mismatch_only.py) and runs the offset bench of sweeps/offset_breakdown.toml on it. The runs below used the earlier offset bench (R_ref from the transient, seven bisection reads over plus and minus 10 %, a final step of about 0.13 mV at the fuse node), so a figure under about 0.06 mV does not show, and 8 to 10 samples give sigma to about 25 %. The block rows ran on the schematic netlists with the preamplifier's wire estimates; the rows inside the preamplifier ran after those were removed and R4 was widened. All are schematic runs, except the last row.

| Mismatch in | Samples | Mean (mV) | Sigma (mV) | Mean plus 3 sigma (mV) |
|---|---|---|---|---|
| no device (systematic part) | 2 | 0.066 | | 0.07 |
| strongarm | 10 | 0.037 | 0.121 | 0.40 |
| sense_legs, ref_ladder and clockgen | 10 | 0.096 | 0.040 | 0.22 |
| preamp | 10 | 0.051 | 0.453 | 1.41 |
| preamp, input pair M1 and M2 | 7 | 0.174 | 0.152 | 0.63 |
| preamp, loads, cascodes and tail | 8 | 0.192 | 0.433 | 1.49 |
| preamp, C1, C2, hold, Cc and Cs | 8 | 0.068 | under one step | 0.07 |
| preamp, all switches | 8 | 0.082 | 0.524 | 1.65 |
| preamp, S6 (summing-node switch) | 8 | 0.068 | under one step | 0.07 |
| preamp, R1, R3 and S7 (reset and precharge) | 8 | 0.068 | under one step | 0.07 |
| preamp, S1 to S5 (input and feedback switches) | 8 | 0.093 | 0.328 | 1.08 |
| preamp, R4 to R6 and S8 to S11 (output and CMFB switches) | 8 | 0.191 | 0.118 | 0.54 |
| every device, extracted preamplifier of the first layout | 10 | 0.360 | 0.577 | 2.09 |

The preamplifier sets the figure, and within it the loads and the input and feedback switches, not the summing-node switch or the capacitors, whose charge the CDS and the bottom-plate timing keep out. With the switches mismatched as in the "all switches" row, and the latch driven from the preamplifier outputs through ideal unity buffers (an experiment, not the circuit), the sigma fell from 0.52 to 0.05 mV. The common-mode kickback of the StrongARM (46 to 90 mV on its inputs) lands on the outputs while the latch regenerates, and mismatch in the preamplifier turns part of it into a differential error before the OTA loop can answer. The loads group was not run with the buffers. The trial below points the same way for it.

Two capacitors from the latch inputs to the strobe-driven tail gate (tail_g), which inject a charge opposite to the kickback, were tried with mismatch in the loads group alone. With 15 fF per side the sigma fell from 0.43 to 0.25 mV and the mean moved from +0.19 to -0.18 mV; with 25 fF the sigma was 0.23 mV and the mean -0.60 mV. The trial was repeated with 15 fF on the whole path, the extracted preamplifier of the second layout pass and the present offset bench (five reads, 0.2 mV step), with mismatch in every block, on seeds 1 to 6. The table gives the offsets in mV.

| Corner | Without the capacitors | With 15 fF | Mean without, with |
|---|---|---|---|
| tt | 0.5, 1.3, 0.1, 0.7, 1.1, 0.5 | 0.5, 0.5, -0.5, 0.1, 1.1, -0.1 | 0.70, 0.27 |
| ss_cold | 0.5, 1.3, 0.1, 0.9, 1.1, 0.5 | 0.3, 0.7, -0.3, 0.1, 1.1, -0.1 | 0.73, 0.30 |

The capacitors remove about 0.4 mV of the systematic part at both corners and leave the spread about as it was. The latch offset bench with them gave a sigma of 2.27 mV at ff_hot (2.65 mV without) and a mean of -0.42 mV at ss_cold. The change was not taken then, because it had not been run at the fast corners.

### 6.1 Attempts at the stretch limit

Three changes were then run on the whole path with the extracted preamplifier (oref divider of 6.25 kOhm units), the offset bench at reltol 1e-3 with each read from the operating point and five reads over plus and minus 3.2 mV (the four-read search of the bench notes gave the same figures on these 32 samples), mismatch in every block and seeds 1 to 8 at the four corners, through a trial configuration outside the repository that swaps one leaf netlist (`signoff sim ... offset --samples 8`). Each change is in the StrongARM or the clock generator, whose schematics are not drawn. The table gives mean, sigma and the worse of mean minus and plus 3 sigma, in mV at the fuse node; 8 samples give sigma to about 25 %.

| Change | tt | ss_cold | ff_hot | ff_hot_rwcs | Worst |
|---|---|---|---|---|---|
| none (the design as it is) | +0.20, 0.37, 1.31 | +0.60, 0.41, 1.84 | -0.52, 0.39, -1.70 | +0.25, 0.40, 1.44 | 1.84 |
| 15 fF from each latch input to tail_g (kickback cancelling) | -0.42, 0.38, -1.58 | +0.05, 0.51, 1.58 | -0.97, 0.41, -2.21 | -0.25, 0.45, -1.60 | 2.21 |
| 50 kOhm rppd in series with each latch input (kickback isolation) | -0.07, 0.45, -1.41 | +0.30, 0.51, 1.84 | -0.72, 0.43, -2.03 | +0.05, 0.42, 1.32 | 2.03 |

Both changes move the mean by the same amount at every corner (-0.6 mV and -0.3 mV) and leave sigma as it was, so the kickback of the latch is not what sets the spread, and a uniform shift cannot help: the means already span about 1.1 mV over the corners. The same bench without any mismatch (kit sections without mismatch, one run a corner) gives +0.1, +0.5, -0.5 and +0.3 mV at tt, ss_cold, ff_hot and ff_hot_rwcs on the extracted preamplifier, and +0.5, +0.5, +0.1 and +0.9 mV with the preamplifier's schematic. A third change lengthened the strobe lead, so that the latch has decided before phi2 falls (clock input buffers of L 2.4u in place of 0.8u: lead 3.86, 4.38 and 4.19 ns at tt, ss_cold and ff_hot against 1.55, 1.98 and 1.46 ns). Without mismatch it gave +0.1, -0.1, -0.9 and +0.9 mV, a wider spread over the corners, so it was not run with mismatch. None of the three is taken.

The CI run on commit 8c71d32 (30 samples a corner, README) gives means of -0.08, +0.34, -0.75 and +0.01 mV at tt, ss_cold, ff_hot and ff_hot_rwcs with sigmas of 0.47 to 0.51 mV, so the worst figure is -2.23 mV at ff_hot: the 3 mV limit holds by 0.77 mV, and the stretch limit of 1.5 mV is missed at ss_cold and ff_hot and just at ff_hot_rwcs. Against the run on ffcdada, the means moved by -0.1 to -0.5 mV, most at the fast corners, where the oref divider of that design had not settled at the strobe of a read from power-up; each read now starts from the operating point with oref settled.

The same bench without mismatch, one run a corner on the extracted preamplifier, as it is and with four changes to the bench, tested where the corner dependence of the systematic part comes from (figures at tt, ss_cold, ff_hot and ff_hot_rwcs, in mV):

| Change to the offset bench, no mismatch | Offset (mV) |
|---|---|
| none | +0.1, +0.5, -0.5, +0.3 |
| 1 pF from the fuse node and from the tap to ground | -0.1, +0.5, -0.5, +0.1 |
| legs on from the operating point | +0.1, +0.7, -0.5, +0.3 |
| preamplifier inputs from ideal copies of the fuse and tap voltages through 3 kOhm each | -0.1, +0.3, -0.7, +0.1 |
| latch inputs from ideal unity buffers of the preamplifier outputs | -0.3, +0.1, -0.7, +0.1 |

The spread of about 1 mV over the corners stays in every case, so it is made neither by the legs and the ladder nor by the kickback of the latch onto the preamplifier, but inside the preamplifier with its clocks. The extraction shows where to look: outp carries 4.7 fF less to vss and 6.4 fF less to vbias than outn, and the cascode source sp couples 10.6 fF more to the tail and 5.4 fF less to xref than sn does (build/extracted/preamp.spice, summed per pair of nets). The schematic gives its own spread (+0.5, +0.5, +0.1, +0.9 mV), so both the circuit and the drawn asymmetry take part. The stretch limit stays missed; balancing the output and cascode-source wiring of the two halves, then the same five runs, is the next step.

## 7 Design failures met

- Outputs at the summing-node level. With one common-mode level of 0.30 V, the NMOS loads had 0.3 V of drain voltage and the OTA gain was 18 to 20. The summing nodes now stay at xref and the outputs move to oref, which makes room for cascoded loads, and the OTA gain is 55 to 66.
- Reset that fought the OTA. In reset, the OTA current imbalance flowed through the output reset switches into the 45 kOhm vcm divider and lifted it to about 0.6 V, and Cc was preset from that level. The outputs are now shorted onto the CMFB gate in reset, and Cc is preset from oref while it is off the output, so no OTA current reaches a reference.
- Summing-node level fixed to vdd. A divider level for the summing nodes cannot hold both the tail at ss_cold and the pair at ff_hot, where Vsg is 0.2 V smaller. xref now follows the PMOS Vsg through Mpx.
- Slow bias at power-up. The cascode bias, with 100 fF of decoupling and L = 1u cascodes, reached its level only after about 150 ns, and the outputs rose to the tail in reset. The decoupling was removed and the cascodes and loads were shortened.
- Tail current 19 % high. Mbm had its drain 0.3 V above the diode. It now has two 1.7u fingers.
- False operating point in the stability bench. The unclamped CMFB drive went below ground, turned on the off switches at the CMFB node and pulled vbias to -0.6 V. The drive is now clamped to 0.1 to 0.6 V.
- Timestep too small at ff_hot in the start-up transient (node tail). A 0.2 ns maximum step fixed it.
- Timestep too small at ff_hot_rwcs in the same transient (node xref, at a phase edge during reset), after the junction areas of Mnx were set by the kit's odd-finger rule. A 0.1 ns maximum step fixed it. preamp_dev stopped the same way at ff_hot (at the bias source) until its DC drives were opened in the transient, and it now runs with the same step.
- Preset loop short of margin. With R4 at 1u/0.13u, the common-mode loop that R4 closes in reset (the OTA outputs onto the CMFB gates and Cc, about 0.3 pF) had 59.5 degrees at ss_cold and 75.5 at tt, with the wire estimates still in the schematic. The on-resistance of R4 against the CMFB node places a pole near the crossover of that loop (130 MHz at ss_cold). R4 is now 2u/0.13u, which gives 68.2 degrees at ss_cold on the same netlist. A wider R4 puts more channel charge on the CMFB node when the reset opens, and cm_settle_mv at ff_hot rose from 13.9 to 17.7 mV. 1.5u gave 64.9 degrees and 15.7 mV, and 3u gave 71.9 degrees and 21.6 mV. A 1u PMOS on rst_n in parallel with R4 left the margin at 59.5 degrees.
- Output common mode off at the first strobe on the extracted cell. cm_settle_mv was 14 to 70 mV against its 20 mV limit on the extracted preamplifier (4 to 18 mV on the schematic), with twelve 50 kOhm units in the oref divider, a 146 kOhm source. Waveforms of the start-up part of the stability bench at tt, run on a copy of the extracted deck, showed the cause: oref was still 33 mV under its final value when the first reset ended at 300 ns, dipped by another 40 mV at the release, when the C2 and Cs plates left the reset levels, and the switched-capacitor CMFB then carried the output common mode after oref at about 0.5 to 0.75 per cycle. The wiring capacitance of the drawn cell slowed oref further. Units of 12.5 kOhm gave 18.5 mV at ff_hot_rwcs, too close to the limit (`signoff sim` of the stability bench, extracted cell), and a 1 pF capacitor from oref to vss on top of them raised it to 26.7 mV (the start-up part on a copy of that extracted deck), since it slows the recovery as much as it damps the dip. The divider units are now 6.25 kOhm (rppd 0.5u/12u, an 18 kOhm source), which takes 14 uA more supply current at tt (preamp_dev on the schematic, 73.2 against 59.1 uA). On the extracted cell cm_settle_mv is now 0.06 to 8.6 mV over the four corners (CI run on commit 8c71d32) and 0.2 to 8.7 mV at the four crossings (`signoff sim crossings/crossings.toml stability`).
- A saturated read is not cleared by the CDS cycles alone. When the output saturates in phi2, the island keeps a differential charge error of about 0.3 V, which the OTA cannot absorb through Chold in the next phi1. The error decays only through the Chold precharge, at 0.84 per cycle, whatever the OTA gain, so one FLUSH cycle leaves about 0.7 of a full-scale output. The sequencer therefore holds rst_n low for the SETTLE cycle of every read and margin step, which presets the island before FLUSH. An open fuse followed by an intact one on the low tap read wrong before this change and reads right after it (taps bench at tt).
- Floating summing nodes in the noise bench. The first version took the rppd check's .noise after it had opened the summing nodes' DC paths, with phi1a still low, so the summing nodes floated. At ss_cold gmin and source stepping failed, and ngspice ran the noise analysis from the unconverged point without an error. The rppd check now runs in the island-capacitance state, before those paths open.

## 8 Open items

- The systematic part of the offset. The CI run on commit 8c71d32 gives means of -0.08, +0.34, -0.75 and +0.01 mV at tt, ss_cold, ff_hot and ff_hot_rwcs, a spread of about 1 mV over the corners that sets the worst figure (-2.23 mV at ff_hot) and keeps the stretch limit out of reach. Runs without mismatch place it inside the preamplifier with its clocks (section 6.1). The wiring of outp and outn, and of the cascode sources sp and sn, is not balanced between the halves (up to 10.6 fF), and balancing it is the next step. The second layout pass, whose phase and reset lines coupled up to 12 fF onto the bias and CMFB nodes, had means of 0.70 to 0.84 mV at tt and ss_cold (layout notes, section 5).
- On the schematic netlist alone, with no wiring capacitance, cm_settle_mv is 25.8 and 26.4 mV at ff_hot and ff_hot_rwcs, and the preset-state operating point at tt needs the transient operating point (section 5). The release of the reset is a step of 0.2 to 0.34 V in the output common mode, from the CMFB gate level to oref, and a preset that holds the outputs nearer oref would make the release gentler on both netlists.
- The reset-phase differential loop gain is 10 dB, set by Chold against the gate-drain capacitance of the pair.
- A read after a saturated one starts 0.6 to 0.75 mV off at the input (section 5), which the offset bench does not see, because each of its reads starts from the operating point with the legs off.
- Loop bandwidth. On the extracted cell with the latch's input pair, the amplify-phase differential loop crosses over at 13 to 14 MHz over the four corners and the reset-phase loop at 20 to 24 MHz at tt, ss_cold and ff_hot (Tian probe at the hold-capacitor pins), against the 50 MHz of the architecture's budget (section 5.1). The OTA reaches unity near 150 MHz with its phi2 load. A 25 ns phase is then about two time constants of the amplify loop, so a read settles only in part before the strobe. The model bench's memory of 0.42 a cycle, against the linear estimate of 0.17 (section 2), may come from the same cause; that has not been tested. No row holds the bandwidth.
- The read noise is an estimate (section 5.2). No transient with noise sources sized from the .noise runs (trrandom, seeded) has been run to check it, and the island's kT/C is a hand term.
