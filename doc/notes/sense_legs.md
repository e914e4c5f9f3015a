# sense_legs

## 1 Design

The block holds the two source clamps of the read path and the replica that biases them. The bench read and reference currents are pushed into the drains of the fuse clamp (MFUSE, source on the fuse node F) and the reference clamp (MREF, source on the ladder top). The bench clamp current flows through the diode-connected replica (MREPLICA) into R_x = 6.8 kOhm rppd, so the replica gate sits at V_K + V_GS with the knee V_K = I_clamp R_x = 1.7 V_T. A buffer copies the replica gate onto the clamp gate line while leg_en is high. When leg_en is low, the gate line is grounded and the replica and buffer stay biased.

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| leg_en | input | high turns the legs on |
| iread | analog | bench read current, drain of the fuse clamp |
| iref | analog | bench reference current, drain of the reference clamp |
| iclamp | analog | bench clamp current, replica drain and gate |
| fuse | analog | node F, source of the fuse clamp |
| ref_top | analog | top of the reference ladder, source of the reference clamp |
| drive | output | gate buffer output, ahead of the transmission gate |
| sense | input | feedback input of the gate buffer, tied to drive one level up |

The buffer loop is closed outside the block, at the level above, so that the buffer bench can break it on the schematic and on a later extracted netlist alike. Every instance of sense_legs must tie sense to drive.

## 2 Sizing

The three clamps are identical, W/L = 80 um / 1 um in 8 fingers. A DC sweep of the kit model at ff, 125 C gives n = 1.29 from the weak-inversion slope and gm nU_T/I_D = 0.85 at 20 uA, which is an inversion coefficient of 0.20 against the 0.3 limit. W = 40 um would give 0.48. The two clamp gates put about 1.5 pF on the gate line, estimated from their area.

The replica gate is low at the fast corner, so the buffer has to work from about 0.24 to 0.47 V. The table gives the replica gate V_G and the knee at each corner (legs_dev bench).

| Corner | V_K (mV) | V_G (mV) |
|---|---|---|
| tt | 135.8 | 365 |
| ss_cold | 147.8 | 467 |
| ff_hot | 124.8 | 238 |
| ff_hot_rwcs | 152.5 | 269 |

The replica alone cannot drive the gate line. It would charge 1.5 pF from 20 uA through a node of about 9 kOhm small-signal resistance, and a decoupling capacitor on it is recharged through the same resistance. The gate line is therefore driven from vdd by a two-stage Miller amplifier in unity gain. Its NMOS input pair (8 um / 1 um each) runs at the replica current density on a 34 kOhm rppd tail resistor. The tail node then sits at the knee, so the tail current is V_K / R_tail = 4 uA at every corner without a bias input. A PMOS mirror (2 um / 0.5 um) loads the pair, and a PMOS common-source stage (16 um / 0.5 um) drives the output into a 22 kOhm rppd load. The Miller capacitor is a 16 um x 16 um cap_cmim (about 0.38 pF) with a 12 kOhm rppd nulling resistor (1 um x 47 um). The resistor places a left-half-plane zero near the pole of the gate line. The output reaches the gate line through a transmission gate (NMOS 4 um, PMOS 8 um), and a 2 um NMOS grounds the gate line when leg_en is low. A 1 pF cap_cmim on the replica gate takes the kickback of the input pair.

The buffer's systematic offset is below 1.5 mV at every corner (gate line 365.2 mV against 365.3 mV at tt, 270.7 mV against 269.4 mV at ff_hot_rwcs).

## 3 Results

### 3.1 Fuse voltage

The clamp bench sweeps the fuse from 0.02 R_ref to 1 GOhm on each tap with the legs on, adds a copy of the legs with no fuse element, and steps leg_en from low to high with an open and a missing fuse on the high tap. The figures below are from `signoff sim` runs of the clamp bench on the schematic netlists, with the 12 kOhm nulling resistor.

| Corner | Low tap (V) | Normal tap (V) | High tap (V) | Enable step (V) | fuse_max_v (V) |
|---|---|---|---|---|---|
| tt | 0.190 | 0.195 | 0.207 | 0.220 | 0.220 |
| ss_cold | 0.190 | 0.195 | 0.205 | 0.210 | 0.210 |
| ff_hot | 0.197 | 0.202 | 0.214 | 0.226 | 0.226 |
| ff_hot_rwcs | 0.227 | 0.233 | 0.246 | 0.260 | 0.260 |
| ff_hot at 1.08 V | 0.194 | 0.199 | 0.212 | 0.222 | 0.222 |
| ff_hot_rwcs at 1.08 V | 0.223 | 0.230 | 0.243 | 0.256 | 0.256 |

The limit of 0.3 V is met with 40 mV to spare at ff_hot_rwcs. The largest value is always the overshoot of the enable step, about 14 mV above the static open-fuse voltage. The open fuse and the missing fuse give the same voltage within 10 uV. The fuse row has no mismatch samples, so the replica-to-clamp mismatch is not in these figures.

With the legs off and no fuse element, F is held at 49 mV at ff_hot and 53 mV at ff_hot_rwcs by the subthreshold current of the grounded clamp, and at 1.6 mV at tt.

### 3.2 Gate buffer loop

The buffer bench (benches/buffer.sp) ties sense to drive through a Tian probe, a series voltage source with a current source into its drive side, and closes the loop at DC. The legs are on, with the bench currents, the ladder on the normal tap, and the preamplifier input capacitors on F and S. The loop gain is taken from one AC run with each injection, from 1 kHz to 10 GHz at 40 points a decade, and meas.loop reads the phase margin at the first unity crossing. The run is repeated with the fuse at 80 Ohm, 4 kOhm, 6 kOhm and open, and the row takes the smallest margin. The lowest fuse is always the worst, because the fuse clamp's source is then held and its whole gate-source capacitance loads the gate line. Every run had a single unity crossing. The gain margin, read where the phase first reaches -180 degrees, is the smallest over the four fuse states and is printed for information (gain_margin_db).

The following table gives the figures at each corner, from `signoff sim` runs on the schematic netlists.

| Corner | phase_margin_deg (80 Ohm fuse) | Open fuse (deg) | Crossover (MHz) | Loop gain at 1 kHz (dB) | Gain margin (dB) |
|---|---|---|---|---|---|
| tt | 75.3 | 92.3 | 14.5 | 43.2 | 24.9 |
| ss_cold | 91.8 | 102.9 | 16.2 | 45.2 | 24.6 |
| ff_hot | 66.2 | 82.3 | 11.4 | 38.9 | 27.6 |
| ff_hot_rwcs | 66.6 | 84.5 | 11.4 | 39.9 | 26.4 |

The row gate_buffer_phase_margin asks for 60 degrees at every corner. The crossings are given in the crossings datasheet.

### 3.3 Enable step

The legs_dev bench turns the legs on at 100 ns with a 4 kOhm fuse on the normal tap and measures the gate line and the difference V_F - V_S. The gate line reaches its level within about 5 ns, then overshoots by up to 8 mV while the buffer recovers from the charge shared with the grounded gates. The settling times after leg_en rises are given below (`make legs-dev`, which runs every corner).

| Corner | Gate line within 2 mV (ns) | V_F - V_S within 0.5 mV (ns) | Gate overshoot (mV) |
|---|---|---|---|
| tt | 49 | 37 | 7.0 |
| ss_cold | 36 | 45 | 0.9 |
| ff_hot | 65 | 33 | 7.7 |
| ff_hot_rwcs | 68 | 36 | 8.3 |

Both clamps share the gate line, so its remaining error moves the knee of both legs together and does not reach V_F - V_S while both nodes stay below the knee.

### 3.4 Supply current

The block draws 20.9 uA from vdd at tt with the legs on or off (legs_dev bench, transient average, bench currents excluded). The buffer's output stage takes 16.6 uA of this and its input pair 4 uA. The current follows V_G through the output load, from 15.5 uA at ff_hot_rwcs to 23.5 uA at ss_cold.

## 4 Design failures met

**Phase margin of the gate buffer below 60 degrees.** With a 2.5 kOhm nulling resistor, the first buffer bench gave 58.7 degrees at tt, 55.0 at ff_hot and 53.2 at ff_hot_rwcs, with an 80 Ohm fuse (69.7 at ss_cold). The resistor only cancelled the right-half-plane zero of the Miller capacitor, and the second pole, set by the output stage and the 1.5 pF of clamp gates behind the transmission gate, sat close to the 11 MHz crossover. The resistor was raised in steps to 3.7, 5, 6.4, 9.4 and 12 kOhm, which gave 54.9, 56.7, 58.6, 62.5 and 66.6 degrees at ff_hot_rwcs. The crossover stayed near 11 MHz. 12 kOhm was kept. It lengthens the 2 mV settling of the gate line at ff_hot_rwcs from 62 to 68 ns, still inside 75 ns, and leaves fuse_max_v at 0.260 V.

**Gate line settling with a larger Miller capacitor.** A 22 um x 22 um Miller capacitor (about 0.73 pF) with a 16 kOhm output load and a 5 kOhm nulling resistor, tried to damp the gate overshoot, cut the overshoot at ff_hot_rwcs from 12 to 8 mV but stretched the 2 mV settling of the gate line to 78 ns, past the 75 ns allowed. The 16 um x 16 um capacitor was kept.

**Tail current raised to damp the overshoot.** Halving the tail resistor (8 uA) brought the gate settling at ff_hot_rwcs to 56 ns but left the overshoot at 10 mV, added 9 uA of supply current and doubled the buffer offset to 2.3 mV. The 4 uA tail was kept.

## 5 Open points

The gate overshoot after enable comes from the charge that the grounded gates take from the buffer output, which drops the output to near 0 V and leaves the Miller capacitor to be recharged by the 4 uA tail. It costs about 15 mV of fuse voltage on the high tap. A decoupling capacitor on the buffer output, ahead of the transmission gate, would shrink that drop, at the cost of a larger output stage for the same phase margin.

An NMOS source follower was not used as the output stage, because its gate would need V_G plus a body-affected V_GS, about 0.8 V at ss_cold and 1.08 V. The replica's drain sits at its own gate, 0.1 V above its source at ff_hot, while an open-fuse clamp has its drain at the bench rail. The kit model at ff, 125 C needs 98 mV of V_GS for 20 uA at V_DS = 0.1 V and 61 mV at 1.2 V, so the open-fuse voltage carries about 35 mV of drain-induced shift, which is inside the measured 0.260 V.
