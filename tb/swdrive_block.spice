swdrive alone: vcm and the replica's current with 50 uA into isw
Vdd vdd 0 {vdd}
Vpd pd 0 0

* ISW LEG
* 50 uA as the bias cell's leg gives it at tt
Iisw vsense isw 50u
Vsense vdd vsense 0

Vrep vdd vrep 0
Xswdrive isw pd vcm vrep 0 swdrive

.control
save vcm vsense#branch vrep#branch
op
let vcm_v = v(vcm)
let mirror_ratio = vrep#branch / vsense#branch
echo "vcm_v = $&vcm_v"
echo "mirror_ratio = $&mirror_ratio"
.endc
.end
