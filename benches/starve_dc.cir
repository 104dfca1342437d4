* egtam bench: starve current of the bias at every code, one operating point
* $title
.lib cornerMOSlv.lib $mos
.lib cornerRES.lib $res
.include $dut
.temp $temp_c

* Ideal sources live here in the bench only; the block is kit devices only.
VDD vdd 0 $vdd_v
* One bias per code, its code pins on the rails; each drives a starve device
* as the core's (gate on the bias net, source on VSS) with its drain held at
* mid-supply by a source whose current is the starve current.
$copies

.control
set num_threads=1
op
$prints
.endc
.end
