* egtam bench: starve current of the bias at every code, one operating point
* $title
.lib cornerMOSlv.lib $mos
.lib cornerRES.lib $res
.include $dut
.temp $temp_c
* Magic leaves each rppd's body a node of capacitors alone (magic issue #559):
* no conductance reaches it, the operating point is singular and gmin stepping
* lands a few % apart from run to run. 1e15 ohm from every node to ground
* defines it and draws at most 1.2 pA against the >= 90 uA read here.
.option rshunt=1e15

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
