# ref_ladder

## 1 Design

The ladder is six identical 1 kOhm rppd units from ref_top to vss, and the reference resistor R_ref is four of them. The reference clamp forces I_ref into ref_top. Three NMOS switches connect the selected tap to node S (sel), and the bleeder R_b = 4 R_ref = 16 kOhm rppd runs from the fuse node F to S. The trip is reached when I_read R_F equals I_ref k R_ref, with the tap ratios below.

The taps are listed below.

| Tap | Gate input | Node | Units above vss | Ratio k |
|---|---|---|---|---|
| low | tap_low | ladder3 | 3 | 0.75 |
| normal | tap_norm | ladder4 | 4 | 1.0 |
| high | tap_high | ref_top | 6 | 1.5 |

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | vss is the rppd body |
| ref_top | analog | top of the ladder |
| fuse | analog | node F, one end of the bleeder |
| tap_low, tap_norm, tap_high | input | one-hot tap select, vdd level |
| sel | analog | node S, selected tap |

## 2 Sizing

Each unit is 3 um x 11.29 um (34 um2), which gives 998.6 Ohm at tt. A dummy unit with both ends on vss is placed at each end of the ladder. The bleeder is one 2 um x 123.2 um rppd. The tap switches are 2 um / 0.5 um NMOS. At the trip they carry no current, and with an open fuse they carry at most the bleeder current, so their on-resistance only adds to R_b. The long channel keeps the subthreshold current of the two open switches at 125 C away from the tap nodes.

## 3 Results

The trip voltage V_T = I_read R_ref was taken from `signoff sim` runs of the clamp bench on the schematic netlists, with R_ref measured from the voltage across the two units above the normal tap.

| Corner | R_ref (Ohm) | V_T (mV) |
|---|---|---|
| tt | 3994 | 79.9 |
| ss_cold | 4348 | 87.0 |
| ff_hot | 3669 | 73.4 |
| ff_hot_rwcs | 4466 | 89.3 |

V_T stays inside 70 to 90 mV at every corner. The fuse voltage on each tap is given in the sense legs datasheet, because it is set by the clamps, and the high tap is the worst case there.

### 3.1 Tap ratios under mismatch

The tap_ratio bench forces 20 uA into ref_top from a bench current source, leaves the fuse end of the bleeder open as at the trip, and reads node S from an operating point with each tap selected in turn. The low and high ratios are taken against the normal tap of the same sample, because the kit's rppd mismatch draws are not centred on the nominal value. The figures low_pct and high_pct are the errors of those ratios against 0.75 and 1.5, in percent. A run takes about 0.4 s of CPU.

The rows tap_ratio_low_sigma and tap_ratio_high_sigma take 30 samples at every corner and allow a sigma of 0.3 %. A margin read tells 0.9 from 1.1 times a tap ratio, and 0.3 % keeps the ratio's 3 sigma under a tenth of that 10 % window, which leaves the rest to the sense offset (3 mV against a trip of 73 mV at ff_hot, about 4 %). The following table gives the figures from `signoff sim` runs on the schematic netlist.

| Corner | Low tap sigma (%) | High tap sigma (%) | Low tap mean (%) | High tap mean (%) |
|---|---|---|---|---|
| tt | 0.087 | 0.070 | -0.025 | 0.010 |
| ss_cold | 0.087 | 0.070 | -0.025 | 0.010 |
| ff_hot | 0.086 | 0.070 | 0.002 | -0.022 |
| ff_hot_rwcs | 0.087 | 0.070 | -0.005 | -0.014 |

The sigma does not change with the corner, because the kit's rppd mismatch is a relative draw a unit.

## 4 Design failures met

None were met in this block.
