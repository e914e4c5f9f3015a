# preamp: capacitive-reset CDS preamplifier

## 1 Design

The preamplifier is a fully differential capacitive-reset gain stage with correlated double sampling. A single-stage OTA (PMOS tail, PMOS pair, cascoded NMOS loads) drives the StrongARM latch directly. Each half has a sampling capacitor C1 (eight 25 fF cap_cmim units), a feedback capacitor C2 (one unit) and a hold capacitor Chold (two units). The top plates of C1 and C2 sit on the summing node (xp, xn), so the bottom-plate parasitics hang on driven nodes. The C1 and C2 units of both halves form one array with a ring of 22 dummy units, whose plates are both on vss.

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

phi1_b, phi1a_b and phi2a_b are not used inside the cell. The schematic is typed out by scripts/schematics/preamp.py.

## 2 Charge equations

At the end of phi1 the island of the p-half summing node, with the OTA input at xv, holds

    Q = C1 (xv - F) + C2 (xv - oref)

In phi2 the same charge gives

    C1 (xv' - S) + C2 (xv' - outp) = Q
    outp = oref + (C1/C2)(F - S) + ((C1 + C2 + Cp)/C2)(xv' - xv)

The n half has F and S exchanged, so outp - outn = 2 (C1/C2)(F - S) = 16 (F - S) when the OTA input does not move between phases. With a finite OTA gain A, xv' - xv = -(outp2 - outp1)/A. In the capacitive reset outp1 is the previous phi2 output, so a linear error is a memory of the last output with the factor k/(1 + k) per cycle, where k = 1/(beta2 A) and beta2 = C2/(C1 + C2 + Cp), about 0.09. At A = 55 this is 0.17 per cycle. The OTA offset cancels because it enters xv and xv' alike.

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
- oref = 5/12 vdd from twelve 50 kOhm rppd units (2 uA at 1.2 V). It drives capacitors only. At 1.08 V it is 0.45 V, and benches/strongarm_dev.sp at that input common mode and ss_cold resolves 0.2 mV with a delay of 3.3 ns at 1 mV.
- CMFB: one 25 fF unit of Cc per side from the Cc node to the CMFB node, and two units of Cs per side, refreshed to oref and vbias in phi1 and placed across Cc in phi2.
- Switches: 1u/0.13u NMOS for the inputs and the phi1a summing-node switch (a pole near 1 GHz with the 42 fF seen through Chold), 0.5u/0.13u for the reference, precharge and CMFB switches, and an NMOS plus PMOS pair on phi2 for C2 to the output.
- Reset: rst_n low ties the summing nodes and the Chold plates to xref, shorts the outputs onto the CMFB gate (R4, R5), and swaps Cc from the output to oref (R6, R2). The OTA then balances itself in a diode loop, no OTA current flows into a reference, and Cc is preset to oref minus the CMFB voltage that balances the OTA. The second reset inverter delays the reconnection of Cc, so the diode opens first.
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

The loop margins and cm_settle_mv are from benches/stability.sp, and the rest from benches/preamp_dev.sp, both on the schematic netlist. The loops are broken with Tian's method at the hold capacitors (differential) and at the Cc capacitors (common mode), with the switches in their phi1 state. The open-loop gain is the DC change of outp - outn over the change of xp - xn. The supply current excludes ibias.

| Corner | OTA DC gain | dm_phase_margin_deg | cm_phase_margin_deg | cm_settle_mv | xref (V) | oref (V) | Supply current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 61.0 | 114.7 | 104.7 | 3.3 | 0.41 | 0.50 | 59.0 |
| ss_cold | 54.8 | 119.3 | 97.0 | 6.2 | 0.26 | 0.45 | 50.7 |
| ff_hot | 66.2 | 113.5 | 106.9 | 14.6 | 0.60 | 0.55 | 66.7 |
| ff_hot_rwcs | 57.7 | 115.1 | 107.8 | 9.4 | 0.53 | 0.55 | 66.5 |

cm_settle_mv is taken with the reset released 300 ns after power-up, the earliest that the sequencer can end its first SETTLE cycle.

At tt the reset-phase loop gain at 10 kHz is 10 dB for the differential loop and 21 dB for the common-mode loop. The supply current at tt splits into 48 uA of tail, 2 uA each in Mbm, the replica and the cascode bias, 3 uA in the xref branch and 2 uA in the oref divider.

The full-scale memory test of benches/preamp_dev.sp holds F at 0.3 V until 400 ns and then 2.6 mV below S. At tt the differential output is 0.91 V at the last full-scale strobe, 0.63 V one cycle later, 0.61 V two cycles later and still 0.53 V eight cycles later, against about -0.04 V when settled. The residue after one cycle is therefore about 0.70 of the full-scale output (0.62 at ss_cold). The figures closed_loop_gain and residue_* that the bench prints refer to the unsettled 800 ns value and are not valid until this is fixed.

## 6 Design failures met

- Outputs at the summing-node level. With one common-mode level of 0.30 V, the NMOS loads had 0.3 V of drain voltage and the OTA gain was 18 to 20. The summing nodes now stay at xref and the outputs move to oref, which makes room for cascoded loads, and the OTA gain is 55 to 66.
- Reset that fought the OTA. In reset, the OTA current imbalance flowed through the output reset switches into the 45 kOhm vcm divider and lifted it to about 0.6 V, and Cc was preset from that level. The outputs are now shorted onto the CMFB gate in reset, and Cc is preset from oref while it is off the output, so no OTA current reaches a reference.
- Summing-node level fixed to vdd. A divider level for the summing nodes cannot hold both the tail at ss_cold and the pair at ff_hot, where Vsg is 0.2 V smaller. xref now follows the PMOS Vsg through Mpx.
- Slow bias at power-up. The cascode bias, with 100 fF of decoupling and L = 1u cascodes, reached its level only after about 150 ns, and the outputs rose to the tail in reset. The decoupling was removed and the cascodes and loads were shortened.
- Tail current 19 % high. Mbm had its drain 0.3 V above the diode. It now has two 1.7u fingers.
- False operating point in the stability bench. The unclamped CMFB drive went below ground, turned on the off switches at the CMFB node and pulled vbias to -0.6 V. The drive is now clamped to 0.1 to 0.6 V.
- Timestep too small at ff_hot in the start-up transient (node tail). A 0.2 ns maximum step fixed it.
- Timestep too small at ff_hot_rwcs in the same transient (node xref, at a phase edge during reset), after the junction areas of Mnx were set by the kit's odd-finger rule. A 0.1 ns maximum step fixed it.

## 7 Open items

- A saturated read is not cleared by the CDS cycles alone. When the output saturates in phi2, the island keeps a differential charge error of about 0.3 V, which the OTA cannot absorb through Chold in the next phi1. The error decays only through the Chold precharge, at 0.84 per cycle, whatever the OTA gain, so one FLUSH cycle leaves about 0.7 of a full-scale output. The sequencer therefore holds rst_n low for the SETTLE cycle of every read and margin step, which presets the island before FLUSH. An open fuse followed by an intact one on the low tap read wrong before this change and reads right after it (taps bench at tt).
- cm_settle_mv is 3 to 15 mV. xref (100 kOhm source) and oref (146 kOhm source) are still settling when the first reset is released, so Cc is preset a few mV off, and the island common mode recovers at 0.84 per cycle.
- The reset-phase differential loop gain is 10 dB, set by Chold against the gate-drain capacitance of the pair.
- The stability bench addresses the hold and sense capacitors by their instance names (xchp0, xccp0 and so on) and the Cc node (cp, cn), which an extracted netlist must keep.
