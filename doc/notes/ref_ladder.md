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

## 4 Design failures met

None were met in this block.
