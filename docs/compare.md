# Row cells against the kit's sg13g2_stdcell

The kit's tables were measured by IHP with their own tools and setup; ours by
`omsticks.views.liberty` (ngspice on our Magic extraction).  Same corner, same thresholds
(50 % delay, 20-80 % transition).  om_pchg is compared with sg13g2_inv_4 (same function,
drive 4); the kit has no tap cell.

Written by `python -m omsticks.views.compare` from `lib/omsticks_*.lib` (our ngspice characterisation
on Magic-extracted netlists) and the kit's Liberty at the same corner.  Delay: the worse of
cell_rise and cell_fall; energy: mean of rise_power and fall_power (internal energy per
transition).  *kit point*: the centre (index 3, 3) of the kit cell's 7x7 table.  Ratio = ours / kit.

## tt (sg13g2_stdcell_typ_1p20V_25C)

| cell | kit cell | sites | kit sites | kit point (ns, pF) | delay ps | kit ps | ratio | energy fJ | kit fJ | delay ps @0.05ns/5fF | kit ps | ratio | energy fJ @0.05/5f | kit fJ | leakage pW | kit pW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| om_buf_1 | sg13g2_buf_1 | 7 | 4 | 0.3294, 0.0648 | 355.0 | 317.8 | 1.12 | 6.04 | 6.01 | 75.4 | 75.9 | 0.99 | 5.49 | 5.63 | 86.6 | 110.3 |
| om_buf_2 | sg13g2_buf_2 | 8 | 5 | 0.3294, 0.1296 | 383.0 | 344.4 | 1.11 | 9.60 | 10.11 | 81.7 | 81.1 | 1.01 | 8.76 | 9.55 | 134.8 | 181.5 |
| om_buf_4 | sg13g2_buf_4 | 11 | 8 | 0.3294, 0.2592 | 427.5 | 384.9 | 1.11 | 17.32 | 18.96 | 104.9 | 90.9 | 1.15 | 15.82 | 17.90 | 231.1 | 337.4 |
| om_fill_1 | sg13g2_fill_1 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_fill_2 | sg13g2_fill_2 | 2 | 2 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_fill_4 | sg13g2_fill_4 | 4 | 4 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_fill_8 | sg13g2_fill_8 | 8 | 8 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_inv_1 | sg13g2_inv_1 | 4 | 3 | 0.3294, 0.0648 | 376.7 | 363.3 | 1.04 | 1.74 | 1.70 | 45.4 | 41.5 | 1.09 | 1.52 | 1.58 | 38.5 | 63.0 |
| om_inv_2 | sg13g2_inv_2 | 6 | 4 | 0.3294, 0.1296 | 375.3 | 362.5 | 1.04 | 2.96 | 3.03 | 34.2 | 31.0 | 1.10 | 2.43 | 2.59 | 77.0 | 126.0 |
| om_inv_4 | sg13g2_inv_4 | 8 | 6 | 0.3294, 0.2592 | 375.5 | 363.0 | 1.03 | 6.03 | 5.99 | 29.8 | 25.9 | 1.15 | 4.91 | 5.00 | 153.9 | 251.9 |
| om_pchg | sg13g2_inv_4 | 9 | 6 | 0.3294, 0.2592 | 352.9 | 363.0 | 0.97 | 6.36 | 5.99 | 29.0 | 25.9 | 1.12 | 5.18 | 5.00 | 166.0 | 251.9 |
| om_tap | - | 2 | - | - | - | - | - | - | - | - | - | - | - | - | 0.0 | - |
| om_tiehi | sg13g2_tiehi | 4 | 4 | - | - | - | - | - | - | - | - | - | - | - | 13.5 | 58.1 |
| om_tielo | sg13g2_tielo | 4 | 4 | - | - | - | - | - | - | - | - | - | - | - | 15.5 | 57.8 |

Larger than the kit's cell in sites: 7 of 13 (om_buf_1, om_buf_2, om_buf_4, om_inv_1, om_inv_2, om_inv_4, om_pchg).  Delay at the kit point more than 10 % above the kit's: 3 of 7 (om_buf_1, om_buf_2, om_buf_4).

## ss (sg13g2_stdcell_slow_1p08V_125C)

| cell | kit cell | sites | kit sites | kit point (ns, pF) | delay ps | kit ps | ratio | energy fJ | kit fJ | delay ps @0.05ns/5fF | kit ps | ratio | energy fJ @0.05/5f | kit fJ | leakage pW | kit pW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| om_buf_1 | sg13g2_buf_1 | 7 | 4 | 0.3294, 0.0648 | 529.3 | 475.8 | 1.11 | 4.59 | 4.63 | 110.4 | 110.0 | 1.00 | 4.45 | 4.56 | 480.9 | 531.7 |
| om_buf_2 | sg13g2_buf_2 | 8 | 5 | 0.3294, 0.1296 | 562.5 | 508.2 | 1.11 | 7.44 | 7.97 | 117.7 | 115.6 | 1.02 | 7.01 | 7.58 | 722.1 | 882.3 |
| om_buf_4 | sg13g2_buf_4 | 11 | 8 | 0.3294, 0.2592 | 616.6 | 559.1 | 1.10 | 13.62 | 15.07 | 152.4 | 132.1 | 1.15 | 12.54 | 14.06 | 1204.6 | 1653.2 |
| om_fill_1 | sg13g2_fill_1 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_fill_2 | sg13g2_fill_2 | 2 | 2 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_fill_4 | sg13g2_fill_4 | 4 | 4 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_fill_8 | sg13g2_fill_8 | 8 | 8 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_inv_1 | sg13g2_inv_1 | 4 | 3 | 0.3294, 0.0648 | 515.2 | 488.5 | 1.05 | 1.43 | 1.44 | 64.3 | 58.3 | 1.10 | 1.29 | 1.33 | 239.6 | 306.5 |
| om_inv_2 | sg13g2_inv_2 | 6 | 4 | 0.3294, 0.1296 | 512.9 | 487.4 | 1.05 | 2.40 | 2.45 | 47.6 | 43.2 | 1.10 | 2.04 | 2.13 | 479.0 | 612.9 |
| om_inv_4 | sg13g2_inv_4 | 8 | 6 | 0.3294, 0.2592 | 513.1 | 487.8 | 1.05 | 4.90 | 4.96 | 41.0 | 36.2 | 1.13 | 4.13 | 4.06 | 958.0 | 1225.7 |
| om_pchg | sg13g2_inv_4 | 9 | 6 | 0.3294, 0.2592 | 478.2 | 487.8 | 0.98 | 5.16 | 4.96 | 40.0 | 36.2 | 1.10 | 4.35 | 4.06 | 1043.0 | 1225.7 |
| om_tap | - | 2 | - | - | - | - | - | - | - | - | - | - | - | - | 0.0 | - |
| om_tiehi | sg13g2_tiehi | 4 | 4 | - | - | - | - | - | - | - | - | - | - | - | 4.7 | 14.3 |
| om_tielo | sg13g2_tielo | 4 | 4 | - | - | - | - | - | - | - | - | - | - | - | 3.1 | 12.6 |

Larger than the kit's cell in sites: 7 of 13 (om_buf_1, om_buf_2, om_buf_4, om_inv_1, om_inv_2, om_inv_4, om_pchg).  Delay at the kit point more than 10 % above the kit's: 3 of 7 (om_buf_1, om_buf_2, om_buf_4).

## ff (sg13g2_stdcell_fast_1p32V_m40C)

| cell | kit cell | sites | kit sites | kit point (ns, pF) | delay ps | kit ps | ratio | energy fJ | kit fJ | delay ps @0.05ns/5fF | kit ps | ratio | energy fJ @0.05/5f | kit fJ | leakage pW | kit pW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| om_buf_1 | sg13g2_buf_1 | 7 | 4 | 0.3294, 0.0648 | 237.8 | 215.0 | 1.11 | 8.91 | 8.85 | 52.7 | 53.4 | 0.99 | 6.80 | 7.00 | 132.2 | 203.4 |
| om_buf_2 | sg13g2_buf_2 | 8 | 5 | 0.3294, 0.1296 | 261.1 | 238.3 | 1.10 | 13.23 | 14.55 | 57.9 | 57.7 | 1.00 | 10.95 | 12.09 | 221.9 | 338.9 |
| om_buf_4 | sg13g2_buf_4 | 11 | 8 | 0.3294, 0.2592 | 298.7 | 272.3 | 1.10 | 22.66 | 26.55 | 73.8 | 66.7 | 1.11 | 20.05 | 23.08 | 401.3 | 620.3 |
| om_fill_1 | sg13g2_fill_1 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_fill_2 | sg13g2_fill_2 | 2 | 2 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_fill_4 | sg13g2_fill_4 | 4 | 4 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_fill_8 | sg13g2_fill_8 | 8 | 8 | - | - | - | - | - | - | - | - | - | - | - | 0.0 | 0.0 |
| om_inv_1 | sg13g2_inv_1 | 4 | 3 | 0.3294, 0.0648 | 282.7 | 269.5 | 1.05 | 2.44 | 2.69 | 32.0 | 29.2 | 1.09 | 1.89 | 2.00 | 42.6 | 118.5 |
| om_inv_2 | sg13g2_inv_2 | 6 | 4 | 0.3294, 0.1296 | 281.9 | 269.1 | 1.05 | 4.30 | 4.95 | 24.3 | 21.7 | 1.12 | 3.14 | 3.48 | 85.1 | 236.9 |
| om_inv_4 | sg13g2_inv_4 | 8 | 6 | 0.3294, 0.2592 | 282.0 | 269.6 | 1.05 | 8.72 | 9.87 | 21.3 | 18.4 | 1.16 | 6.33 | 6.83 | 170.2 | 473.8 |
| om_pchg | sg13g2_inv_4 | 9 | 6 | 0.3294, 0.2592 | 267.4 | 269.6 | 0.99 | 9.27 | 9.87 | 21.8 | 18.4 | 1.18 | 6.70 | 6.83 | 186.5 | 473.8 |
| om_tap | - | 2 | - | - | - | - | - | - | - | - | - | - | - | - | 0.0 | - |
| om_tiehi | sg13g2_tiehi | 4 | 4 | - | - | - | - | - | - | - | - | - | - | - | 37.6 | 230.9 |
| om_tielo | sg13g2_tielo | 4 | 4 | - | - | - | - | - | - | - | - | - | - | - | 59.9 | 246.5 |

Larger than the kit's cell in sites: 7 of 13 (om_buf_1, om_buf_2, om_buf_4, om_inv_1, om_inv_2, om_inv_4, om_pchg).  Delay at the kit point more than 10 % above the kit's: 1 of 7 (om_buf_1).
