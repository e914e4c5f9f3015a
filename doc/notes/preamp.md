# preamp: capacitive-reset CDS preamplifier

## 1 Design

The preamplifier is a fully differential capacitive-reset gain stage with correlated double sampling. A single-stage OTA (PMOS tail, PMOS pair, NMOS loads) drives the StrongARM latch directly. Each half has a sampling capacitor C1 (eight 25 fF cap_cmim units), a feedback capacitor C2 (one unit) and a hold capacitor Chold (two units). The top plate of C1 and C2 sits on the summing node (xp, xn), so the bottom-plate parasitics hang on driven nodes.

In phi1 the left plate of C1 takes the half's first input (F for the p half, S for the n half), C2 takes vcm, and Chold closes the OTA loop from the output to the summing node through the summing-node switch on phi1a. The output stays near its last value, because Chold still holds the previous output against vcm. In phi2 the inputs cross, C2 closes the loop from the output, and Chold is precharged between the output and vcm on phi2a. The summing nodes have no DC path in operation, and the phi2a precharge is what pulls their common mode to vcm.

The summing-node switches open on phi1a and phi2a, before the input and C2 switches. Their channel charge then lands on nodes held at vcm, so it is signal independent and, being matched, common mode.

The ports are listed below in their .subckt order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 10 uA bench current, sunk in a diode |
| rst_n | input | reset, low active |
| inp, inn | input | fuse node F, selected ladder tap S |
| outp, outn | output | outp - outn = +G (inp - inn), common mode vcm |
| phi1, phi1_b, phi1a, phi1a_b | input | reset phase and its advanced copy |
| phi2, phi2_b, phi2a, phi2a_b | input | amplify phase and its advanced copy |

phi1_b, phi1a_b and phi2a_b are not used inside the cell.

## 2 Charge equations

At the end of phi1 the island of the p-half summing node, with the OTA input at xv, holds

    Q = C1 (xv - F) + C2 (xv - vcm)

In phi2 the same charge gives

    C1 (xv' - S) + C2 (xv' - outp) = Q
    outp = vcm + (C1/C2)(F - S) + ((C1 + C2 + Cp)/C2)(xv' - xv)

The n half has F and S exchanged, so outp - outn = 2 (C1/C2)(F - S) = 16 (F - S) when the OTA input does not move between phases. With a finite OTA gain A, xv' - xv = -(outp2 - outp1)/A. In the capacitive reset outp1 is the previous phi2 output, so the error is a memory of the last output with the factor k/(1 + k) per cycle, where k = 1/(beta2 A) and beta2 = C2/(C1 + C2 + Cp). With repeated equal inputs the memory term vanishes and the gain approaches 16. The OTA offset cancels because it enters xv and xv' alike.

The summing-node common mode follows the recursion xcm(n) = ((C1 + C2 + Cp) xcm(n-1) + Chold vcm)/(C1 + C2 + Cp + Chold), which decays by about 0.86 per cycle with Chold = 50 fF and Cp = 40 fF. Reset ties the summing nodes to vcm so that this decay starts from the right value.

The reset-phase feedback factor is beta1 = Chold/(Chold + C1 + C2 + Cp), about 0.15, and the loop gain is further reduced by the Miller capacitance of the input pair.

## 3 Sizing

Levels are set for 1.08 V at ss_cold. The common-mode reference is vcm = vdd/4 from four 60 kOhm rppd segments (5 uA at 1.2 V) with 100 fF of decoupling, so vcm is 0.27 V where the headroom is smallest. The summing nodes and the outputs sit at vcm.

- Input pair M1, M2: 20u/0.4u in ten 2u fingers, bulk on the tail node, in weak inversion so that the tail keeps its headroom at a 0.27 V input common mode.
- Tail Mtail: 40u/1u, twenty fingers, ten times the diode Mbp. The bias chain is Mbn (ibias diode, 10 uA), Mbm (about 5 uA) and Mbp.
- Loads: M3, M4 (28u/2u) carry 70 % of the half-tail current at vbias, and M5, M6 (12u/2u) carry 30 % at the CMFB node. L = 2u is taken for output resistance at a drain voltage of only 0.3 V.
- vbias comes from a replica half at one tenth (Mtr, Mpr, Mnr) with the same 2u fingers as the OTA, so the loads match the tail current when the CMFB node equals vbias.
- CMFB: two 25 fF units of Cc per side from the output to the CMFB node, and one 25 fF Cs per side, refreshed to vcm and vbias in phi1 and placed across Cc in phi2.
- Switches: 1u/0.13u NMOS for the inputs and the phi1a summing-node switch (a pole above 1 GHz with the 42 fF seen through Chold), 0.5u/0.13u for the vcm and precharge switches, and an NMOS plus PMOS pair on phi2 for C2 to the output, so the feedback holds over the full output swing.
- Reset: rst_n low ties the summing nodes, the Chold plates and the outputs to vcm and the CMFB node to vbias, which presets Cc to vcm - vbias.
- Wire estimates (cap_cpara): 4 fF on each summing node, 6 fF on each C1 bottom plate and on each output, 2 fF on each Chold plate, and 3 to 5 fF on the tail, CMFB and vcm nodes.

## 4 Operating point at ss_cold

The table is taken from the benches/preamp_dev.sp run at ss_cold (ss, 1.08 V, -40 C, schematic netlist), as a transient operating point 10 ns into phi1 at 560 ns. Voltages are magnitudes, and margin is |vds| - vdsat with the kit's vdss.

| Device | Id (uA) | Vgs (V) | Vds (V) | Vdsat (V) | Margin (V) | gm (uS) | gds (uS) | Region |
|---|---|---|---|---|---|---|---|---|
| M1 (pair) | 22.0 | 0.523 | 0.511 | 0.118 | 0.39 | 390 | 4.8 | saturation, weak to moderate |
| Mtail | 43.5 | 0.565 | 0.249 | 0.147 | 0.10 | 549 | 11.6 | saturation, moderate |
| M3 (fixed load) | 15.4 | 0.365 | 0.320 | 0.106 | 0.21 | 332 | 10.0 | saturation, weak |
| M5 (CMFB load) | 6.7 | 0.366 | 0.320 | 0.106 | 0.21 | 143 | 4.3 | saturation, weak |
| Mbn (ibias diode) | 10.0 | 0.370 | 0.370 | 0.108 | 0.26 | 208 | 5.9 | saturation, weak |
| Mbp (PMOS diode) | 4.6 | 0.565 | 0.565 | 0.147 | 0.42 | 57 | 0.4 | saturation, moderate |
| Mnr (replica load) | 2.3 | 0.365 | 0.365 | 0.106 | 0.26 | 48 | 1.4 | saturation, weak |

The OTA gain at this point is gm1/(gds1 + gds3 + gds5) = 20.5.

## 5 Results

The figures below are from benches/stability.sp on the schematic netlist. The loops are broken with Tian's method at the hold capacitors (differential) and at the Cc capacitors (common mode), with the switches in their phi1 state.

| Corner | dm_phase_margin_deg | cm_phase_margin_deg | cm_settle_mv |
|---|---|---|---|
| tt | 127.6 | 142.9 | 62.9 |
| ss_cold | 126.0 | 136.2 | 103.5 |
| ff_hot | 130.1 | 151.2 | 31.5 |
| ff_hot_rwcs | 130.1 | 151.2 | 34.9 |

benches/preamp_dev.sp gives these steady-state figures with F - S = 2.6 mV.

| Corner | Gain at the strobe | Output common mode (V) | Supply current (uA) |
|---|---|---|---|
| tt | 15.1 | 0.307 | 63.5 |
| ss_cold | 15.2 | 0.291 | 54.5 |

The supply current at tt splits into about 50 uA of tail, 5 uA in Mbm, 2.5 uA in the replica and 5 uA in the vcm divider.

## 6 Design failures met

- CMFB reference from the ibias diode. With M5 and M6 at L = 1u, their threshold was about 50 mV above that of the L = 2u diode, and the output common mode settled 47 mV above vcm. The loads now use L = 2u throughout and vbias comes from the replica half.
- Replica tail current off by 10 %. The replica tail (one 2u finger) and the main tail (5u fingers) differed in narrow-width threshold. Every device of the replica now has the finger width of its OTA counterpart.
- Replica gate on vcm. In reset, vcm fed the replica pair, which lowered vbias, which pushed the OTA imbalance into vcm, and vcm latched near 0.6 V. The replica pair gate is now on vss.
- Weak common-mode loop. With one Cc unit per side and a 20 % CMFB share, the reset-phase common-mode loop gain stayed below one. Cc is now two units per side and the share is 30 %.
- Timestep too small at ff_hot in the start-up transient (node tail). A 0.2 ns maximum step fixed it.

## 7 Open items

- OTA gain is 18 to 20, not 40. The NMOS loads sit at 0.3 V of drain voltage, where their intrinsic gain is 25 to 30 even at L = 2u to 4u. The steady-state gain is unaffected, but the memory of the last output is about 0.4 per cycle, so one flush cycle does not clear a saturated previous read. A cross-coupled, capacitively biased part of the load, or a higher output common mode, would be needed.
- cm_settle_mv is 31 to 104 mV. In reset the OTA current imbalance of a few microamperes flows through the output reset switches into the 45 kOhm vcm divider, and vcm rises to about 0.6 V. The summing nodes then start far from vcm and relax only by 0.86 per cycle.
- The tail keeps 0.10 V above vdsat at ss_cold, short of 0.15 V.
- The reset-phase common-mode loop gain is only 2 to 5 dB, so the switched-capacitor refresh does most of the common-mode work.
- The C1 array has no dummy units in the schematic yet.
- The stability bench addresses the hold and sense capacitors by their instance names (xchp0, xccp0 and so on), which an extracted netlist must keep.
