# Crossings

## 1 Purpose and corners

The sign-off corners pair slow transistors with the low supply and cold, and fast transistors with the high supply and heat. The specification's ranges also allow the crossings below, which the sign-off corners do not cover. Each block's shortest bench runs once at every crossing, outside CI, from the configuration crossings/crossings.toml (`make crossings`, which runs `signoff run` on it with two cores). The rows of that configuration repeat the limits of the project's rows for the same figures.

The crossings are listed in the following table.

| Crossing | Process | Supply (V) | Temperature (C) | rppd | cap_cmim | Reason |
|---|---|---|---|---|---|---|
| ss_hv_cold | ss | 1.32 | -40 | wcs | wcs | slow transistors with the largest gate drive |
| ff_lv_hot | ff | 1.08 | 125 | bcs | bcs | fast transistors with the least headroom |
| ss_rbcs_cold | ss | 1.08 | -40 | bcs | bcs | slowest logic and least headroom, with the lowest R_ref and knee |
| ff_rwcs_hot | ff | 1.32 | 125 | wcs | wcs | lowest clamp threshold with the highest knee, and the slowest passives on fast transistors |

The slow-transistor crossing with fast passives is taken cold and at 1.08 V, because the clock generator, the latch and the buffer lose speed and headroom there. The fast-transistor crossing with slow passives is taken hot and at 1.32 V, because the fuse voltage is highest there (the knee follows rppd up while the clamp threshold is lowest). The supply that hurts the clamp was checked on the sign-off corners, where ff_hot_rwcs gives 0.260 V at 1.32 V and 0.256 V at 1.08 V.

## 2 Results

The table gives every row at every crossing. All figures come from `signoff sim` runs of crossings/crossings.toml on the schematic netlists, one run a bench and crossing, with 20 mismatch samples for the latch offset and none elsewhere. No block has been drawn, so no figure is from an extracted layout.

| Block | Bench | Crossing | Figure | Result | Limit | Run |
|---|---|---|---|---|---|---|
| sense_legs, ref_ladder | clamp | ss_hv_cold | fuse_max_v | 0.230 V | at most 0.3 V | schematic, nominal |
| sense_legs, ref_ladder | clamp | ff_lv_hot | fuse_max_v | 0.222 V | at most 0.3 V | schematic, nominal |
| sense_legs, ref_ladder | clamp | ss_rbcs_cold | fuse_max_v | 0.183 V | at most 0.3 V | schematic, nominal |
| sense_legs, ref_ladder | clamp | ff_rwcs_hot | fuse_max_v | 0.258 V | at most 0.3 V | schematic, nominal |
| sense_legs | buffer | ss_hv_cold | phase_margin_deg | 84.0 | at least 60 | schematic, nominal |
| sense_legs | buffer | ff_lv_hot | phase_margin_deg | 67.1 | at least 60 | schematic, nominal |
| sense_legs | buffer | ss_rbcs_cold | phase_margin_deg | 82.7 | at least 60 | schematic, nominal |
| sense_legs | buffer | ff_rwcs_hot | phase_margin_deg | 70.9 | at least 60 | schematic, nominal |
| clockgen | clock_phases | ss_hv_cold | gap12, gap21, adv1, adv2, lclk_lead (ns) | 1.04, 1.04, 0.36, 0.36, 1.36 | 0.5 to 3, 0.5 to 3, 0.3, 0.3, 0.5 | schematic, nominal |
| clockgen | clock_phases | ff_lv_hot | gap12, gap21, adv1, adv2, lclk_lead (ns) | 1.22, 1.22, 0.53, 0.53, 1.86 | same | schematic, nominal |
| clockgen | clock_phases | ss_rbcs_cold | gap12, gap21, adv1, adv2, lclk_lead (ns) | 1.55, 1.55, 0.49, 0.49, 1.90 | same | schematic, nominal |
| clockgen | clock_phases | ff_rwcs_hot | gap12, gap21, adv1, adv2, lclk_lead (ns) | 0.97, 0.97, 0.44, 0.44, 1.53 | same | schematic, nominal |
| strongarm | latch_offset | ss_hv_cold | offset sigma, 20 samples | 1.50 mV | at most 3 mV | schematic, 20 samples |
| strongarm | latch_offset | ff_lv_hot | offset sigma, 20 samples | 2.41 mV | at most 3 mV | schematic, 20 samples |
| strongarm | latch_offset | ss_rbcs_cold | offset sigma, 20 samples | 1.38 mV | at most 3 mV | schematic, 20 samples |
| strongarm | latch_offset | ff_rwcs_hot | offset sigma, 20 samples | 2.54 mV | at most 3 mV | schematic, 20 samples |
| whole path | read | ss_hv_cold | correct_fraction (4 reads) | 1 | at least 1 | schematic, nominal |
| whole path | read | ff_lv_hot | correct_fraction (4 reads) | 1 | at least 1 | schematic, nominal |
| whole path | read | ss_rbcs_cold | correct_fraction (4 reads) | 1 | at least 1 | schematic, nominal |
| whole path | read | ff_rwcs_hot | correct_fraction (4 reads) | 1 | at least 1 | schematic, nominal |
| preamp | stability | ss_hv_cold | dm, cm, preset phase margin (deg); cm_settle_mv | 110.0, 108.7, 83.3; 0.23 | 60, 60, 60; at most 20 | extracted preamplifier, nominal |
| preamp | stability | ff_lv_hot | dm, cm, preset phase margin (deg); cm_settle_mv | 114.5, 110.0, 100.5; 5.87 | 60, 60, 60; at most 20 | extracted preamplifier, nominal |
| preamp | stability | ss_rbcs_cold | dm, cm, preset phase margin (deg); cm_settle_mv | 115.8, 106.5, 73.2; 0.73 | 60, 60, 60; at most 20 | extracted preamplifier, nominal |
| preamp | stability | ff_rwcs_hot | dm, cm, preset phase margin (deg); cm_settle_mv | 110.3, 109.4, 102.3; 8.68 | 60, 60, 60; at most 20 | extracted preamplifier, nominal |

Every row holds at every crossing. The clamp's worst crossing is ff_rwcs_hot at 0.258 V, 2 mV under ff_hot_rwcs, where the smaller cap_cmim values let the enable step overshoot a little more. The buffer's worst crossing is ff_lv_hot at 67.1 degrees, 0.9 degrees above ff_hot, and the crossover stays between 9.8 and 18.7 MHz. The clock generator's smallest advance and strobe lead are at ss_hv_cold (0.36 ns and 1.36 ns). Both shrink at the high supply against ss_cold (0.50 ns and 1.98 ns), and both still hold, by 0.06 ns and 0.86 ns. The latch offset sigma follows temperature, 1.4 to 1.5 mV cold and 2.4 to 2.5 mV hot. The preamplifier's smallest margin is that of the common-mode loop in reset (preset), 73.2 degrees at ss_rbcs_cold.

The preamplifier rows come from the final stability bench on the extracted preamplifier (`signoff sim crossings/crossings.toml stability`, with the layout key that signoff/krimar.toml also has); the other rows are from the schematic netlists. Every loop margin holds at every crossing, and cm_settle_mv is 0.23 to 8.68 mV against 20 mV. These rows were run again after the oref divider of the preamplifier went to 6.25 kOhm units (preamplifier notes, section 7); at the earlier divider cm_settle_mv missed at three crossings (30.7 to 70.3 mV). The other rows of the table ran with the earlier divider.

## 3 Run times

One run of each short bench at one crossing takes 2 to 3 s (buffer), 7 to 10 s (clamp) and 3 to 6 s (clock_phases) of wall time on one core, and the latch offset takes 45 to 55 s for 20 samples on two cores. The read bench takes about 8 minutes a run at each crossing on a shared machine, two runs at a time, and the stability bench about 25 s.
