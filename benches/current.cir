* egtam bench: average supply current at edge pairs, period $period_ns ns
* $title
.lib cornerMOSlv.lib $mos
.lib cornerCAP.lib $cap
.lib cornerRES.lib $res
.include $dut
.temp $temp_c
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=1

VDD vdd 0 $vdd_v
VA a 0 PWL($pwl_a)
VB b 0 PWL($pwl_b)
XDUT a b outa outb vdd 0 $top
VDDL vddl 0 $vdd_v
XLAP la outa vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XLAN la outa 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLBP lb outb vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XLBN lb outb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

.control
set num_threads=1
option numdgt=12
tran ${tstep_ps}p ${tstop_ns}n 0 ${tmax_ps}p
* The first period is skipped (power-up settling); the rest are whole periods.
meas tran i_avg_a avg i(VDD) from=${t_from_ns}n to=${tstop_ns}n
meas tran i_static_a avg i(VDD) from=${t_static_from_ns}n to=${t_static_to_ns}n
quit
.endc
.end
