# Validates, cannot be laid out: eight 75 um cmim units on each latch output
# do not fit over the row, not even in the grid of one size (rows of units).
[tile]
name = "cmim_eight_75"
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
ramp_cap = { w_um = 5.22, l_um = 5.22 }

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
units = 8
unit_w_um = 75.0
unit_l_um = 75.0

[output_filter]
kind = "seitz"
wn_um = 1.0
wp_um = 2.0
l_um = 0.26

[output_stage]
wn_um = 1.0
wp_um = 2.0
l_um = 0.13
