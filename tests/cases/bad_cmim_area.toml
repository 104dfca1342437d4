# expect: c_load.unit_w_um | below rule Mim.f
# A bad tile description: one fault planted in the spine description.
[tile]
name = "egtam_spine"
vdd_v = 1.2

[input_buffer]
stages = 2
wn_um = 0.5
wp_um = 1.0
l_um = 0.13

[t_off_chain]
stages = 4
wn_um = 0.5
wp_um = 1.0
l_um = 0.13

[t_d_chain]
stages = 2
driver = { wn_um = 0.5, wp_um = 1.0, l_um = 0.13 }
load = { wn_um = 0.5, wp_um = 1.0, l_um = 0.13 }

[latch_nand]
wn_um = 1.0
wp_um = 1.0
l_um = 0.13

[c_load]
units = 1
unit_w_um = 1.14
unit_l_um = 1.14

[output_stage]
wn_um = 0.5
wp_um = 0.3
l_um = 0.13
