* egtam bench: common-mode balance point of one latch half (hand analysis, step 1)
* The loop NAND -> q -> T_d chain -> fb is opened at the NAND's feedback input;
* the balance is where the fed-back voltage equals the one applied.
.lib cornerMOSlv.lib $mos
.lib cornerCAP.lib $cap
.lib cornerRES.lib $res
.include cells.spice
.temp $temp_c

VDD vdd 0 $vdd_v
VFB fbin 0 0.6
$half_latch

.control
set num_threads=1
dc VFB 0 $vdd_v 1m
meas dc v_bal_v when v(fbout)=v(fbin) cross=1
let q_at = v(q)
meas dc v_q_v find v(q) when v(fbout)=v(fbin) cross=1
quit
.endc
.end
