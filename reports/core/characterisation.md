# egtam_core: characterisation (full form)

Written by `python3 -m egtam report <build> --write <dir>` from a full-form build of designs/core.toml (`python3 -m egtam build`; `make` runs the full form) at commit 8de78660efe2. Corner names: MOS corner and temperature; the cap corner goes with the MOS corner (tt, sf, fs: cap_typ; ff: cap_bcs; ss: cap_wcs) unless the name says otherwise (tt_27_bcs); a supply other than 1.2 V ends the name (tt_27_1v08). Gains in ps/ps, times in ps.

## Specification


### Block ta_core

| block | row | what | the specification | limit | worst (column) | measured (column: value) | status |
|---|---|---|---|---|---|---|---|
| ta_core | gain_typ | Small-signal gain at typical | >= 4 | >= 4 | not measured (tt_27_post) | tt_27_pre: 7.63; tt_27_post: not measured (miss); info ss_m40_pre: 7.84; ss_m40_pre_notd: 1.42; sf_m40_pre: 7.52; sf_m40_pre_notd: 1.56; tt_m40_pre: 7.62; tt_m40_pre_notd: 1.51; ss_27_pre: 7.55; ss_27_pre_notd: 1.6; fs_m40_pre: 7.6; fs_m40_pre_notd: 1.47; ff_m40_pre: 7.66; ff_m40_pre_notd: 1.62; ff_m40_1v08_pre: 8.24; ff_m40_1v14_pre: 7.9; ff_m40_1v26_pre: 7.48; ff_m40_1v32_pre: 7.36; tt_27_wcs_pre: 7.54; tt_27_wcs_pre_notd: 1.78; tt_27_pre_notd: 1.72; ff_27_pre: 7.54; ff_27_pre_notd: 1.84; sf_27_pre: 7.66; sf_27_pre_notd: 1.76; fs_27_pre: 7.66; fs_27_pre_notd: 1.68; tt_27_1v08_pre: 8.18; tt_27_1v14_pre: 7.85; tt_27_1v26_pre: 7.46; tt_27_1v32_pre: 7.36; tt_27_bcs_pre: 7.71; tt_27_bcs_pre_notd: 1.66; ff_125_pre: 7.61; ff_125_pre_notd: 2.18; ss_125_pre: 7.57; ss_125_pre_notd: 1.92; fs_125_pre: 7.61; fs_125_pre_notd: 2.02; tt_125_pre: 7.63; tt_125_pre_notd: 2.06; sf_125_pre: 7.48; sf_125_pre_notd: 2.09; tt_27_post_untrimmed: 6.05; ff_m40_post_untrimmed: 6.57; ss_125_post_untrimmed: 5.14 | UNMET |
| ta_core | gain_trim | Gain within +-10 % of target at every corner after trim | +-10 % | |x| <= 10 % | not measured (tt_27_post) | tt_27_pre: 0.331; ff_m40_pre: 0.809; ss_125_pre: -0.403; tt_27_post: not measured (miss); ff_m40_post: not measured (miss); ss_125_post: not measured (miss); tt_m40_pre: 0.204; tt_125_pre: 0.406; ff_27_pre: -0.833; ff_125_pre: 0.154; ss_m40_pre: 3.09; ss_27_pre: -0.623; sf_m40_pre: -1.03; sf_27_pre: 0.731; sf_125_pre: -1.55; fs_m40_pre: 0.018; fs_27_pre: 0.805; fs_125_pre: 0.13; tt_27_bcs_pre: 1.43; tt_27_wcs_pre: -0.787; info tt_27_1v08_pre: 7.66; tt_27_1v14_pre: 3.32; tt_27_1v26_pre: -1.82; tt_27_1v32_pre: -3.2; ff_m40_1v08_pre: 8.43; ff_m40_1v14_pre: 3.96; ff_m40_1v26_pre: -1.57; ff_m40_1v32_pre: -3.21 | UNMET |
| ta_core | range | Input range with gain error <= 10 % | +-25 ps | >= 25 ps | not measured (tt_27_post) | tt_27_pre: 126; ff_m40_pre: 92.3; ss_125_pre: 180; tt_27_post: not measured (miss); ff_m40_post: not measured (miss); ss_125_post: not measured (miss); tt_m40_pre: 107; tt_125_pre: 108; ff_27_pre: 109; ff_125_pre: 76; ss_m40_pre: 113; ss_27_pre: 143; sf_m40_pre: 104; sf_27_pre: 123; sf_125_pre: 102; fs_m40_pre: 109; fs_27_pre: 130; fs_125_pre: 163; tt_27_bcs_pre: 123; tt_27_wcs_pre: 129; info ss_m40_pre_notd: 59.1; sf_m40_pre_notd: 53.2; tt_m40_pre_notd: 51.8; ss_27_pre_notd: 60; fs_m40_pre_notd: 51.6; ff_m40_pre_notd: 47.9; ff_m40_1v08_pre: 60; ff_m40_1v14_pre: 60; ff_m40_1v26_pre: 60; ff_m40_1v32_pre: 60; tt_27_wcs_pre_notd: 60; tt_27_pre_notd: 60; ff_27_pre_notd: 60; sf_27_pre_notd: 60; fs_27_pre_notd: 60; tt_27_1v08_pre: 60; tt_27_1v14_pre: 60; tt_27_1v26_pre: 60; tt_27_1v32_pre: 60; tt_27_bcs_pre_notd: 60; ff_125_pre_notd: 60; ss_125_pre_notd: 60; fs_125_pre_notd: 60; tt_125_pre_notd: 60; sf_125_pre_notd: 60; tt_27_post_untrimmed: 113; ff_m40_post_untrimmed: 95.4; ss_125_post_untrimmed: 114 | UNMET |
| ta_core | offset | Input-referred offset sigma (Monte Carlo), held as the RMS about zero so a systematic offset counts | <= 4 ps | <= 4 ps | not measured (tt_27_post) | tt_27_pre: 2.46; ff_m40_pre: 1.89; ss_125_pre: 3.15; tt_27_post: not measured (miss); info tt_27_post_untrimmed: 1.92 | UNMET |
| ta_core | current | Average current at 50 MHz edge pairs | <= 0.6 mA | <= 600 uA | not measured (tt_27_post) | tt_27_pre: 242; ff_m40_pre: 254; ss_125_pre: 241; tt_27_post: not measured (miss); ff_m40_post: not measured (miss); ss_125_post: not measured (miss); tt_m40_pre: 214; tt_125_pre: 268; ff_27_pre: 264; ff_125_pre: 287; ss_m40_pre: 96.3; ss_27_pre: 187; sf_m40_pre: 191; sf_27_pre: 231; sf_125_pre: 258; fs_m40_pre: 224; fs_27_pre: 253; fs_125_pre: 274; tt_27_bcs_pre: 246; tt_27_wcs_pre: 238; info ff_m40_1v08_pre: 213; ff_m40_1v14_pre: 234; ff_m40_1v26_pre: 275; ff_m40_1v32_pre: 297; tt_27_1v08_pre: 202; tt_27_1v14_pre: 222; tt_27_1v26_pre: 263; tt_27_1v32_pre: 284; tt_27_post_untrimmed: 63.9; ff_m40_post_untrimmed: 62.8; ss_125_post_untrimmed: 66.3 | UNMET |
| ta_core | area | Core area (layout bounding box) | <= 0.004 mm2 | <= 4000 um2 | not measured (layout) | layout: not measured (miss); info layout_untrimmed: 1.08e+03 | UNMET |

### Block trim

| block | row | what | the specification | limit | worst (column) | measured (column: value) | status |
|---|---|---|---|---|---|---|---|
| trim | starve_monotonic | Starve current falls at every code step, at every corner: its smallest step, in % of the current it leaves (1 % keeps a step clear of the solver's noise) | none: a design row | >= 1 % | 4.19 (ss_125_pre) | tt_27_pre: 4.66; ff_m40_pre: 5.08; ss_125_pre: 4.19; tt_27_post: 4.67; ff_m40_post: 5.09; ss_125_post: 4.2; tt_m40_pre: 4.78; tt_125_pre: 4.41; ff_27_pre: 4.9; ff_125_pre: 4.58; ss_m40_pre: 4.45; ss_27_pre: 4.38; sf_m40_pre: 4.62; sf_27_pre: 4.52; sf_125_pre: 4.3; fs_m40_pre: 4.94; fs_27_pre: 4.79; fs_125_pre: 4.5 | met |


## Block ta_core

Layout 98.98 x 10.89 µm = 1078 µm²; DRC clean; LVS match; extraction 1522 R, 825 C; devices {'sg13_lv_pmos': 30, 'sg13_lv_nmos': 30, 'cap_cmim': 6}.

## Trim: the code each corner takes

Each corner's benches below run at the code in this table (the trim sweep: every code at every corner of the form, seven T_in points each).

trim code per corner (target gain 7.6, +-10 %; codes unclean anywhere are never picked):

| corner | code | gain | error (%) | gain at code - 1 / + 1 |
|---|---|---|---|---|
| tt_m40 | 5 | 7.61 | +0.2 | 7.42 / 7.83 |
| tt_27 | 9 | 7.62 | +0.3 | 7.42 / 7.83 |
| tt_125 | 15 | 7.63 | +0.4 | 7.44 / - |
| ff_m40 | 7 | 7.66 | +0.8 | 7.38 / 7.97 |
| ff_27 | 9 | 7.54 | -0.8 | 7.27 / 7.82 |
| ff_125 | 14 | 7.61 | +0.1 | 7.37 / 7.85 |
| ss_m40 | 0 | 7.83 | +3.1 | - / 7.96 |
| ss_27 | 5 | 7.55 | -0.6 | 7.42 / 7.69 |
| ss_125 | 14 | 7.56 | -0.5 | 7.42 / 7.71 |
| sf_m40 | 4 | 7.52 | -1.1 | 7.33 / 7.71 |
| sf_27 | 9 | 7.65 | +0.7 | 7.45 / 7.86 |
| sf_125 | 15 | 7.48 | -1.5 | 7.31 / - |
| fs_m40 | 5 | 7.60 | -0.0 | 7.39 / 7.82 |
| fs_27 | 9 | 7.66 | +0.8 | 7.45 / 7.88 |
| fs_125 | 14 | 7.61 | +0.1 | 7.41 / 7.80 |
| tt_27_bcs | 10 | 7.70 | +1.4 | 7.49 / 7.93 |
| tt_27_wcs | 8 | 7.54 | -0.8 | 7.35 / 7.74 |

codes unclean somewhere: none


![Gain against trim code](trim_sweep.png)

## Every corner, pre-layout

| corner | gain (chain in loop) | bypassed | range_ps (secant) | range_ps (local) | t_off_ps | offset of the sweep (ps) | repeat Δ (ps) | i_avg_ua | clean |
|---|---|---|---|---|---|---|---|---|---|
| ss_m40 | 7.84 | 1.42 | 113.0 | 57.5 | 200.8 | 0.00 | 0.000 | 96.3 | yes |
| sf_m40 | 7.52 | 1.56 | 104.2 | 39.0 | 164.9 | 0.00 | -0.000 | 191.2 | yes |
| tt_m40 | 7.62 | 1.51 | 106.5 | 57.5 | 166.7 | -0.00 | 0.000 | 213.9 | yes |
| ss_27 | 7.55 | 1.60 | 143.1 | 57.5 | 239.4 | -0.00 | 0.000 | 187.5 | yes |
| fs_m40 | 7.60 | 1.47 | 109.4 | 57.5 | 169.8 | -0.00 | 0.000 | 224.3 | yes |
| ff_m40 | 7.66 | 1.62 | 92.3 | 57.5 | 140.4 | -0.00 | -0.000 | 254.4 | yes |
| tt_27_wcs | 7.54 | 1.78 | 129.3 | 57.5 | 206.2 | -0.00 | 0.000 | 237.6 | yes |
| tt_27 | 7.63 | 1.72 | 126.5 | 48.2 | 199.4 | 0.00 | 0.000 | 242.3 | yes |
| ff_27 | 7.54 | 1.84 | 109.4 | 38.9 | 168.9 | -0.00 | 0.000 | 264.1 | yes |
| sf_27 | 7.66 | 1.76 | 123.1 | 42.2 | 196.3 | -0.00 | 0.000 | 231.4 | yes |
| fs_27 | 7.66 | 1.68 | 130.4 | 54.5 | 204.2 | -0.00 | 0.000 | 252.9 | yes |
| tt_27_bcs | 7.71 | 1.66 | 123.3 | 42.0 | 192.6 | -0.00 | 0.000 | 246.2 | yes |
| ff_125 | 7.61 | 2.18 | 76.0 | 36.7 | 218.2 | 0.00 | 0.000 | 287.3 | yes |
| ss_125 | 7.57 | 1.92 | 179.6 | 57.5 | 303.3 | 0.00 | 0.009 | 241.3 | yes |
| fs_125 | 7.61 | 2.02 | 163.4 | 50.2 | 261.8 | 0.00 | 0.002 | 274.3 | yes |
| tt_125 | 7.63 | 2.06 | 107.9 | 46.8 | 255.1 | 0.00 | 0.001 | 268.4 | yes |
| sf_125 | 7.48 | 2.09 | 102.0 | 44.5 | 250.1 | 0.00 | 0.000 | 257.5 | yes |


![T_out against T_in](t_out_vs_t_in.png)


![Gain against T_in](gain_vs_t_in.png)


## Post-layout (Magic R+C extraction; the core as laid out: untrimmed)

| corner | gain (chain in loop) | bypassed | range_ps (secant) | range_ps (local) | t_off_ps | offset of the sweep (ps) | repeat Δ (ps) | i_avg_ua | clean |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 6.05 | - | 112.9 | 57.5 | 222.8 | -0.07 | -0.000 | 63.9 | yes |
| ff_m40 | 6.57 | - | 95.4 | 57.5 | 157.4 | -0.06 | 0.001 | 62.8 | yes |
| ss_125 | 5.14 | - | 113.5 | 52.4 | 335.5 | -0.08 | 0.005 | 66.3 | yes |


## Supply

| corner | gain (chain in loop) | bypassed | range_ps (secant) | range_ps (local) | t_off_ps | offset of the sweep (ps) | repeat Δ (ps) | i_avg_ua | clean |
|---|---|---|---|---|---|---|---|---|---|
| ff_m40_1v08 | 8.24 | - | >= 60.0 | 29.8 | 165.5 | 0.00 | 0.000 | 213.1 | yes |
| ff_m40_1v14 | 7.90 | - | >= 60.0 | 36.0 | 151.7 | -0.00 | -0.000 | 233.6 | yes |
| ff_m40_1v26 | 7.48 | - | >= 60.0 | 57.5 | 131.0 | 0.00 | -0.000 | 275.4 | yes |
| ff_m40_1v32 | 7.36 | - | >= 60.0 | 57.5 | 123.1 | -0.00 | -0.000 | 296.7 | yes |
| tt_27_1v08 | 8.18 | - | >= 60.0 | 44.0 | 237.2 | 0.00 | 0.001 | 202.0 | yes |
| tt_27_1v14 | 7.85 | - | >= 60.0 | 46.7 | 216.4 | 0.00 | 0.000 | 222.0 | yes |
| tt_27_1v26 | 7.46 | - | >= 60.0 | 47.3 | 185.3 | -0.00 | 0.000 | 262.8 | yes |
| tt_27_1v32 | 7.36 | - | >= 60.0 | 46.9 | 173.5 | 0.00 | 0.000 | 283.6 | yes |


![Supply](supply.png)


## Offset (Monte Carlo, fixed seeds)

| layout | corner | mismatch on | n | mean_ps (95 %) | sigma_ps (95 %) | RMS about zero, ps (95 %) | lost seeds |
|---|---|---|---|---|---|---|---|
| pre | ff_m40 | td | 60 | -0.14 (-0.63 – 0.35) | 1.90 (1.61 – 2.32) | 1.89 (1.61 – 2.31) | 0 |
| pre | tt_27 | td | 120 | -0.05 (-0.50 – 0.39) | 2.47 (2.19 – 2.83) | 2.46 (2.18 – 2.81) | 0 |
| pre | ss_125 | td | 60 | -0.11 (-0.93 – 0.71) | 3.17 (2.69 – 3.87) | 3.15 (2.67 – 3.83) | 0 |
| post | tt_27 | td | 32 | -0.31 (-1.00 – 0.39) | 1.92 (1.54 – 2.56) | 1.92 (1.54 – 2.54) | 0 |


Offset budget: mismatch on one device group at a time (bench.mismatch.BUDGET).


| layout | corner | mismatch on | n | mean_ps (95 %) | sigma_ps (95 %) | RMS about zero, ps (95 %) | lost seeds |
|---|---|---|---|---|---|---|---|
| pre | tt_27 | only_t_off_path | 40 | -0.56 (-1.14 – 0.01) | 1.79 (1.47 – 2.30) | 1.86 (1.53 – 2.38) | 0 |
| pre | tt_27 | only_nand | 40 | 0.03 (-0.38 – 0.44) | 1.28 (1.05 – 1.65) | 1.27 (1.04 – 1.62) | 0 |
| pre | tt_27 | only_chain | 40 | 0.09 (-0.26 – 0.45) | 1.12 (0.91 – 1.43) | 1.11 (0.91 – 1.42) | 0 |
| pre | tt_27 | only_rest | 40 | 0.15 (-0.01 – 0.31) | 0.50 (0.41 – 0.64) | 0.52 (0.43 – 0.66) | 0 |


Root sum of squares of the groups: tt_27 2.52 ps against 2.47 ps all at once.


![Offset](offset_hist.png)


## Hand analysis: the paper's law

| corner | gm_us | c_ff | C/gm (ps) | A_c chain | T_d (ps) | tau_hand_ps = C/gm + T_d | tau_fit_ps (T_off measured) | fit rms residual (ps) | tau / T_off fit free (ps) | t_off_ps | gain paper 2 tau_hand/T_off | gain measured | paper residual % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_m40 | 487 | 201 | 412 | 126.6 | 1691 | 2104 | 743 | 5.31 | 53227 / 14105 | 201 | 20.95 | 7.84 | 167.4 |
| sf_m40 | 614 | 191 | 311 | 26.7 | 431 | 742 | 573 | 6.93 | 66218 / 18493 | 165 | 9.00 | 7.52 | 19.7 |
| tt_m40 | 614 | 189 | 308 | 308.4 | 2218 | 2527 | 589 | 6.35 | 47852 / 13140 | 167 | 30.32 | 7.62 | 298.1 |
| ss_27 | 435 | 195 | 447 | 23.7 | 610 | 1056 | 872 | 4.14 | 57435 / 15551 | 239 | 8.82 | 7.55 | 16.8 |
| fs_m40 | 616 | 187 | 304 | 0.2 | 822 | 1126 | 601 | 5.95 | 123451 / 33912 | 170 | 13.27 | 7.60 | 74.5 |
| ff_m40 | 750 | 179 | 239 | 3.9 | 244 | 482 | 491 | 7.90 | 81041 / 22196 | 140 | 6.87 | 7.66 | -10.3 |
| tt_27_wcs | 534 | 195 | 366 | 4.6 | 301 | 667 | 743 | 5.15 | 119666 / 32569 | 206 | 6.47 | 7.54 | -14.2 |
| tt_27 | 534 | 185 | 346 | 4.7 | 303 | 649 | 720 | 6.01 | 53384 / 14485 | 199 | 6.51 | 7.63 | -14.7 |
| ff_27 | 638 | 174 | 273 | 8.4 | 233 | 507 | 590 | 7.88 | 57637 / 16023 | 169 | 6.00 | 7.54 | -20.4 |
| sf_27 | 535 | 185 | 345 | 2.4 | 310 | 656 | 706 | 6.86 | 108784 / 29589 | 196 | 6.68 | 7.66 | -12.7 |
| fs_27 | 534 | 184 | 344 | 1.2 | 367 | 710 | 745 | 5.55 | 65051 / 17496 | 204 | 6.96 | 7.66 | -9.2 |
| tt_27_bcs | 534 | 174 | 326 | 4.8 | 305 | 631 | 695 | 6.85 | 53712 / 14560 | 193 | 6.55 | 7.71 | -15.1 |
| ff_125 | 518 | 166 | 321 | 63.1 | 530 | 851 | 773 | 7.12 | 99685 / 27661 | 218 | 7.80 | 7.61 | 2.5 |
| ss_125 | 377 | 189 | 501 | 226.2 | 2073 | 2574 | 1110 | 3.65 | 103571 / 28061 | 303 | 16.97 | 7.57 | 124.2 |
| fs_125 | 445 | 178 | 400 | 5.9 | 287 | 687 | 950 | 4.88 | 80264 / 21855 | 262 | 5.25 | 7.61 | -31.0 |
| tt_125 | 445 | 177 | 398 | 158.5 | 1251 | 1649 | 925 | 5.32 | 72051 / 19629 | 255 | 12.93 | 7.63 | 69.5 |
| sf_125 | 447 | 178 | 399 | 7.9 | 284 | 683 | 888 | 5.42 | 62897 / 17491 | 250 | 5.46 | 7.48 | -27.0 |
| ff_m40_1v08 | 591 | 178 | 301 | 2.5 | 353 | 653 | 618 | 8.60 | 67759 / 17602 | 166 | 7.90 | 8.24 | -4.2 |
| ff_m40_1v14 | 671 | 177 | 263 | 10.5 | 313 | 577 | 546 | 8.06 | 60250 / 16143 | 152 | 7.60 | 7.90 | -3.8 |
| ff_m40_1v26 | 826 | 179 | 217 | 161.4 | 798 | 1015 | 448 | 7.97 | 86910 / 24174 | 131 | 15.49 | 7.48 | 107.0 |
| ff_m40_1v32 | 900 | 180 | 200 | 85.3 | 400 | 600 | 414 | 8.15 | 85730 / 24099 | 123 | 9.74 | 7.36 | 32.4 |
| tt_27_1v08 | 417 | 181 | 433 | 10.8 | 492 | 925 | 918 | 6.19 | 64229 / 16366 | 237 | 7.80 | 8.18 | -4.6 |
| tt_27_1v14 | 475 | 183 | 384 | 138.5 | 1290 | 1674 | 806 | 5.96 | 48778 / 12880 | 216 | 15.47 | 7.85 | 97.0 |
| tt_27_1v26 | 590 | 183 | 310 | 16.9 | 314 | 624 | 653 | 6.27 | 64326 / 17814 | 185 | 6.73 | 7.46 | -9.8 |
| tt_27_1v32 | 646 | 186 | 288 | 7.0 | 235 | 522 | 600 | 6.55 | 64588 / 18171 | 173 | 6.02 | 7.36 | -18.2 |


## The design's own large-signal model

| corner | k_f (mV/ps): open-loop fall | k_f eff: dV_min/dh | tau_r (ps) | k_r (mV/ps): (VDD - V_min)/tau_r | k_r eff: dV_min/dd | dip to (V) | gain model 1 + 2 k_f/k_r (latch 1) | latch 2 | gain measured | residual % | tie_ps | t_off_ps | cliff_ps | T_off on the plateau |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_m40 | 2.67 | 3.09 | 370 | 0.87 | 0.91 | 0.879 | 7.18 | 7.18 | 7.84 | -8.4 | 76 | 201 | 226 | yes |
| sf_m40 | 3.05 | 3.52 | 310 | 1.01 | 1.08 | 0.887 | 7.06 | 7.06 | 7.52 | -6.1 | 60 | 165 | 186 | yes |
| tt_m40 | 3.04 | 3.48 | 325 | 0.97 | 1.05 | 0.884 | 7.27 | 7.27 | 7.62 | -4.6 | 62 | 167 | 187 | yes |
| ss_27 | 2.21 | 2.53 | 431 | 0.74 | 0.77 | 0.879 | 6.95 | 6.95 | 7.55 | -8.0 | 95 | 239 | 267 | yes |
| fs_m40 | 3.01 | 3.42 | 335 | 0.95 | 1.03 | 0.883 | 7.37 | 7.37 | 7.60 | -3.1 | 55 | 170 | 186 | yes |
| ff_m40 | 3.75 | 4.07 | 278 | 1.17 | 1.22 | 0.873 | 7.39 | 7.39 | 7.66 | -3.6 | 46 | 140 | 136 | NO |
| tt_27_wcs | 2.47 | 2.83 | 401 | 0.80 | 0.87 | 0.878 | 7.15 | 7.15 | 7.54 | -5.1 | 72 | 206 | 237 | yes |
| tt_27 | 2.55 | 2.92 | 376 | 0.86 | 0.88 | 0.876 | 6.92 | 6.92 | 7.63 | -9.3 | 75 | 199 | 212 | yes |
| ff_27 | 3.20 | 3.45 | 321 | 1.05 | 1.06 | 0.864 | 7.11 | 7.11 | 7.54 | -5.7 | 54 | 169 | 171 | yes |
| sf_27 | 2.58 | 2.97 | 359 | 0.90 | 0.89 | 0.878 | 6.75 | 6.75 | 7.66 | -11.8 | 72 | 196 | 209 | yes |
| fs_27 | 2.52 | 2.88 | 390 | 0.84 | 0.87 | 0.872 | 7.00 | 7.00 | 7.66 | -8.6 | 70 | 204 | 203 | NO |
| tt_27_bcs | 2.63 | 3.02 | 352 | 0.93 | 0.90 | 0.874 | 6.69 | 6.69 | 7.71 | -13.2 | 68 | 193 | 196 | yes |
| ff_125 | 2.56 | 2.83 | 381 | 0.97 | 0.85 | 0.832 | 6.30 | 6.30 | 7.61 | -17.2 | 84 | 218 | 246 | yes |
| ss_125 | 1.75 | 2.04 | 514 | 0.66 | 0.62 | 0.863 | 6.33 | 6.33 | 7.57 | -16.4 | 124 | 303 | 349 | yes |
| fs_125 | 2.05 | 2.39 | 465 | 0.76 | 0.72 | 0.846 | 6.37 | 6.37 | 7.61 | -16.3 | 97 | 262 | 291 | yes |
| tt_125 | 2.06 | 2.40 | 447 | 0.78 | 0.72 | 0.850 | 6.24 | 6.24 | 7.63 | -18.2 | 101 | 255 | 289 | yes |
| sf_125 | 2.06 | 2.38 | 425 | 0.81 | 0.73 | 0.855 | 6.08 | 6.08 | 7.48 | -18.7 | 96 | 250 | 291 | yes |


Model residual over 17 corners: -18.7 % (sf_125) to -3.1 % (fs_m40); mean by temperature: -40 °C -5.2 %, 27 °C -8.8 %, 125 °C -17.4 %. Read against the same two factors taken off three head starts (the effective columns), the waveform's open-loop fall k_f reads -14.3 % (fs_125) to -7.1 % (ff_27) and its RC recovery k_r -8.5 % (fs_m40) to +13.1 % (ff_125). The paper's 2(C/gm + T_d)/T_off against the measured gain: -31.0 % (fs_125) to +298.1 % (tt_m40).


Post-layout:


| corner | k_f (mV/ps): open-loop fall | k_f eff: dV_min/dh | tau_r (ps) | k_r (mV/ps): (VDD - V_min)/tau_r | k_r eff: dV_min/dd | dip to (V) | gain model 1 + 2 k_f/k_r (latch 1) | latch 2 | gain measured | residual % | tie_ps | t_off_ps | cliff_ps | T_off on the plateau |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 3.07 | 2.93 | 411 | 0.95 | 1.07 | 0.812 | 7.48 | 7.48 | 6.05 | 23.6 | 99 | 223 | 255 | yes |
| ff_m40 | 4.51 | 4.37 | 294 | 1.33 | 1.46 | 0.808 | 7.77 | 7.77 | 6.57 | 18.2 | 72 | 157 | 189 | yes |
| ss_125 | 1.90 | 1.82 | 580 | 0.65 | 0.81 | 0.821 | 6.81 | 6.81 | 5.14 | 32.6 | - | 336 | 443 | yes |


![Model against measurement](model_vs_measured.png)


![One latch's plateau](latch_plateau_tt.png)


## Block trim

Block trim: the starve bias of the core's T_d chain, a 4-bit current DAC.

The last stage of each in-loop chain is a current-starved inverter
(egtam.cells.starved_inv): its pull-down, which drives the loser's NAND
feedback input low, runs through a starve nMOS whose gate is the bias net
VBN. The reset edge is not starved. This block makes VBN:

  VDD -> rppd (the reference) -> VBN -> DAC units to VSS

Each DAC unit is the starved inverter's own nMOS pair: a diode (gate VBN,
source VSS) under a switch (gate: a code bit, or VDD for the base units),
drain on VBN. `base_units` are always on; code bit k switches 2**k more.
The starve device mirrors the diode units, so its current is about

  I_starve = I_ref * W_starve / (W_unit * (base_units + code))

falling with the code, as 1/(base + code): the gain follows about 1/I, so
equal steps of gain need current steps that shrink as the current does
(the kit notes, "The in-loop chain"). I_ref = (VDD - V_BN) / R rises as
the code adds units (V_BN falls), which compresses the ends of that law.

No ideal element: the reference is the kit's rppd into MOS diodes. The code
pins D0.. are static pins; VBN is a named pin the core's starved stages take.

| cell | kind | sizes (um) | fingers | DRC | LVS | R | C | signed off |
|---|---|---|---|---|---|---|---|---|
| starve_bias | top | - | - | clean | match | 329 | 252 | yes |
| rppd_w0p5_l4p7_b0 | rppd | w_um 0.5, l_um 4.7, b 0 | - | clean | match | 3 | 12 | yes |
| dacu_n0p33_l0p13_ls0p52 | dac_unit | wn_um 0.33, l_um 0.13, ls_um 0.52 | 1 | clean | match | 8 | 18 | yes |

starve current per code (uA), the starve device's drain at mid-supply:

| code | tt_m40 pre | tt_27 pre | tt_125 pre | ff_m40 pre | ff_27 pre | ff_125 pre | ss_m40 pre | ss_27 pre | ss_125 pre | sf_m40 pre | sf_27 pre | sf_125 pre | fs_m40 pre | fs_27 pre | fs_125 pre | tt_27 post | ff_m40 post | ss_125 post | tt_27 res_bcs | tt_27 res_wcs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 515 | 428 | 320 | 573 | 470 | 347 | 449 | 380 | 289 | 482 | 404 | 305 | 544 | 449 | 334 | 427 | 572 | 289 | 435 | 421 |
| 1 | 422 | 361 | 282 | 459 | 391 | 303 | 377 | 327 | 258 | 399 | 344 | 270 | 440 | 376 | 293 | 360 | 457 | 257 | 373 | 351 |
| 2 | 352 | 309 | 250 | 376 | 329 | 267 | 322 | 284 | 231 | 337 | 297 | 241 | 364 | 320 | 259 | 308 | 374 | 230 | 323 | 297 |
| 3 | 301 | 269 | 224 | 317 | 283 | 237 | 280 | 251 | 209 | 291 | 260 | 216 | 309 | 276 | 230 | 267 | 315 | 208 | 283 | 256 |
| 4 | 263 | 238 | 202 | 274 | 248 | 212 | 248 | 224 | 190 | 256 | 231 | 196 | 269 | 243 | 207 | 236 | 272 | 189 | 251 | 225 |
| 5 | 234 | 213 | 184 | 242 | 221 | 192 | 223 | 203 | 174 | 229 | 208 | 179 | 238 | 217 | 188 | 212 | 240 | 173 | 226 | 201 |
| 6 | 211 | 193 | 169 | 217 | 199 | 176 | 203 | 185 | 161 | 208 | 189 | 165 | 214 | 196 | 172 | 192 | 215 | 160 | 206 | 182 |
| 7 | 193 | 177 | 156 | 197 | 182 | 162 | 187 | 171 | 149 | 190 | 174 | 153 | 195 | 179 | 159 | 176 | 195 | 148 | 189 | 167 |
| 8 | 178 | 164 | 145 | 180 | 167 | 150 | 173 | 159 | 140 | 176 | 161 | 142 | 179 | 165 | 148 | 163 | 179 | 139 | 175 | 154 |
| 9 | 165 | 152 | 136 | 167 | 155 | 140 | 162 | 148 | 131 | 164 | 150 | 134 | 166 | 154 | 138 | 151 | 165 | 130 | 163 | 143 |
| 10 | 154 | 143 | 128 | 155 | 144 | 131 | 152 | 139 | 124 | 153 | 141 | 126 | 155 | 143 | 129 | 141 | 154 | 123 | 153 | 134 |
| 11 | 145 | 134 | 121 | 145 | 135 | 123 | 143 | 132 | 117 | 144 | 133 | 119 | 145 | 135 | 122 | 133 | 144 | 116 | 144 | 126 |
| 12 | 137 | 127 | 114 | 136 | 127 | 117 | 136 | 125 | 111 | 136 | 126 | 113 | 136 | 127 | 116 | 126 | 135 | 110 | 136 | 119 |
| 13 | 129 | 120 | 109 | 128 | 120 | 111 | 129 | 119 | 106 | 129 | 119 | 107 | 129 | 120 | 110 | 119 | 127 | 105 | 129 | 112 |
| 14 | 123 | 114 | 104 | 121 | 114 | 105 | 123 | 113 | 101 | 123 | 114 | 103 | 122 | 114 | 104 | 113 | 120 | 101 | 123 | 107 |
| 15 | 117 | 109 | 99 | 115 | 108 | 101 | 117 | 108 | 97 | 117 | 109 | 98 | 116 | 109 | 100 | 108 | 114 | 96 | 117 | 102 |

spread over the pre-layout corners (largest / smallest - 1), per code: 98 %, 77.8 %, 62.5 %, 51.7 %, 44.2 %, 38.9 %, 34.9 %, 31.8 %, 29.3 %, 27.1 %, 25.3 %, 23.8 %, 22.7 %, 21.8 %, 21.2 %, 20.7 %
spread over the post-layout corners (largest / smallest - 1), per code: 97.8 %, 77.5 %, 62.2 %, 51.4 %, 44 %, 38.7 %, 34.7 %, 31.6 %, 29.1 %, 27 %, 25.1 %, 23.5 %, 22 %, 20.7 %, 19.5 %, 18.4 %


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
| nand2_n0p15_p0p15_l0p13 | nand2 | wn_um 0.15, wp_um 0.15, ln_um 0.13, lp_um 0.13 | 1 | clean | match | 14 | 24 | yes |
| nand2_n2_p4_l0p5 | nand2 | wn_um 2, wp_um 4, ln_um 0.5, lp_um 0.5 | 4 | clean | match | 64 | 48 | yes |
| nand2_n10_p10_l2 | nand2 | wn_um 10, wp_um 10, ln_um 2, lp_um 2 | 10 | clean | match | 163 | 93 | yes |
| nand2_n0p15_p0p15_ln2_lp0p13 | nand2 | wn_um 0.15, wp_um 0.15, ln_um 2, lp_um 0.13 | 1 | clean | match | 19 | 27 | yes |
| nand2_n2_p4_ln0p5_lp0p13 | nand2 | wn_um 2, wp_um 4, ln_um 0.5, lp_um 0.13 | 4 | clean | match | 71 | 53 | yes |
| nand2_n10_p10_ln2_lp0p13 | nand2 | wn_um 10, wp_um 10, ln_um 2, lp_um 0.13 | 10 | clean | match | 172 | 100 | yes |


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


## Block starved_inverter

Block starved_inverter: the current-starved inverter leaf cell alone at the
smallest size the description allows (one finger), a middle size and the
largest, one with a longer starve device than input device (as the core's),
and the starve-bias DAC unit (its nMOS pair alone) at the smallest and with
unequal lengths.

| cell | kind | sizes (um) | fingers | DRC | LVS | R | C | signed off |
|---|---|---|---|---|---|---|---|---|
| sinv_n0p15_p0p15_l0p13_ls0p13 | starved_inv | wn_um 0.15, wp_um 0.15, l_um 0.13, ls_um 0.13 | 1 | clean | match | 12 | 22 | yes |
| sinv_n2_p4_l0p5_ls0p5 | starved_inv | wn_um 2, wp_um 4, l_um 0.5, ls_um 0.5 | 4 | clean | match | 55 | 40 | yes |
| sinv_n10_p10_l2_ls2 | starved_inv | wn_um 10, wp_um 10, l_um 2, ls_um 2 | 10 | clean | match | 136 | 70 | yes |
| sinv_n2_p1_l0p13_ls0p52 | starved_inv | wn_um 2, wp_um 1, l_um 0.13, ls_um 0.52 | 2 | clean | match | 27 | 29 | yes |
| dacu_n0p15_l0p13_ls0p13 | dac_unit | wn_um 0.15, l_um 0.13, ls_um 0.13 | 1 | clean | match | 8 | 18 | yes |
| dacu_n0p33_l0p13_ls0p52 | dac_unit | wn_um 0.33, l_um 0.13, ls_um 0.52 | 1 | clean | match | 8 | 18 | yes |


## Run time

22.8 min wall on 6 workers; 1161 ngspice runs, 7293 CPU s; parallel efficiency 0.89 (ngspice CPU / (wall x workers))

| step (overlapping: the sum exceeds the wall) | s |
|---|---|
| signoff | 115.0 |
| pex_c | 0.4 |
| bench_post | 347.7 |
| trim_sweep | 564.2 |
| bench_pre | 677.8 |
| knob | 2.6 |
| starve_pre | 4.5 |
| starve_post | 2.3 |
