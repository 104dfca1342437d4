# egtam_core: characterisation (full form)

Written by `python3 -m egtam report <build> --write <dir>` from a build of `python3 -m egtam build` (`make`: the full form). Corner names: MOS corner and temperature; the cap corner goes with the MOS corner (tt, sf, fs: cap_typ; ff: cap_bcs; ss: cap_wcs) unless the name says otherwise (tt_27_bcs); a supply other than 1.2 V ends the name (tt_27_1v08). Gains in ps/ps, times in ps.

## Specification


### Block ta_core

| block | row | what | the specification | limit | worst (column) | measured (column: value) | status |
|---|---|---|---|---|---|---|---|
| ta_core | gain_typ | Small-signal gain at typical | >= 4 | >= 4 | 6.23 (tt_27_post) | tt_27_pre: 7.08; tt_27_post: 6.23; info tt_m40_pre: 8.5; tt_m40_pre_notd: 1.51; tt_m40_pre_cut: failed; tt_27_pre_notd: 1.72; tt_27_pre_cut: failed; tt_125_pre: 5.41; tt_125_pre_notd: 2.06; tt_125_pre_cut: failed; ff_m40_pre: 7.71; ff_m40_pre_notd: 1.62; ff_m40_pre_cut: failed; ff_27_pre: 6.4; ff_27_pre_notd: 1.84; ff_27_pre_cut: failed; ff_125_pre: 4.88; ff_125_pre_notd: 2.18; ff_125_pre_cut: failed; ss_m40_pre: 9.16; ss_m40_pre_notd: 1.42; ss_m40_pre_cut: failed; ss_27_pre: 7.72; ss_27_pre_notd: 1.6; ss_27_pre_cut: failed; ss_125_pre: 5.97; ss_125_pre_notd: 1.93; ss_125_pre_cut: 1.18; sf_m40_pre: 7.98; sf_m40_pre_notd: 1.56; sf_m40_pre_cut: failed; sf_27_pre: 6.71; sf_27_pre_notd: 1.76; sf_27_pre_cut: failed; sf_125_pre: 5.17; sf_125_pre_notd: 2.09; sf_125_pre_cut: failed; fs_m40_pre: 9; fs_m40_pre_notd: 1.47; fs_m40_pre_cut: failed; fs_27_pre: 7.45; fs_27_pre_notd: 1.68; fs_27_pre_cut: failed; fs_125_pre: 5.65; fs_125_pre_notd: 2.02; fs_125_pre_cut: failed; tt_27_bcs_pre: 7.13; tt_27_bcs_pre_notd: 1.66; tt_27_bcs_pre_cut: failed; tt_27_wcs_pre: 7.04; tt_27_wcs_pre_notd: 1.78; tt_27_wcs_pre_cut: failed; tt_27_1v08_pre: 7.74; tt_27_1v14_pre: 7.37; tt_27_1v26_pre: 6.82; tt_27_1v32_pre: 6.61; ff_m40_1v08_pre: 8.55; ff_m40_1v14_pre: 8.11; ff_m40_1v26_pre: 7.38; ff_m40_1v32_pre: 7.1; ff_m40_post: 6.69; ss_125_post: 5.33 | met |
| ta_core | gain_trim | Gain within +-10 % of target at every corner after trim | +-10 % | |x| <= 10 % | not measured (tt_27_pre) | tt_27_pre: not measured (miss); ff_m40_pre: not measured (miss); ss_125_pre: not measured (miss); tt_m40_pre: not measured (miss); tt_125_pre: not measured (miss); ff_27_pre: not measured (miss); ff_125_pre: not measured (miss); ss_m40_pre: not measured (miss); ss_27_pre: not measured (miss); sf_m40_pre: not measured (miss); sf_27_pre: not measured (miss); sf_125_pre: not measured (miss); fs_m40_pre: not measured (miss); fs_27_pre: not measured (miss); fs_125_pre: not measured (miss); tt_27_bcs_pre: not measured (miss); tt_27_wcs_pre: not measured (miss); info tt_m40_untrimmed: 20.1; tt_27_untrimmed: 0; tt_125_untrimmed: -23.6; ff_m40_untrimmed: 9.01; ff_27_untrimmed: -9.54; ff_125_untrimmed: -31; ss_m40_untrimmed: 29.4; ss_27_untrimmed: 9.15; ss_125_untrimmed: -15.6; sf_m40_untrimmed: 12.7; sf_27_untrimmed: -5.19; sf_125_untrimmed: -27; fs_m40_untrimmed: 27.2; fs_27_untrimmed: 5.3; fs_125_untrimmed: -20.1; tt_27_bcs_untrimmed: 0.744; tt_27_wcs_untrimmed: -0.46; tt_27_1v08_untrimmed: 9.35; tt_27_1v14_untrimmed: 4.19; tt_27_1v26_untrimmed: -3.59; tt_27_1v32_untrimmed: -6.54; ff_m40_1v08_untrimmed: 20.9; ff_m40_1v14_untrimmed: 14.5; ff_m40_1v26_untrimmed: 4.24; ff_m40_1v32_untrimmed: 0.286 | UNMET |
| ta_core | range | Input range with gain error <= 10 % | +-25 ps | >= 25 ps | 68.9 (ss_m40_pre) | tt_27_pre: 95.9; ff_m40_pre: 79.4; ss_125_pre: 113; tt_27_post: 128; ff_m40_post: 103; ss_125_post: 149; tt_m40_pre: 83.8; tt_125_pre: 104; ff_27_pre: 90.8; ff_125_pre: 95.2; ss_m40_pre: 68.9; ss_27_pre: 88.3; sf_m40_pre: 76.9; sf_27_pre: 88.8; sf_125_pre: 96.5; fs_m40_pre: 90; fs_27_pre: 105; fs_125_pre: 115; tt_27_bcs_pre: 102; tt_27_wcs_pre: 88.1; info tt_m40_pre_notd: 51.8; tt_m40_pre_cut: failed; tt_27_pre_notd: 60; tt_27_pre_cut: failed; tt_125_pre_notd: 60; tt_125_pre_cut: failed; ff_m40_pre_notd: 47.8; ff_m40_pre_cut: failed; ff_27_pre_notd: 60; ff_27_pre_cut: failed; ff_125_pre_notd: 60; ff_125_pre_cut: failed; ss_m40_pre_notd: 59.4; ss_m40_pre_cut: failed; ss_27_pre_notd: 60; ss_27_pre_cut: failed; ss_125_pre_notd: 60; ss_125_pre_cut: 60; sf_m40_pre_notd: 53; sf_m40_pre_cut: failed; sf_27_pre_notd: 60; sf_27_pre_cut: failed; sf_125_pre_notd: 60; sf_125_pre_cut: failed; fs_m40_pre_notd: 51.9; fs_m40_pre_cut: failed; fs_27_pre_notd: 60; fs_27_pre_cut: failed; fs_125_pre_notd: 60; fs_125_pre_cut: failed; tt_27_bcs_pre_notd: 60; tt_27_bcs_pre_cut: failed; tt_27_wcs_pre_notd: 60; tt_27_wcs_pre_cut: failed; tt_27_1v08_pre: 60; tt_27_1v14_pre: 60; tt_27_1v26_pre: 60; tt_27_1v32_pre: 60; ff_m40_1v08_pre: 60; ff_m40_1v14_pre: 60; ff_m40_1v26_pre: 60; ff_m40_1v32_pre: 60 | met |
| ta_core | offset | Input-referred offset sigma (Monte Carlo), held as the RMS about zero so a systematic offset counts | <= 4 ps | <= 4 ps | 3.13 (ss_125_pre) | tt_27_pre: 2.45; ff_m40_pre: 1.92; ss_125_pre: 3.13; tt_27_post: 2.1; info tt_27_pre_nand_double: 42.4 | met |
| ta_core | current | Average current at 50 MHz edge pairs | <= 0.6 mA | <= 600 uA | 72 (ss_125_post) | tt_27_pre: 62.8; ff_m40_pre: 61.8; ss_125_pre: 65.2; tt_27_post: 69.6; ff_m40_post: 68.5; ss_125_post: 72; tt_m40_pre: 61.7; tt_125_pre: 66.9; ff_27_pre: 63.7; ff_125_pre: 70.2; ss_m40_pre: 62.5; ss_27_pre: 62.9; sf_m40_pre: 61.3; sf_27_pre: 62.3; sf_125_pre: 66.3; fs_m40_pre: 62.1; fs_27_pre: 63.2; fs_125_pre: 67.6; tt_27_bcs_pre: 60.4; tt_27_wcs_pre: 65.2; info tt_27_1v08_pre: 55.5; tt_27_1v14_pre: 59.1; tt_27_1v26_pre: 66.7; tt_27_1v32_pre: 70.6; ff_m40_1v08_pre: 54.6; ff_m40_1v14_pre: 58.1; ff_m40_1v26_pre: 65.6; ff_m40_1v32_pre: 69.6 | met |
| ta_core | area | Core area (layout bounding box) | <= 0.004 mm2 | <= 4000 um2 | 1.08e+03 (layout) | layout: 1.08e+03 | met |


## Block ta_core

Layout 98.98 x 10.89 µm = 1078 µm²; DRC clean; LVS match; extraction 1522 R, 777 C; devices {'sg13_lv_pmos': 30, 'sg13_lv_nmos': 30, 'cap_cmim': 6}.

## Every corner, pre-layout

| corner | gain (chain in loop) | bypassed | cut | range_ps (secant) | range_ps (local) | t_off_ps | offset of the sweep (ps) | repeat Δ (ps) | i_avg_ua | clean |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 8.50 | 1.51 | rings (13) | 83.8 | 57.5 | 166.7 | -0.00 | 0.000 | 61.7 | yes |
| tt_27 | 7.08 | 1.72 | rings (13) | 95.9 | 57.5 | 199.4 | -0.00 | 0.000 | 62.8 | yes |
| tt_125 | 5.41 | 2.06 | rings (13) | 104.1 | 57.5 | 255.1 | 0.00 | 0.001 | 66.9 | yes |
| ff_m40 | 7.71 | 1.62 | rings (15) | 79.4 | 57.5 | 140.4 | -0.00 | 0.000 | 61.8 | yes |
| ff_27 | 6.40 | 1.84 | rings (21) | 90.8 | 57.5 | 168.9 | -0.00 | 0.000 | 63.7 | yes |
| ff_125 | 4.88 | 2.18 | rings (13) | 95.2 | 54.4 | 218.1 | 0.00 | 0.000 | 70.2 | yes |
| ss_m40 | 9.16 | 1.42 | rings (13) | 68.9 | 35.8 | 200.9 | -0.00 | 0.000 | 62.5 | yes |
| ss_27 | 7.72 | 1.60 | rings (13) | 88.3 | 47.5 | 239.4 | 0.00 | 0.001 | 62.9 | yes |
| ss_125 | 5.97 | 1.93 | 1.18 | 113.4 | 57.5 | 303.3 | 0.00 | 0.006 | 65.2 | yes |
| sf_m40 | 7.98 | 1.56 | rings (13) | 76.9 | 55.3 | 164.9 | 0.00 | 0.000 | 61.3 | yes |
| sf_27 | 6.71 | 1.76 | rings (13) | 88.8 | 56.2 | 196.3 | -0.00 | 0.000 | 62.3 | yes |
| sf_125 | 5.17 | 2.09 | rings (13) | 96.5 | 53.3 | 250.1 | -0.00 | 0.000 | 66.3 | yes |
| fs_m40 | 9.00 | 1.47 | rings (13) | 90.0 | 57.5 | 169.9 | 0.00 | 0.000 | 62.1 | yes |
| fs_27 | 7.45 | 1.68 | rings (13) | 104.6 | 57.5 | 204.2 | -0.00 | 0.000 | 63.2 | yes |
| fs_125 | 5.65 | 2.02 | rings (13) | 114.8 | 57.5 | 261.8 | 0.00 | 0.001 | 67.6 | yes |
| tt_27_bcs | 7.13 | 1.66 | rings (13) | 102.2 | 57.5 | 192.6 | 0.00 | 0.000 | 60.4 | yes |
| tt_27_wcs | 7.04 | 1.78 | rings (13) | 88.1 | 52.7 | 206.2 | -0.00 | 0.000 | 65.2 | yes |


![T_out against T_in](t_out_vs_t_in.png)


![Gain against T_in](gain_vs_t_in.png)


## Post-layout (Magic R+C extraction)

| corner | gain (chain in loop) | bypassed | cut | range_ps (secant) | range_ps (local) | t_off_ps | offset of the sweep (ps) | repeat Δ (ps) | i_avg_ua | clean |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 6.23 | - | - | 127.6 | 57.5 | 245.5 | -0.08 | -0.000 | 69.6 | yes |
| ff_m40 | 6.69 | - | - | 103.3 | 57.5 | 173.4 | -0.07 | 0.001 | 68.5 | yes |
| ss_125 | 5.33 | - | - | 149.5 | 57.5 | 368.5 | -0.10 | 0.014 | 72.0 | yes |


## Supply

| corner | gain (chain in loop) | bypassed | cut | range_ps (secant) | range_ps (local) | t_off_ps | offset of the sweep (ps) | repeat Δ (ps) | i_avg_ua | clean |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27_1v08 | 7.74 | - | - | >= 60.0 | 57.5 | 237.2 | -0.00 | 0.001 | 55.5 | yes |
| tt_27_1v14 | 7.37 | - | - | >= 60.0 | 57.5 | 216.4 | 0.00 | 0.000 | 59.1 | yes |
| tt_27_1v26 | 6.82 | - | - | >= 60.0 | 57.5 | 185.3 | -0.00 | 0.000 | 66.7 | yes |
| tt_27_1v32 | 6.61 | - | - | >= 60.0 | 57.5 | 173.5 | 0.00 | 0.000 | 70.6 | yes |
| ff_m40_1v08 | 8.55 | - | - | >= 60.0 | 57.5 | 165.6 | 0.00 | 0.000 | 54.6 | yes |
| ff_m40_1v14 | 8.11 | - | - | >= 60.0 | 57.5 | 151.7 | 0.00 | 0.000 | 58.1 | yes |
| ff_m40_1v26 | 7.38 | - | - | >= 60.0 | 55.3 | 131.0 | 0.00 | 0.000 | 65.6 | yes |
| ff_m40_1v32 | 7.10 | - | - | >= 60.0 | 52.2 | 123.1 | 0.00 | 0.000 | 69.6 | yes |


![Supply](supply.png)


## Offset (Monte Carlo, fixed seeds)

| layout | corner | mismatch on | n | mean_ps (95 %) | sigma_ps (95 %) | RMS about zero, ps (95 %) | lost seeds |
|---|---|---|---|---|---|---|---|
| pre | tt_27 | td | 120 | -0.25 (-0.69 – 0.20) | 2.45 (2.18 – 2.81) | 2.45 (2.18 – 2.81) | 0 |
| pre | ff_m40 | td | 60 | 0.07 (-0.43 – 0.57) | 1.94 (1.64 – 2.36) | 1.92 (1.63 – 2.34) | 0 |
| pre | ss_125 | td | 60 | -0.02 (-0.84 – 0.79) | 3.16 (2.68 – 3.85) | 3.13 (2.66 – 3.81) | 0 |
| post | tt_27 | td | 32 | -0.34 (-1.10 – 0.42) | 2.11 (1.69 – 2.80) | 2.10 (1.69 – 2.78) | 0 |


Offset budget: mismatch on one device group at a time (bench.mismatch.BUDGET).


| layout | corner | mismatch on | n | mean_ps (95 %) | sigma_ps (95 %) | RMS about zero, ps (95 %) | lost seeds |
|---|---|---|---|---|---|---|---|
| pre | tt_27 | only_chain | 40 | -0.24 (-0.76 – 0.28) | 1.63 (1.34 – 2.10) | 1.63 (1.34 – 2.09) | 0 |
| pre | tt_27 | only_nand | 40 | 0.22 (-0.13 – 0.56) | 1.08 (0.89 – 1.39) | 1.09 (0.90 – 1.40) | 0 |
| pre | tt_27 | only_t_off_path | 40 | 0.12 (-0.44 – 0.68) | 1.74 (1.42 – 2.23) | 1.72 (1.41 – 2.20) | 0 |
| pre | tt_27 | only_rest | 40 | 0.00 (-0.18 – 0.18) | 0.57 (0.46 – 0.73) | 0.56 (0.46 – 0.72) | 0 |


Root sum of squares of the groups: tt_27 2.68 ps against 2.45 ps all at once.


![Offset](offset_hist.png)


## Hand analysis: the paper's law

| corner | gm_us | c_ff | C/gm (ps) | A_c chain | T_d (ps) | tau_hand_ps = C/gm + T_d | tau_fit_ps (T_off measured) | fit rms residual (ps) | tau / T_off fit free (ps) | t_off_ps | gain paper 2 tau_hand/T_off | gain measured | paper residual % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 614 | 189 | 308 | 51.9 | 653 | 960 | 693 | 3.18 | 1618 / 380 | 167 | 11.52 | 8.50 | 35.6 |
| tt_27 | 534 | 185 | 346 | 13.6 | 344 | 689 | 703 | 0.69 | 839 / 237 | 199 | 6.91 | 7.08 | -2.3 |
| tt_125 | 445 | 177 | 398 | 36.9 | 410 | 809 | 697 | 0.87 | 514 / 190 | 255 | 6.34 | 5.41 | 17.3 |
| ff_m40 | 750 | 179 | 239 | 10.0 | 266 | 505 | 507 | 6.11 | 99047 / 26281 | 140 | 7.19 | 7.71 | -6.8 |
| ff_27 | 638 | 174 | 273 | 27.1 | 287 | 560 | 527 | 2.38 | 1325 / 414 | 169 | 6.63 | 6.40 | 3.6 |
| ff_125 | 518 | 166 | 320 | 12.1 | 200 | 520 | 539 | 0.78 | 427 / 175 | 218 | 4.77 | 4.88 | -2.4 |
| ss_m40 | 487 | 201 | 412 | 11.8 | 702 | 1113 | 952 | 4.01 | 628 / 136 | 201 | 11.08 | 9.16 | 21.0 |
| ss_27 | 435 | 194 | 447 | 6.2 | 508 | 955 | 944 | 2.31 | 617 / 159 | 239 | 7.97 | 7.72 | 3.2 |
| ss_125 | 377 | 189 | 501 | 33.7 | 548 | 1048 | 914 | 0.86 | 634 / 213 | 303 | 6.91 | 5.97 | 15.7 |
| sf_m40 | 614 | 188 | 306 | 337.7 | 1413 | 1719 | 658 | 0.98 | 750 / 187 | 165 | 20.85 | 7.98 | 161.5 |
| sf_27 | 535 | 184 | 345 | 4.5 | 297 | 642 | 662 | 0.51 | 604 / 180 | 196 | 6.54 | 6.71 | -2.5 |
| sf_125 | 447 | 177 | 395 | 6.4 | 238 | 633 | 655 | 1.10 | 456 / 176 | 250 | 5.06 | 5.17 | -2.1 |
| fs_m40 | 616 | 187 | 304 | 0.4 | 436 | 740 | 729 | 5.98 | 91394 / 20709 | 170 | 8.71 | 9.00 | -3.2 |
| fs_27 | 534 | 183 | 343 | 1.8 | 304 | 647 | 748 | 2.08 | 3237 / 868 | 204 | 6.34 | 7.45 | -14.9 |
| fs_125 | 445 | 178 | 399 | 10.1 | 270 | 669 | 744 | 0.55 | 601 / 213 | 262 | 5.11 | 5.65 | -9.6 |
| tt_27_bcs | 534 | 174 | 325 | 13.6 | 344 | 669 | 671 | 2.84 | 73927 / 20773 | 193 | 6.95 | 7.13 | -2.6 |
| tt_27_wcs | 534 | 195 | 366 | 13.6 | 344 | 710 | 733 | 1.05 | 600 / 171 | 206 | 6.88 | 7.04 | -2.3 |
| tt_27_1v08 | 417 | 180 | 432 | 0.3 | 537 | 969 | 922 | 0.42 | 838 / 216 | 237 | 8.17 | 7.74 | 5.6 |
| tt_27_1v14 | 475 | 183 | 384 | 16.2 | 461 | 846 | 799 | 0.30 | 843 / 228 | 216 | 7.81 | 7.37 | 6.0 |
| tt_27_1v26 | 591 | 185 | 313 | 11.8 | 285 | 599 | 627 | 0.92 | 788 / 231 | 185 | 6.46 | 6.82 | -5.3 |
| tt_27_1v32 | 646 | 186 | 287 | 21.0 | 277 | 564 | 567 | 1.05 | 716 / 217 | 173 | 6.50 | 6.61 | -1.7 |
| ff_m40_1v08 | 591 | 177 | 300 | 6.7 | 376 | 676 | 671 | 6.49 | 88269 / 21136 | 166 | 8.17 | 8.55 | -4.5 |
| ff_m40_1v14 | 671 | 178 | 266 | 20.3 | 398 | 664 | 578 | 6.51 | 106954 / 27086 | 152 | 8.75 | 8.11 | 8.0 |
| ff_m40_1v26 | 826 | 179 | 217 | 20.8 | 286 | 503 | 452 | 5.52 | 1668 / 462 | 131 | 7.68 | 7.38 | 4.1 |
| ff_m40_1v32 | 900 | 174 | 194 | 1.9 | 170 | 363 | 409 | 4.83 | 715 / 207 | 123 | 5.90 | 7.10 | -16.8 |


## The design's own large-signal model

| corner | k_f (mV/ps): open-loop fall | k_f eff: dV_min/dh | tau_r (ps) | k_r (mV/ps): (VDD - V_min)/tau_r | k_r eff: dV_min/dd | dip to (V) | gain model 1 + 2 k_f/k_r (latch 1) | latch 2 | gain measured | residual % | tie_ps | t_off_ps | cliff_ps | T_off on the plateau |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 4.41 | 4.14 | 358 | 1.18 | 1.11 | 0.776 | 8.45 | 8.45 | 8.50 | -0.5 | 82 | 167 | 206 | yes |
| tt_27 | 3.51 | 3.17 | 412 | 0.96 | 1.05 | 0.802 | 8.28 | 8.28 | 7.08 | 17.1 | 85 | 199 | 250 | yes |
| tt_125 | 2.56 | 2.27 | 487 | 0.77 | 1.03 | 0.825 | 7.64 | 7.64 | 5.41 | 41.4 | 111 | 255 | 334 | yes |
| ff_m40 | 5.25 | 4.75 | 299 | 1.36 | 1.42 | 0.793 | 8.71 | 8.71 | 7.71 | 12.9 | 56 | 140 | 171 | yes |
| ff_27 | 4.19 | 3.64 | 344 | 1.13 | 1.35 | 0.812 | 8.43 | 8.43 | 6.40 | 31.7 | 74 | 169 | 212 | yes |
| ff_125 | 3.06 | 2.59 | 414 | 0.90 | 1.34 | 0.827 | 7.80 | 7.80 | 4.88 | 59.7 | 84 | 218 | 279 | yes |
| ss_m40 | 3.67 | 3.62 | 424 | 1.07 | 0.89 | 0.747 | 7.86 | 7.86 | 9.16 | -14.2 | 106 | 201 | 256 | yes |
| ss_27 | 2.93 | 2.76 | 487 | 0.87 | 0.83 | 0.779 | 7.76 | 7.76 | 7.72 | 0.5 | 115 | 239 | 308 | yes |
| ss_125 | 2.14 | 1.97 | 570 | 0.67 | 0.79 | 0.816 | 7.34 | 7.34 | 5.97 | 22.9 | 144 | 303 | 403 | yes |
| sf_m40 | 4.27 | 3.96 | 346 | 1.21 | 1.14 | 0.782 | 8.06 | 8.06 | 7.98 | 1.0 | 80 | 165 | 207 | yes |
| sf_27 | 3.40 | 3.06 | 397 | 0.98 | 1.07 | 0.810 | 7.92 | 7.92 | 6.71 | 18.1 | 92 | 196 | 253 | yes |
| sf_125 | 2.47 | 2.19 | 471 | 0.77 | 1.05 | 0.836 | 7.39 | 7.39 | 5.17 | 43.1 | 106 | 250 | 330 | yes |
| fs_m40 | 4.50 | 4.31 | 368 | 1.17 | 1.08 | 0.771 | 8.72 | 8.72 | 9.00 | -3.1 | 75 | 170 | 205 | yes |
| fs_27 | 3.59 | 3.27 | 425 | 0.95 | 1.02 | 0.794 | 8.53 | 8.53 | 7.45 | 14.4 | 90 | 204 | 253 | yes |
| fs_125 | 2.63 | 2.34 | 503 | 0.77 | 1.01 | 0.813 | 7.83 | 7.83 | 5.65 | 38.5 | 117 | 262 | 338 | yes |
| tt_27_bcs | 3.76 | 3.37 | 385 | 1.03 | 1.10 | 0.802 | 8.27 | 8.27 | 7.13 | 16.0 | 88 | 193 | 240 | yes |
| tt_27_wcs | 3.29 | 3.03 | 436 | 0.91 | 1.00 | 0.802 | 8.21 | 8.21 | 7.04 | 16.6 | 92 | 206 | 264 | yes |


Model residual over 17 corners: -14.2 % (ss_m40) to +59.7 % (ff_125); mean by temperature: -40 °C -0.8 %, 27 °C +16.3 %, 125 °C +41.1 %. Read against the same two factors taken off three head starts (the effective columns), the waveform's open-loop fall k_f reads +1.2 % (ss_m40) to +18.1 % (ff_125) and its RC recovery k_r -32.6 % (ff_125) to +20.0 % (ss_m40). The paper's 2(C/gm + T_d)/T_off against the measured gain: -14.9 % (fs_27) to +161.5 % (sf_m40).


Post-layout:


| corner | k_f (mV/ps): open-loop fall | k_f eff: dV_min/dh | tau_r (ps) | k_r (mV/ps): (VDD - V_min)/tau_r | k_r eff: dV_min/dd | dip to (V) | gain model 1 + 2 k_f/k_r (latch 1) | latch 2 | gain measured | residual % | tie_ps | t_off_ps | cliff_ps | T_off on the plateau |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 2.82 | 2.72 | 447 | 0.86 | 0.98 | 0.814 | 7.53 | 7.53 | 6.23 | 21.0 | - | 246 | 303 | yes |
| ff_m40 | 4.13 | 4.02 | 320 | 1.22 | 1.33 | 0.809 | 7.76 | 7.76 | 6.69 | 16.0 | 67 | 173 | 207 | yes |
| ss_125 | 1.76 | 1.70 | 627 | 0.60 | 0.73 | 0.824 | 6.86 | 6.86 | 5.33 | 28.7 | - | 369 | 484 | yes |


![Model against measurement](model_vs_measured.png)


![One latch's plateau](latch_plateau_tt.png)


## Block inverter

Block inverter: the inverter leaf cell alone at the smallest size the
description allows (one finger), a middle size (four) and the largest (ten).

| cell | kind | sizes (um) | fingers | DRC | LVS | R | C | signed off |
|---|---|---|---|---|---|---|---|---|
| inv_n0p15_p0p15_l0p13 | inv | wn_um 0.15, wp_um 0.15, l_um 0.13 | 1 | clean | match | 9 | 12 | yes |
| inv_n2_p4_l0p5 | inv | wn_um 2, wp_um 4, l_um 0.5 | 4 | clean | match | 35 | 22 | yes |
| inv_n10_p10_l2 | inv | wn_um 10, wp_um 10, l_um 2 | 10 | clean | match | 86 | 40 | yes |


## Block nand2

Block nand2: the NAND2 leaf cell alone, with equal n and p gate lengths
and with unequal ones (a long nMOS, a short pMOS, as the core's latch), each
at the smallest size the description allows (one finger), a middle size
(four) and the largest (ten).

| cell | kind | sizes (um) | fingers | DRC | LVS | R | C | signed off |
|---|---|---|---|---|---|---|---|---|
| nand2_n0p15_p0p15_l0p13 | nand2 | wn_um 0.15, wp_um 0.15, ln_um 0.13, lp_um 0.13 | 1 | clean | match | 14 | 20 | yes |
| nand2_n2_p4_l0p5 | nand2 | wn_um 2, wp_um 4, ln_um 0.5, lp_um 0.5 | 4 | clean | match | 64 | 44 | yes |
| nand2_n10_p10_l2 | nand2 | wn_um 10, wp_um 10, ln_um 2, lp_um 2 | 10 | clean | match | 163 | 89 | yes |
| nand2_n0p15_p0p15_ln2_lp0p13 | nand2 | wn_um 0.15, wp_um 0.15, ln_um 2, lp_um 0.13 | 1 | clean | match | 19 | 24 | yes |
| nand2_n2_p4_ln0p5_lp0p13 | nand2 | wn_um 2, wp_um 4, ln_um 0.5, lp_um 0.13 | 4 | clean | match | 71 | 49 | yes |
| nand2_n10_p10_ln2_lp0p13 | nand2 | wn_um 10, wp_um 10, ln_um 2, lp_um 0.13 | 10 | clean | match | 172 | 96 | yes |


## Block seitz

Block seitz: the Seitz filter half alone at the smallest size the
description allows (one finger), a middle size (four) and the largest (ten, its
pMOS source strips joined by a bus over the pMOS).

| cell | kind | sizes (um) | fingers | DRC | LVS | R | C | signed off |
|---|---|---|---|---|---|---|---|---|
| seitz_n0p15_p0p15_l0p13 | seitz | wn_um 0.15, wp_um 0.15, l_um 0.13 | 1 | clean | match | 9 | 16 | yes |
| seitz_n2_p4_l0p5 | seitz | wn_um 2, wp_um 4, l_um 0.5 | 4 | clean | match | 31 | 23 | yes |
| seitz_n10_p10_l2 | seitz | wn_um 10, wp_um 10, l_um 2 | 10 | clean | match | 79 | 41 | yes |


## Block cmim

Block cmim: the cmim unit leaf cell alone at the smallest size the
description allows (Mim.a on each side, Mim.f on the area), a middle size
and the largest (75 um a side).

| cell | kind | sizes (um) | fingers | DRC | LVS | R | C | signed off |
|---|---|---|---|---|---|---|---|---|
| cmim_w1p14_l1p145 | cmim | w_um 1.14, l_um 1.145 | 1 | clean | match | 1 | 4 | yes |
| cmim_w10_l10 | cmim | w_um 10, l_um 10 | 1 | clean | match | 4 | 5 | yes |
| cmim_w75_l75 | cmim | w_um 75, l_um 75 | 1 | clean | match | 4 | 5 | yes |


## Run time

18.2 min wall on 8 workers; 937 ngspice runs, 6935 CPU s; parallel efficiency 0.80 (ngspice CPU / (wall x workers))

| step (overlapping: the sum exceeds the wall) | s |
|---|---|
| signoff | 106.6 |
| pex_c | 1.1 |
| faults_layout | 117.8 |
| bench_post | 654.6 |
| bench_pre | 970.7 |
| knob | 2.6 |
| faults_spec ta_core | 8.2 |
