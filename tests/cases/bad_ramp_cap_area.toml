# expect: t_off_chain.ramp_cap.w_um | below rule Mim.f
# A bad tile description: one fault planted in the core description.
[tile]
name = "egtam_core"
vdd_v = 1.2

[input_buffer]
stages = 2
wn_um = 4.0
wp_um = 8.0
l_um = 0.13

[t_off_chain]
kind = "replica"
stages = 1
wn_um = 2.4
wp_um = 3.6
l_um = 0.13
nand = { wn_um = 4.0, wp_um = 2.0, ln_um = 0.52, lp_um = 0.26 }
ramp_cap = { w_um = 1.14, l_um = 1.14 }

[t_d_chain]
placement = "one_sided"
kind = "plain"
stages = 2
driver = { wn_um = 2.4, wp_um = 3.6, l_um = 0.13 }

[latch_nand]
wn_um = 4.0
wp_um = 2.0
ln_um = 0.52
lp_um = 0.26

[c_load]
units = 1
unit_w_um = 8.5
unit_l_um = 8.5

[output_filter]
kind = "seitz"
wn_um = 1.0
wp_um = 2.0
l_um = 0.26

[output_stage]
wn_um = 1.0
wp_um = 2.0
l_um = 0.13
