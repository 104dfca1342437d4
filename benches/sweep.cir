* egtam bench: T_in sweep by edge pairs, one event per T_in point
* $title
.lib cornerMOSlv.lib $mos
.lib cornerCAP.lib $cap
.lib cornerRES.lib $res
.include $dut
.temp $temp_c
* Tight tolerances and a short max step: the small-signal gain is a slope of
* sub-ps differences (4 ps max step: within 0.2 % of a 2 ps run, at half the time).
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=1 $seed_option

* Ideal sources live here in the bench only; the block is kit devices only.
VDD vdd 0 $vdd_v
VA a 0 PWL($pwl_a)
VB b 0 PWL($pwl_b)
XDUT a b outa outb vdd 0 $top

* Each output drives a minimum inverter, as the next stage (TDC) would. Its
* own supply keeps its current out of I(VDD).
VDDL vddl 0 $vdd_v
XLAP la outa vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XLAN la outa 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLBP lb outb vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XLBN lb outb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran ${tstep_ps}p ${tstop_ns}n 0 ${tmax_ps}p
wrdata $wave_file v(a) v(b) v(outa) v(outb) $probes
$extra
quit
.endc
.end
