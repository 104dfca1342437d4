# Checks of the CI run

Written by `make test` (tests/conftest.py, at the end of the session) from the short-form build of designs/core.toml at commit 4681d6d8774d (`build/ci/core`). What each gate and reading is, and why its tolerance, is in the README ("Gates and cross-checks").

## Outcome

863 passed, 0 failed, 0 errors; session 1748 s wall on 2 cores, 304 ngspice runs, 2003 ngspice CPU s, parallel efficiency 0.57.

## Each figure against its independent reading

| comparison |
|---|
| gain tt_27_pre: 7.62371 reported, 7.6426 independent, -0.25 % (tolerance 3 %) |
| gain tt_27_post_untrimmed: 6.0482 reported, 6.0586 independent, -0.17 % (tolerance 3 %) |
| gain ff_m40_pre: 7.65964 reported, 7.6892 independent, -0.38 % (tolerance 3 %) |
| gain ff_m40_post_untrimmed: 6.56429 reported, 6.5549 independent, +0.14 % (tolerance 3 %) |
| gain ss_125_pre: 7.55762 reported, 7.5908 independent, -0.44 % (tolerance 3 %) |
| gain ss_125_post_untrimmed: 5.1429 reported, 5.1825 independent, -0.76 % (tolerance 3 %) |
| T_out at -5 ps pre tt_27: -38.2774 reported, -38.213 independent, +0.17 % (tolerance 3 %) |
| T_out at +5 ps pre tt_27: 38.267 reported, 38.213 independent, +0.14 % (tolerance 3 %) |
| T_out at -5 ps post tt_27: -29.8233 reported, -29.946 independent, -0.41 % (tolerance 3 %) |
| T_out at +5 ps post tt_27: 30.695 reported, 30.64 independent, +0.18 % (tolerance 3 %) |
| T_out at -5 ps pre ff_m40: -38.3988 reported, -38.446 independent, -0.12 % (tolerance 3 %) |
| T_out at +5 ps pre ff_m40: 38.3969 reported, 38.446 independent, -0.13 % (tolerance 3 %) |
| T_out at -5 ps post ff_m40: -32.3595 reported, -32.361 independent, -0.00 % (tolerance 3 %) |
| T_out at +5 ps post ff_m40: 33.1775 reported, 33.188 independent, -0.03 % (tolerance 3 %) |
| T_out at -5 ps pre ss_125: -37.9616 reported, -37.954 independent, +0.02 % (tolerance 3 %) |
| T_out at +5 ps pre ss_125: 37.9799 reported, 37.954 independent, +0.07 % (tolerance 3 %) |
| T_out at -5 ps post ss_125: -25.4085 reported, -25.471 independent, -0.25 % (tolerance 3 %) |
| T_out at +5 ps post ss_125: 26.389 reported, 26.354 independent, +0.13 % (tolerance 3 %) |
| T_off pre tt_27: 199.424 reported, 199.355 independent, +0.03 % (tolerance 1 %) |
| T_off post tt_27: 222.756 reported, 222.261 independent, +0.22 % (tolerance 1 %) |
| T_off pre ff_m40: 140.397 reported, 140.384 independent, +0.01 % (tolerance 1 %) |
| T_off post ff_m40: 157.322 reported, 156.692 independent, +0.40 % (tolerance 1 %) |
| T_off pre ss_125: 303.286 reported, 303.182 independent, +0.03 % (tolerance 1 %) |
| T_off post ss_125: 335.505 reported, 335.16 independent, +0.10 % (tolerance 1 %) |
| tau of the log-law fit tt_27: 716.88 reported, 754.678 independent, -5.01 % (tolerance 10 %) |
| tau of the log-law fit ff_m40: 488.755 reported, 526.293 independent, -7.13 % (tolerance 10 %) |
| tau of the log-law fit ss_125: 1106.52 reported, 1140.14 independent, -2.95 % (tolerance 10 %) |
| hand gm_us tt_27: 533.55 reported, 533.343 independent, +0.04 % (tolerance 3 %) |
| hand c_ff tt_27: 184.598 reported, 184.018 independent, +0.32 % (tolerance 3 %) |
| hand t_d_ps tt_27: 302.899 reported, 302.913 independent, -0.00 % (tolerance 5 %) |
| hand a_c tt_27: 4.73445 reported, 4.73436 independent, +0.00 % (tolerance 3 %) |
| hand tau_ps tt_27: 648.879 reported, 647.941 independent, +0.14 % (tolerance 3 %) |
| hand gm_us ff_m40: 749.647 reported, 749.302 independent, +0.05 % (tolerance 3 %) |
| hand c_ff ff_m40: 178.873 reported, 178.046 independent, +0.46 % (tolerance 3 %) |
| hand t_d_ps ff_m40: 243.561 reported, 243.568 independent, -0.00 % (tolerance 5 %) |
| hand a_c ff_m40: 3.94172 reported, 3.94194 independent, -0.01 % (tolerance 3 %) |
| hand tau_ps ff_m40: 482.171 reported, 481.184 independent, +0.21 % (tolerance 3 %) |
| hand gm_us ss_125: 376.867 reported, 376.783 independent, +0.02 % (tolerance 3 %) |
| hand c_ff ss_125: 188.774 reported, 187.967 independent, +0.43 % (tolerance 3 %) |
| hand t_d_ps ss_125: 2072.85 reported, 2082.23 independent, -0.45 % (tolerance 5 %) |
| hand a_c ss_125: 226.221 reported, 225.854 independent, +0.16 % (tolerance 3 %) |
| hand tau_ps ss_125: 2573.75 reported, 2581.1 independent, -0.28 % (tolerance 3 %) |
| range tt_27_pre 126.48 ps: secant error 9.3% at +R (other side 9.3%), 100.0% at +(R + 2 ps) |
| range tt_27_post_untrimmed 112.70 ps: secant error 9.8% at +R (other side 9.8%), 10.6% at +(R + 2 ps) |
| range ff_m40_pre 92.19 ps: secant error 8.4% at +R (other side 8.4%), 100.0% at +(R + 2 ps) |
| range ff_m40_post_untrimmed 95.37 ps: secant error 10.2% at +R (other side 10.0%), 110.1% at +(R + 2 ps) |
| range ss_125_pre 182.43 ps: secant error 9.5% at +R (other side 9.5%), 100.0% at +(R + 2 ps) |
| range ss_125_post_untrimmed 114.20 ps: secant error 9.0% at +R (other side 9.0%), 9.3% at +(R + 2 ps) |
| range of the lopsided core 108.06 ps: secant error 9.5% at -R (other side 1.4%), 100.0% at -(R + 2 ps) |
| i_avg_ua tt_27_pre: 242.257 reported, 242.244 independent, +0.01 % (tolerance 3 %) |
| i_avg_ua tt_27_post_untrimmed: 63.9376 reported, 63.9308 independent, +0.01 % (tolerance 3 %) |
| i_avg_ua ff_m40_pre: 254.408 reported, 254.394 independent, +0.01 % (tolerance 3 %) |
| i_avg_ua ff_m40_post_untrimmed: 62.7986 reported, 62.7871 independent, +0.02 % (tolerance 3 %) |
| i_avg_ua ss_125_pre: 241.342 reported, 241.337 independent, +0.00 % (tolerance 3 %) |
| i_avg_ua ss_125_post_untrimmed: 66.2813 reported, 66.2846 independent, -0.00 % (tolerance 3 %) |
| area_um2 (gdstk): 1077.89 reported, 1077.89 independent, +0.00 % (tolerance 0.0001 %) |
| mutation OUTA/OUTB swapped: gain: -7.62371 reported, 7.6426 independent, -199.75 % (tolerance 3 %) |
| mutation OUTA/OUTB swapped: T_out at +5 ps: -38.267 reported, 38.213 independent, -200.14 % (tolerance 3 %) |
| mutation current x2: i_avg_ua: 484.513 reported, 242.244 independent, +100.01 % (tolerance 3 %) |
| mutation range of the larger side 126.27 ps: secant error 100.0% at -R (other side 9.5%), 100.0% at -(R + 2 ps) |
| i_avg_ua tt_27_pre: 242.257 reported, 242.244 independent, +0.01 % (tolerance 3 %) |
| i_avg_ua tt_27_post_untrimmed: 63.9376 reported, 63.9308 independent, +0.01 % (tolerance 3 %) |
| planted halved table: i_avg_ua tt_27_pre: 121.128 reported, 242.244 independent, -50.00 % (tolerance 3 %) |
| i_avg_ua ff_m40_pre: 254.408 reported, 254.394 independent, +0.01 % (tolerance 3 %) |
| i_avg_ua ff_m40_post_untrimmed: 62.7986 reported, 62.7871 independent, +0.02 % (tolerance 3 %) |
| planted halved table: i_avg_ua ff_m40_pre: 127.204 reported, 254.394 independent, -50.00 % (tolerance 3 %) |
| i_avg_ua ss_125_pre: 241.342 reported, 241.337 independent, +0.00 % (tolerance 3 %) |
| i_avg_ua ss_125_post_untrimmed: 66.2813 reported, 66.2846 independent, -0.00 % (tolerance 3 %) |
| planted halved table: i_avg_ua ss_125_pre: 120.671 reported, 241.337 independent, -50.00 % (tolerance 3 %) |
| starve current pre tt_27 code 0: 428.115 reported, 428.115 independent, +0.00 % (tolerance 0.5 %) |
| starve current pre tt_27 code 1: 361.495 reported, 361.495 independent, +0.00 % (tolerance 0.5 %) |
| starve current pre tt_27 code 2: 309.205 reported, 309.205 independent, +0.00 % (tolerance 0.5 %) |
| starve current pre tt_27 code 8: 163.662 reported, 163.662 independent, +0.00 % (tolerance 0.5 %) |
| starve current pre tt_27 code 15: 108.711 reported, 108.711 independent, +0.00 % (tolerance 0.5 %) |
| starve current post tt_27 code 0: 427.382 reported, 427.382 independent, +0.00 % (tolerance 0.5 %) |
| starve current post tt_27 code 1: 360.32 reported, 360.32 independent, +0.00 % (tolerance 0.5 %) |
| starve current post tt_27 code 2: 307.83 reported, 307.83 independent, +0.00 % (tolerance 0.5 %) |
| starve current post tt_27 code 8: 162.528 reported, 162.528 independent, +0.00 % (tolerance 0.5 %) |
| starve current post tt_27 code 15: 107.866 reported, 107.866 independent, +0.00 % (tolerance 0.5 %) |
| gain at code 9 tt_27: 7.62371 reported, 7.6426 independent, -0.25 % (tolerance 3 %) |
| trim sweep gain at code 0 tt_27: 6.19848 reported, 6.2154 independent, -0.27 % (tolerance 3 %) |
| trim sweep gain at code 15 tt_27: 9.05095 reported, 9.0834 independent, -0.36 % (tolerance 3 %) |

## Planted faults (tests/faults/, each applied to a copy by tests/plant.py)

- missize (lvs): caught, as wanted: ta_core/egtam_core: LVS: Netlists don't match: nand2_n4_p2_ln0p52_lp0p26_missize vs NAND2_N4_P2_LN0P52_LP0P26_MISSIZE: 1 devices, 4 nets differ ($2/X, A/A, VSS/VSS, Y/Y); device counts differ: extracted sg13_lv_nmos L=0.52u: 12 devices, W 48.005 um; schematic sg13_lv_nmos L=0.52u: 12 devices, W 48 um; trim/starve_bias: LVS: Netlists don't match: dacu_n0p33_l0p13_ls0p52_missize vs DACU_N0P33_L0P13_LS0P52_MISSIZE: 2 devices, 6 nets differ (-/A, -/Y, $6/X, A/-, VSS/VSS, Y/-); starve_bias vs STARVE_BIAS: 0 devices, 0 nets differ (); device counts differ: extracted sg13_lv_nmos L=0.13u: 16 devices, W 5.285 um; schematic sg13_lv_nmos L=0.13u: 16 devices, W 5.28 um; inverter/inv_n2_p4_l0p5: LVS: Netlists don't match: inv_n2_p4_l0p5 vs INV_N2_P4_L0P5: 1 devices, 3 nets differ (A/A, VSS/VSS, Y/Y); device counts differ: extracted sg13_lv_nmos L=0.5u: 1 devices, W 2.005 um; schematic sg13_lv_nmos L=0.5u: 1 devices, W 2 um; nand2/nand2_n2_p4_l0p5: LVS: Netlists don't match: nand2_n2_p4_l0p5 vs NAND2_N2_P4_L0P5: 1 devices, 4 nets differ ($2/X, A/A, VSS/VSS, Y/Y); device counts differ: extracted sg13_lv_nmos L=0.5u: 2 devices, W 4.005 um; schematic sg13_lv_nmos L=0.5u: 2 devices, W 4 um; seitz/seitz_n2_p4_l0p5: LVS: Netlists don't match: seitz_n2_p4_l0p5 vs SEITZ_N2_P4_L0P5: 1 devices, 3 nets differ (A/A, VSS/VSS, Y/Y); device counts differ: extracted sg13_lv_nmos L=0.5u: 1 devices, W 2.005 um; schematic sg13_lv_nmos L=0.5u: 1 devices, W 2 um; cmim/cmim_w10_l10: LVS: Netlists don't match: cmim_w10_l10 vs CMIM_W10_L10: 2 devices, 4 nets differ (-/MINUS, -/PLUS, MINUS/-, PLUS/-); device counts differ: extracted cap_cmim: 1 devices, area 100.05 um^2; schematic cap_cmim: 1 devices, area 100 um^2; starved_inverter/sinv_n2_p4_l0p5_ls0p5: LVS: Netlists don't match: sinv_n2_p4_l0p5_ls0p5 vs SINV_N2_P4_L0P5_LS0P5: 1 devices, 4 nets differ ($6/X, A/A, VSS/VSS, Y/Y); device counts differ: extracted sg13_lv_nmos L=0.5u: 2 devices, W 4.005 um; schematic sg13_lv_nmos L=0.5u: 2 devices, W 4 um
- ta_core_cmim_area (lvs): caught, as wanted: ta_core/egtam_core: LVS: Netlists don't match: cmim_w8p5_l8p5_cmim_area vs CMIM_W8P5_L8P5_CMIM_AREA: 2 devices, 4 nets differ (-/MINUS, -/PLUS, MINUS/-, PLUS/-); egtam_core vs EGTAM_CORE: 0 devices, 0 nets differ (); device counts differ: extracted cap_cmim: 6 devices, area 343.539 um^2; schematic cap_cmim: 6 devices, area 343.497 um^2
- ta_core_cut (row gain_typ): caught, as wanted: row gain_typ missed by the fault's own figures (tt_27_pre: failed; limit >= 4) (tt_27_pre: sweep of 13 points, its transfer failed: 26 failures, first T_in=-60.00 ps: edges OUTA rise/fall 2/2, OUTB 2/2 at trim code 9, the fault-free design alike 7.62)
- ta_core_extra (lvs): caught, as wanted: ta_core/egtam_core: LVS: Netlists don't match: egtam_core vs EGTAM_CORE: 0 devices, 2 nets differ (VSS/VSS, q1b/Q1B); device counts differ: extracted cap_cmim: 7 devices, area 370.745 um^2; schematic cap_cmim: 6 devices, area 343.497 um^2
- ta_core_nand_double (row offset): caught, as wanted: row offset missed by the fault's own figures (tt_27_pre: 42.5; limit <= 4 ps) (tt_27_pre: 32 seeds, 0 lost at trim code 9, the fault-free design alike 2.39 (95 %: 1.93 to 3.17))
- ta_core_narrow (drc): caught, as wanted: ta_core/egtam_core: DRC 2 violations (Act.a: 2)
- ta_core_open (lvs): caught, as wanted: ta_core/egtam_core: LVS: Netlists don't match: egtam_core vs EGTAM_CORE: 0 devices, 2 nets differ ($I88/-, q1b/Q1B)
- ta_core_renamed (lvs): passed, as wanted: ta_core/egtam_core: LVS: Congratulations! Netlists match.
- ta_core_short (lvs): caught, as wanted: ta_core/egtam_core: LVS: Netlists don't match: egtam_core vs EGTAM_CORE: 0 devices, 2 nets differ (-/A_R, a0,a_r/A0)
- ta_core_spacing (drc): caught, as wanted: ta_core/egtam_core: DRC 1 violations (M3.b: 1)
- ta_core_nand_1p02 (row offset): not caught, as wanted: row offset met by the fault's own figures (tt_27_pre: 3.31; limit <= 4 ps) (tt_27_pre: 32 seeds, 0 lost at trim code 9, the fault-free design alike 2.39 (95 %: 1.93 to 3.17))
