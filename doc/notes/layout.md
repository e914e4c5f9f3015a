# preamp layout

## 1 Design

The preamplifier core is drawn by scripts/layout/preamp.tcl, a Magic script that places the kit's own device generators (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd) and wires them at coordinates computed from the device lists. `make layout` writes build/layout/preamp.gds, and scripts/layout/extblock.py then adds the EXTBlock layer (111/0) over the rppd bodies, which Magic leaves out. `make layout-plot` draws doc/img/preamp_layout.png. The layout, its GDS and the extraction are build output.

The cell measures 105.5 um x 149.9 um (15,848 um² by signoff's figure). All devices are drawn at their schematic sizes.

![preamp layout](../img/preamp_layout.png)

## 2 Floorplan

The capacitor array is placed at the top, the transistors in six rows below it, and the sixteen rppd units stand upright at the left edge: four 50 kOhm bars (0.5u/96u) of the bias and twelve 6.25 kOhm bars (0.5u/12u) of the oref divider. The rows are listed below from the top.

| Row | Devices |
|---|---|
| 6 | cascodes M7, M8 and input pair M1, M2 |
| 5 | loads M3 to M6, summing-node switches S6 and R1 |
| 4 | tail Mtail, reset inverter PMOS |
| 3 | input, reference and feedback switches S1 to S5, S7, R3, R6p, replica Mpr, xref diode Mpx |
| 2 | CMFB switches S8 to S11, R2, R6n, R4, R5, reset inverter NMOS, Mbp, Mcb, Mtr |
| 1 | bias NMOS Mbn, Mbm, Mcd, Mcr, Mnr, Mnx |

Each transistor has a guard ring and gate contacts on top only. Devices right of the middle are drawn as mirror images of their partners on the left, so their gate stub, their guard-ring tap and, for an odd finger count, their source and drain strips are swapped about the device centre. Source and drain strips drop on Metal2 into the band below their row, and gates rise on Metal2 into the band above. Each band holds one Metal3 track for each net. Metal4 trunks at the left and right edges join the tracks of a net across bands, with the p-half and shared nets on the left and the n-half nets on the right. The phase and reset lines have their trunks on the left, outside the vss trunk, and cmfb has the outermost trunk on the right, so no trunk of a switching line runs beside it. The summing nodes have their own trunks inside the rows, xp at x = -11 um and xn at x = +11 um, close to their devices. The capacitor plates come down on Metal4 into their own band under the array. All ports and the probed nets (xref, oref, vbias, xp, xn, hp, hn, tail) are labelled on their trunks. phi1_b, phi1a_b and phi2a_b have nothing inside the cell and are isolated Metal4 pins.

## 3 Matching

The C1, C2 and hold units of both halves form one 6 x 4 array of 25 fF cap_cmim units at a 5.6 um pitch, with two dummies inside it and a ring of 24 dummies around it, 26 dummies in all with both plates on vss. C1 and C2 of one half are the image of the other half's turned about the centre of the array. The eight C1 units of each half have their centroid exactly at the centre, and so have the two hold units of each half. C2p and C2n sit 1.5 columns and half a row from the centre, on opposite sides of it, because a single unit cannot be centred in an array of even size. The array is shown below by unit, top row first (D is an inner dummy).

| Row | Column 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| 3 | Hp | C1p | C1p | D | C1n | Hn |
| 2 | C1n | C2n | C1n | C1n | C1n | C1p |
| 1 | C1n | C1p | C1p | C1p | C2p | C1p |
| 0 | Hn | C1p | D | C1n | C1n | Hp |

Neighbouring units of one half share both plates through Metal5 and TopMetal1 bridges, and C2 shares only its top plate with its C1 neighbours. The CMFB units Cc and Cs stand in a column of three on each side of the ring, mirrored.

The input pair and the cascodes are each split into two 6-finger halves, placed in one row as M7a M8a M1a M2a M2b M1b M8b M7b. The loads are split into 3-finger halves placed M3 M4 M5 M6 M6 M5 M4 M3. The tail is four equal 6-finger quarters.

## 4 Summing nodes

The top plates of the summing nodes leave the array on four TopMetal2 columns, xp on columns 1 and 2 and xn on their mirror images 4 and 3. Every summing column runs from the top row down over the ring to a drop 6.1 um below it, so the TopMetal2 of xp and xn is an exact mirror image. The units that a column passes over without a via are, in the two halves, images of each other. The hold top plates leave over the ring, the two upper units sideways on TopMetal2 to drops beside the ring and the two lower units down columns 0 and 5. The bottom-plate taps of the two halves mirror each other in x.

The order of the tracks in a band follows four rules.

- The summing-node tracks lie on the side where the stubs come in, so that the stubs of nets other than xp and xn do not cross them. Two empty tracks keep them from the rest of the band.
- In the caps band and the strip band of row 5, xp stays left and xn right of the middle, so the two share one track, split in two. In the gate band of row 6 both nodes span the middle, and they have their own tracks with an empty one between them.
- The other nets of the halves follow as neighbouring pairs (hp next to hn, ap next to an), so that the stubs of a pair end at almost the same depth.
- A shared track within the height of the summing trunks is drawn symmetric about the middle of the cell.

The coupling of the summing nodes is given below, summed per partner from build/extracted/preamp.spice by `make layout-coupling` (signoff extract, then scripts/layout/coupling.py). The first-pass figures are from the layout before the changes of this note, extracted with the same command. For a net of a half, xp is listed with the p net and xn with its n image. phi1, phi1_b, phi1a_b, phi2, phi2_b, phi2a, phi2a_b and rst_n have no capacitor to either summing node in either extraction.

| Partner | First pass xp (fF) | xn (fF) | Difference (fF) | Now xp (fF) | xn (fF) | Difference (fF) |
|---|---|---|---|---|---|---|
| phi1a | 0.053 | 0.027 | +0.026 | 0.046 | 0.046 | 0.000 |
| rst | 0.040 | 0.014 | +0.026 | 0.042 | 0.042 | 0.000 |
| output of the same half | 0.854 | 0.848 | +0.006 | 0.890 | 0.856 | +0.034 |
| output of the other half | 0.001 | 0.009 | -0.007 | 0.050 | 0.064 | -0.014 |
| a node of the same half | 4.004 | 4.150 | -0.146 | 3.790 | 3.794 | -0.003 |
| a node of the other half | 1.831 | 0.558 | +1.273 | 0.537 | 0.534 | +0.003 |
| b node of the same half | 0.428 | 0.471 | -0.043 | 0.492 | 0.491 | +0.001 |
| b node of the other half | 0.098 | 0.157 | -0.060 | 0.570 | 0.589 | -0.019 |
| hold node of the same half | 4.447 | 4.314 | +0.134 | 1.400 | 1.399 | +0.002 |
| hold node of the other half | 0 | 0 | 0 | 1.327 | 1.328 | 0.000 |
| hold output of the same half | 0.345 | 0.355 | -0.011 | 0.121 | 0.124 | -0.002 |
| hold output of the other half | 0 | 0 | 0 | 0.431 | 0.451 | -0.020 |
| vss | 13.341 | 10.398 | +2.942 | 10.227 | 9.996 | +0.231 |
| vcasc | 1.634 | 4.511 | -2.877 | 0.205 | 0.449 | -0.243 |
| xref | 1.490 | 0.590 | +0.901 | 1.225 | 1.144 | +0.080 |
| tail | 3.931 | 3.923 | +0.009 | 4.335 | 4.096 | +0.239 |
| between xp and xn | 8.619 | | | 6.941 | | |
| total | 42.212 | 40.403 | +1.809 | 33.260 | 33.027 | +0.233 |

Every phase line now couples onto xp and xn within 0.001 fF of each other, and every net of the halves within 0.034 fF of its image. The remaining differences, about 0.24 fF each, are to the dc nets vss, vcasc and tail. The vcasc and tail parts come from the gate band of row 6, where the lower summing track (xp) lies next to the guard rings and gate bars of the row and the upper one (xn) nearer the vcasc track. In an earlier state of the layout, swapping these two tracks changed the sign of both parts and raised the vcasc part to 0.92 fF, so xp keeps the lower track.

## 5 Switching lines

The phase lines (phi1, phi1a, phi2, phi2a and their complements) and the reset lines (rst, rst_d_n, rst_n) are grouped in each band next to the row that they serve, between two Metal3 shield tracks on vss. The shields span the whole band and join the vss trunk. cmfb takes the track nearest its row, beyond the shield, so that no other high-impedance net lies beside it in the band. The other nets keep the order of section 4, away from the row, so that the far ends of two neighbouring bands carry no switching line. Each band that holds a switching line is 1.1 um higher for its two shields.

The table below gives the largest coupling of any switching line onto each high-impedance node. The capacitors of build/extracted/preamp.spice are summed per pair of nets by `make layout-coupling` (signoff extract, then scripts/layout/coupling.py with --nodes and --lines), which also prints the worst figure as worst_line_fF. The first columns are the same count on the extraction of the layout before the shields, the last ones the layout of section 6 with the short oref divider bars, whose longer tap wire raised the figure of oref from 0.190 fF (rst) to 0.365 fF (rst_d_n). The limits are 0.3 fF for the CMFB nets (cmfb, cc_cmfb, rst_cmfb) and 0.5 fF for the others.

| Node | Before, line | Before (fF) | Now, line | Now (fF) |
|---|---|---|---|---|
| cmfb | phi1a | 10.976 | rst | 0.092 |
| cc_cmfb | none | 0 | none | 0 |
| rst_cmfb | rst | 4.337 | rst | 0.042 |
| oref | rst_d_n | 1.451 | rst_d_n | 0.365 |
| xref | rst | 7.247 | phi2a | 0.220 |
| vbias | rst | 10.956 | rst | 0.202 |
| vcasc | rst_d_n | 0.463 | rst | 0.122 |
| pbias | rst | 12.091 | rst | 0.409 |
| hp | rst | 0.108 | rst | 0.099 |
| hn | rst_n | 0.061 | phi1a | 0.045 |
| cp | rst_d_n | 0.153 | rst | 0.175 |
| cn | rst_n | 0.057 | rst | 0.042 |
| sp_t | rst_d_n | 0.102 | rst | 0.121 |
| sp_b | rst_d_n | 0.113 | rst | 0.141 |
| sn_t | rst_n | 0.050 | phi1a | 0.015 |
| sn_b | rst_n | 0.056 | phi1a | 0.018 |

What remains lies mostly inside the switches, between the gate and the strips of one device, and where stubs cross the tracks of other nets. The coupling of cmfb to oref fell from 7.832 fF to 0.085 fF and to vbias from 9.714 fF to 0.835 fF. The cmfb net now carries 37.0 fF to vss, against 13.7 fF before, and 42.9 fF in all, against 50.3 fF. rst_cmfb sits beside pbias in the strip band of row 2 and carries 3.9 fF to it.

## 6 Verification

The results below are from `signoff run signoff/preamp.toml -j 2 --out build/signoff_layout` on the layout at the state of this note, whose last line was `SIGNOFF PASS preamp: 6 passed; not applicable: lef, rebuilt, goals`.

| Check | Result |
|---|---|
| DRC, kit KLayout deck with the maximal rules | 0 violations |
| LVS against build/xschem/preamp.spice | match |
| pex | passes, capacitance only |
| Layout fault preamp_sum_via_column | caught by LVS |
| preamp_reset_phase_margin, ss_cold, extracted netlist | 115.8 deg (at least 60) |

## 7 Kit rules

scripts/layout/rules.py measures two rules of the kit on the GDS with KLayout's Python module, and `make layout-rules` runs it on build/layout/preamp.gds. Its layer numbers are those of the kit's KLayout technology, and it gates nothing, since DRC is signoff's. For LU.b it grows the substrate ties (pSD Activ outside NWell) by a disk until every N+ area outside NWell is covered, and reports that distance. For the wide-line rules it reports the smallest space between a line wider than the limit and any shape of its layer over a parallel run above the limit. The figures below are from `make layout-rules` on the layout of section 6.

| Rule | Limit (um) | Found (um) |
|---|---|---|
| LU.b, N+ to substrate tie | at most 20 | 1.926 |
| M1.e, Metal1 wider than 0.3, run above 1 | at least 0.22 | no such line |
| M2.e, Metal2 wider than 0.39, run above 1 | at least 0.24 | no neighbour within 2.4 |
| M3.e, Metal3 wider than 0.39, run above 1 | at least 0.24 | no neighbour within 2.4 |
| M4.e, Metal4 wider than 0.39, run above 1 | at least 0.24 | no such line |
| M5.e, Metal5 wider than 0.39, run above 1 | at least 0.24 | 0.370 |
| M1.f to M5.f, wider than 10, run above 10 | at least 0.6 | no such line |
| TM2.bR, TopMetal2 wider than 5, run above 50 | at least 5 | no such line |

Every NMOS has its own guard ring, so LU.b is met with a wide margin. The 0.37 um on Metal5 is the gap between the bottom plates of neighbouring capacitor units.

## 8 Design failures met

- Gate vias of the kit too close to the strips. The kit's gate via puts its Metal2 0.1 um from the Metal2 of the source and drain strips (M2.b), and its joined-gate bar runs straight over them. The gates are now drawn without the kit's vias, and the script places Metal1 to Metal2 vias 0.2 um above each gate contact and joins the fingers there.
- Joined gates without contacts. With viagate 0 and conn_gates 1 the kit drew no poly contacts at all, and LVS found the fingers as separate devices. The fingers are now joined by the script.
- pSD too close to the gates. With the bottom gate contact left out, the kit places the guard ring 0.3 um short of the pSD spacing to the gate (pSD.i, pSD.j). The ring distance is set to 0.8 um.
- Metal1 area of 0.3 um fingers. The strip of a 0.3 um finger (Mrn, Mrn2) is under the Metal1 minimum area (M1.d), so each such strip gets a Metal1 patch.
- EXTBlock missing. Magic writes rppd without EXTBlock, so it is added to the GDS after Magic.
- Metal2 area at the resistor ends. A lone rppd end pad is under the Metal2 minimum area (M2.d). Each end now carries a jumper or a Metal2 wire to its trunk.
- TopMetal1 notch. A 1.64 um tab into a 2.0 um drop pad left a notch under the 1.64 um TopMetal1 spacing (TM1.b). The tabs are now as high as the pads.
- Bottom-plate shorts. The dummy ring tap shared its x with the bp tap of the column above, which shorted the C2 bottom plates to vss. The ring is now tapped at its corner, and the taps of one column have their own offsets.
- Cell renamed by Magic. `save` with a path renames the cell to the path, so the kit cells are saved with `cellname filepath` instead.
- Unequal summing-node wiring. Horizontal TopMetal2 lines gave xp two rows and xn one, and the alphabetical track order put xp and xn next to different nets (an on one side, vcasc on the other). The summing nodes now use mirrored TopMetal2 columns and the track order of section 4.
- Devices not mirrored. The gate stub of an even-fingered device sat half a pitch right of its centre on both sides of the row, and the guard rings of both sides were tapped on the left. Devices right of the middle are now drawn as mirror images. Together with the new track order, this cut the vcasc difference between xp and xn from 2.9 fF to 0.5 fF.
- Hold track beside the summing track. Placing the hold nets directly beside the summing nodes in the bands doubled the hold coupling to 10.6 fF, so empty tracks now separate the summing nodes from the rest.
- Empty tracks lost. Tcl's concat drops empty arguments, so spacer tracks written as bare "" vanished from the band order. They are written as list elements instead.
- Long summing runs. The summing-node tracks ran out to trunks at the cell edge, which cost about 4.5 fF of wiring on each node. Moving the trunks inside the rows brought the totals from 38.3 fF and 37.2 fF to 33.7 fF and 33.0 fF.
- Phase line longer on one side. The phi1a track runs out to its trunk on the left only. With the summing trunks inside the rows, the extraction gave 0.155 fF of phi1a on xp against 0.046 fF on xn. Shared tracks within the height of the summing trunks are now drawn symmetric about the middle, which brought both to 0.046 fF.
- Taps of one half deeper. Pairs nested about the middle of a band put every p-half track below its n-half image, so the p stubs ran further beside the xn trunk than the n stubs beside the xp trunk, and the hold outputs differed by 0.19 fF. Pairs now sit side by side.
- Phase line beside the CMFB gate. The gate band of row 5 held cmfb directly beside phi1a, and Magic extracted 11.0 fF between them. cmfb floats in phi1 with about 50 fF, so every phi1a edge moved it by well over 100 mV, and cm_settled on the extracted cell reached 23.3 mV at tt and 38.7 mV at ss_cold (5.6 mV and 4.3 mV on the schematic). The same banding put rst beside vbias (11.0 fF), pbias (12.1 fF), xref (7.2 fF) and rst_cmfb (4.3 fF). The switching lines now lie between vss shields next to their rows (section 5), and no switching line couples more than 0.41 fF onto any high-impedance node, or more than 0.1 fF onto the CMFB nets. cm_settled was then still missed on the extracted cell, by more than before at three corners (next item).
- Output common mode at the first strobe. With the first shields in place, cm_settled missed on the extracted cell: 33.5, 14.1, 58.5 and 69.6 mV at tt, ss_cold, ff_hot and ff_hot_rwcs against 20 mV (before the shields 23.3, 38.7, 0.2 and 6.6 mV; `signoff sim` of the stability bench on the extracted cell). The cause was the 146 kOhm oref divider, which had not settled when the first reset ended and dipped at the release (preamplifier notes, section 7), not a single coupling capacitor. With the divider in 6.25 kOhm units the figures are 0.96, 0.06, 6.6 and 8.6 mV on the extracted cell (CI run on commit 8c71d32).

## 9 Open items

- The closed-loop gain and the memory of the last output (preamp_dev) have not been run on the extracted netlist; the residual sense offset and every whole-path bench run on it in CI.
- C2p and C2n are off the array centre, so a linear gradient of the MIM capacitance changes the C2 to C1 ratio of the two halves in opposite directions.
- The summing nodes carry 33.3 fF and 33.0 fF of wiring against the 4 fF estimate of the schematic, of which 6.9 fF lies between them.
- The shared tracks drawn symmetric about the middle widen the cell by 2.5 um on the right.
