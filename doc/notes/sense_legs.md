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

## 2 Sizing

The three clamps are identical, W/L = 80 um / 1 um in 8 fingers. A DC sweep of the kit model at ff, 125 C gives n = 1.29 from the weak-inversion slope and gm nU_T/I_D = 0.85 at 20 uA, which is an inversion coefficient of 0.20 against the 0.3 limit. W = 40 um would give 0.48. The two clamp gates put about 1.5 pF on the gate line, estimated from their area.

The replica gate is low at the fast corner, so the buffer has to work from about 0.24 to 0.47 V. The table gives the replica gate V_G and the knee at each corner (legs_dev bench).

| Corner | V_K (mV) | V_G (mV) |
|---|---|---|
| tt | 135.8 | 365 |
| ss_cold | 147.8 | 467 |
| ff_hot | 124.8 | 238 |
| ff_hot_rwcs | 152.5 | 269 |

The replica alone cannot drive the gate line. It would charge 1.5 pF from 20 uA through a node of about 9 kOhm small-signal resistance, and a decoupling capacitor on it is recharged through the same resistance. The gate line is therefore driven from vdd by a two-stage Miller amplifier in unity gain. Its NMOS input pair (8 um / 1 um each) runs at the replica current density on a 34 kOhm rppd tail resistor. The tail node then sits at the knee, so the tail current is V_K / R_tail = 4 uA at every corner without a bias input. A PMOS mirror (2 um / 0.5 um) loads the pair, and a PMOS common-source stage (16 um / 0.5 um) drives the output into a 22 kOhm rppd load. The Miller capacitor is a 16 um x 16 um cap_cmim (about 0.38 pF) with a 2.5 kOhm nulling resistor. The output reaches the gate line through a transmission gate (NMOS 4 um, PMOS 8 um), and a 2 um NMOS grounds the gate line when leg_en is low. A 1 pF cap_cmim on the replica gate takes the kickback of the input pair.

The buffer's systematic offset is below 1.5 mV at every corner (gate line 365.2 mV against 365.3 mV at tt, 270.7 mV against 269.4 mV at ff_hot_rwcs).

## 3 Results

### 3.1 Fuse voltage

The clamp bench sweeps the fuse from 0.02 R_ref to 1 GOhm on each tap with the legs on, adds a copy of the legs with no fuse element, and steps leg_en from low to high with an open and a missing fuse on the high tap. The figures below are from `signoff sim` runs of the clamp bench on the schematic netlists.

| Corner | Low tap (V) | Normal tap (V) | High tap (V) | Enable step (V) | fuse_max_v (V) |
|---|---|---|---|---|---|
| tt | 0.190 | 0.195 | 0.207 | 0.219 | 0.219 |
| ss_cold | 0.190 | 0.195 | 0.205 | 0.213 | 0.213 |
| ff_hot | 0.197 | 0.202 | 0.214 | 0.228 | 0.228 |
| ff_hot_rwcs | 0.227 | 0.233 | 0.246 | 0.261 | 0.261 |
| ff_hot at 1.08 V | 0.194 | 0.199 | 0.212 | 0.224 | 0.224 |
| ff_hot_rwcs at 1.08 V | 0.223 | 0.230 | 0.243 | 0.257 | 0.257 |

The limit of 0.3 V is met with 39 mV to spare at ff_hot_rwcs. The largest value is always the overshoot of the enable step, about 15 mV above the static open-fuse voltage. The open fuse and the missing fuse give the same voltage within 1 uV. The fuse row has no mismatch samples, so the replica-to-clamp mismatch is not in these figures.

With the legs off and no fuse element, F is held at 49 mV at ff_hot and 53 mV at ff_hot_rwcs by the subthreshold current of the grounded clamp, and at 1.6 mV at tt.

### 3.2 Enable step

The legs_dev bench turns the legs on at 100 ns with a 4 kOhm fuse on the normal tap and measures the gate line and the difference V_F - V_S. The gate line reaches its level within about 5 ns, then overshoots by 6 to 12 mV while the buffer recovers from the charge shared with the grounded gates. The settling times after leg_en rises are given below.

| Corner | Gate line within 2 mV (ns) | V_F - V_S within 0.5 mV (ns) | Gate overshoot (mV) |
|---|---|---|---|
| tt | 48 | 37 | 6.3 |
| ss_cold | 28 | 43 | 0.4 |
| ff_hot | 61 | 32 | 10.8 |
| ff_hot_rwcs | 62 | 36 | 12.4 |

Both clamps share the gate line, so its remaining error moves the knee of both legs together and does not reach V_F - V_S while both nodes stay below the knee.

### 3.3 Supply current

The block draws 20.9 uA from vdd at tt with the legs on or off (legs_dev bench, transient average, bench currents excluded). The buffer's output stage takes 16.6 uA of this and its input pair 4 uA. The current follows V_G through the output load, from 15.5 uA at ff_hot_rwcs to 23.5 uA at ss_cold.

## 4 Design failures met

**Gate line settling with a larger Miller capacitor.** A 22 um x 22 um Miller capacitor (about 0.73 pF) with a 16 kOhm output load and a 5 kOhm nulling resistor, tried to damp the gate overshoot, cut the overshoot at ff_hot_rwcs from 12 to 8 mV but stretched the 2 mV settling of the gate line to 78 ns, past the 75 ns allowed. The 16 um x 16 um capacitor was kept.

**Tail current raised to damp the overshoot.** Halving the tail resistor (8 uA) brought the gate settling at ff_hot_rwcs to 56 ns but left the overshoot at 10 mV, added 9 uA of supply current and doubled the buffer offset to 2.3 mV. The 4 uA tail was kept.

## 5 Open points

The gate overshoot after enable comes from the charge that the grounded gates take from the buffer output, which drops the output to near 0 V and leaves the Miller capacitor to be recharged by the 4 uA tail. It costs about 15 mV of fuse voltage on the high tap. A decoupling capacitor on the buffer output, ahead of the transmission gate, would shrink that drop, at the cost of a larger output stage for the same phase margin.

An NMOS source follower was not used as the output stage, because its gate would need V_G plus a body-affected V_GS, about 0.8 V at ss_cold and 1.08 V. The replica's drain sits at its own gate, 0.1 V above its source at ff_hot, while an open-fuse clamp has its drain at the bench rail. The kit model at ff, 125 C needs 98 mV of V_GS for 20 uA at V_DS = 0.1 V and 61 mV at 1.2 V, so the open-fuse voltage carries about 35 mV of drain-induced shift, which is inside the measured 0.261 V.
