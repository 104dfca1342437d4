* egtam bench: small-signal gm, C, chain gain and delay at the balance point
* (hand analysis, step 2). q is held at its balance voltage by VQ, so I(VQ) is
* what the node sees: from VFB the NAND's gm, from VQ the node's admittance.
* (ac lin 3: ngspice gives one point for lin 2; [0] and [2] are f1 and f2.)
.lib cornerMOSlv.lib $mos
.lib cornerCAP.lib $cap
.lib cornerRES.lib $res
.include cells.spice
.temp $temp_c

VDD vdd 0 $vdd_v
VFB fbin 0 DC $v_bal_v AC 1
VQ q 0 DC $v_q_v AC 0
$half_latch

.control
set num_threads=1
ac lin 3 $f1_hz $f2_hz
let gm_s = -real(i(VQ)[0])
print gm_s
alter @VFB[acmag]=0
alter @VQ[acmag]=1
ac lin 3 $f1_hz $f2_hz
let c_f1 = -imag(i(VQ)[0]) / (2*pi*$f1_hz)
let c_f2 = -imag(i(VQ)[2]) / (2*pi*$f2_hz)
let g_out_s = -real(i(VQ)[0])
let ac_mag = mag(v(fbout)[0])
let ph1 = ph(v(fbout)[0])
let ph2 = ph(v(fbout)[2])
print c_f1 c_f2 g_out_s ac_mag ph1 ph2
quit
.endc
.end
