# krimar_core_model: real-number model of the analog path

## 1 Ports

The model is model/krimar_core_model.sv, module krimar_core_model, for Icarus (iverilog -g2012). Its ports follow the krimar_core subcircuit, with the analog pins as SystemVerilog reals.

| Port | Type | Function |
|---|---|---|
| vdd, vss | real input | supply, V; below 0.9 V the latch gives x |
| clk | logic input | 20 MHz clock, phi1 while high, phi2 while low |
| amp_rst_n | logic input | low presets the preamplifier output to zero |
| leg_en | logic input | low takes the read, reference and clamp currents off |
| cds_en | logic input | high lets the clk rising edge strobe the latch |
| tap_low, tap_norm, tap_high | logic input | one-hot tap select |
| fuse | real input | fuse resistance at the present temperature, Ohm; 1e12 or more is open |
| iread, iref, iclamp, ibias | real input | bench currents, A; below 2 uA of ibias the latch gives x |
| cmp_q | logic output | 1 when node F is above node S, held until the next strobe |

Testbenches read two module-level reals: r_ref (R_ref at the present temperature, Ohm) and temp (C). A fuse at a given ratio is set as fuse = ratio x r_ref, which already holds the fuse's own tempco of 3.1e-3 /K. The levels v_fuse, v_sel and v_out can be probed as well.

## 2 Equations

R_ref follows its temperature, unless a measured value is given with +r_ref:

    R_ref = R_ref,27 (1 + tc1 (T - 27) + tc2 (T - 27)^2)

The selected tap k has the open level V_k = I_ref k R_ref, where k is the tap ratio with its switch, and a source resistance R_s = k R_ref + R_sw, since the ladder is fed from a current. The bleeder R_b runs from F to S, so below the clamp knee

    V_F = R_F (I_read (R_b + R_s) + V_k) / (R_F + R_b + R_s)
    V_S = (V_k + V_F R_s / R_b) / (1 + R_s / R_b)

The clamp knee is V_K = I_clamp R_x with R_x = 1.7 R_ref. Where V_F would lie above it, the fuse clamp runs short of current and node F settles where

    V_F = V_K + n U_T ln(I_read / (V_F / R_F + (V_F - V_S) / R_b))

which the model solves by bisection. An open fuse leaves only the bleeder term.

The preamplifier updates at each clk rising edge that ends a phi2 run outside reset:

    out(n) = limit(G (V_F - V_S + V_os) + m out(n - 1), +-swing)

amp_rst_n low presets out to zero, and a cycle whose phi2 began in reset does not count. At the same edge, with cds_en high, the latch takes cmp_q = (out + V_latch > 0).

## 3 Parameters

Every parameter is a plusarg of the same name. The defaults are the tt values of the model bench.

| Plusarg | Default | Unit | Meaning |
|---|---|---|---|
| temp | 27 | C | temperature |
| r_ref_27 | 3991.7 | Ohm | R_ref at 27 C |
| r_ref_tc1, r_ref_tc2 | 1.44e-4, 3.9e-7 | 1/K, 1/K^2 | R_ref tempco, fitted from -40 to 125 C at tt |
| r_ref | from the above | Ohm | R_ref at temp, measured |
| ratio_low, ratio_norm, ratio_high | 0.75, 1.0, 1.5 | | tap ratios with their switches |
| r_switch | 903 | Ohm | tap switch on-resistance |
| bleed_ratio | 4.0 | | R_b / R_ref |
| knee_ratio | 1.7 | | R_x / R_ref |
| clamp_slope | 1.79 | | n of the clamp above the knee |
| gain | 7.45 | | G, one cycle |
| memory | 0.42 | | m |
| input_offset | 1.4e-4 | V | V_os at the fuse node, positive favours 1 |
| swing | 0.66 | V | output limit |
| latch_offset | 0 | V | V_latch at the latch input, positive favours 1 |

A memory of 0.42 replaces the hand estimate of 0.17 a cycle in the preamplifier notes, section 2: the fit over cycles 2 to 5 of a 3 mV step gives a memory of 0.42 to 0.44 and a settled gain G / (1 - m) of 12.4 to 13.4 over the four corners.

## 4 Characterisation and comparison

The model bench (bench "model", command python3 -m meas.model_bench) runs at each corner in its own folder:

1. benches/model/dc.sp: operating points of the ladder on an ideal 20 uA (R_ref from the normal tap node, the three tap levels with the bleeder open, the switch resistance from 1 uA into S, R_b from a driven fuse end), and of the legs and ladder on bench currents (I_read, I_ref, I_clamp, the knee and the open-fuse levels of F and S).
2. benches/model/preamp.sp: clock generator, preamplifier and latch load, F and S behind 2.4 and 3.4 kOhm, six cycles after reset with F - S at 0, 0, 3 mV, 3 mV, 0 and 100 mV. Gain and memory come from cycles 2 to 5, the input offset from cycle 1, the swing from cycle 6.
3. benches/model/latch.sp: StrongARM offset by ten bisection strobes.
4. benches/model/trip_search.sv: the model in Icarus with these parameters and the bench currents of step 1; 24 bisection reads a tap.
5. benches/model/trip.sp, once a tap: the transistor trip at the same corner without mismatch, as in the offset bench. Each read starts from the operating point with the legs off, then SETTLE, one FLUSH, SENSE and the strobe. Four reads over plus and minus 1.6 mV at the fuse node around the tap ratio, four more when all fall on one side, and a failure when the search still ends on its limit.

The figure trip_ratio_error_pct is the largest |model - transistor| over the three taps in percent of the tap ratio. The table gives one run of the bench a corner, through signoff sim, on the extracted preamplifier and the other leaves as schematics. The transistor trip is known to a step of 0.0022 to 0.0027 in ratio.

| Corner | Model low / norm / high | Transistor low / norm / high | Error (%) | Wall (s) |
|---|---|---|---|---|
| tt | 0.7474 / 0.9971 / 1.4966 | 0.7513 / 1.0012 / 1.4988 | 0.52 | 199 |
| ss_cold | 0.7498 / 0.9997 / 1.4996 | 0.7558 / 1.0058 / 1.5058 | 0.80 | 183 |
| ff_hot | 0.7441 / 0.9934 / 1.4919 | 0.7459 / 0.9959 / 1.4932 | 0.25 | 185 |
| ff_hot_rwcs | 0.7459 / 0.9954 / 1.4943 | 0.7511 / 1.0011 / 1.4989 | 0.69 | 184 |

The wall times were taken with two corners running side by side on two cores.

The model trips below the transistors at every corner and tap, by 0.1 to 0.8 % of the ratio. The preamplifier block alone shows an input offset that favours 1 (0.01 to 0.31 mV over the corners), while the whole path trips above the tap (0.1 mV at tt, as in the offset bench), so the whole path holds a systematic part of 0.2 to 0.5 mV at the fuse node that the block runs do not see. Its source is not traced yet.

## 5 Sweeps

`make model-sweeps` runs python3 -m meas.model_sweep on the model with its defaults (tt, 1.2 V) and writes the tables trip_temp.txt and margin_ratio.txt to build/model_sweeps. It takes under a second.

Over -40 to 125 C in 5 C steps, R_ref goes from 3960 to 4063 Ohm, and the trip ratios move by less than 0.0001: 0.74747 to 0.74754 on the low tap, 0.99725 to 0.99732 on the normal tap and 1.49681 to 1.49689 on the high tap. The model holds temperature only through R_ref and the clamp's U_T, and both cancel in the ratio, so this sweep checks the model's bookkeeping and not the circuit; the corner comparison of section 4 stands for the circuit.

Margin reads through the sequencer RTL over fuse ratios of 0.5 to 2.0 in steps of 0.01 (151 reads) gave the ideal data and pass bits everywhere outside 1 % of a tap: pass 1 below 0.75 and above 1.5, data 1 above 1.0. No read failed.

## 6 Open items

- The preamplifier deck needs KLU: with the default solver its operating point failed at ss_cold at the cascode node of the bias source.
- One corner takes 183 to 199 s. A transistor search that needs its four extra reads on a tap adds about 40 s, which would take a corner past 200 s.
- The systematic offset of the whole path is not modelled, which leaves 0.25 to 0.8 % of the 2 % limit used.
