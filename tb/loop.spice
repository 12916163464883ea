vaux loop gain, opened between the loop amplifier and the replica gates

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vpair vdd vdd_aux 0
Iref vdd iref 50u
Vpd pd 0 0

* BIAS CELL, LOOP OPENED
* Tian's probe at the cell's edge. Vprobe closes the loop for DC and injects a voltage in
* the first run; Iprobe injects a current into the amplifier side in the second.
Xbias iref pd vaux vauxrep vlna vcas off ilo isw vdd 0 bias
Vprobe vauxrep vaux dc 0 ac 1
Iprobe 0 vaux dc 0 ac 0

* LOAD ON VAUX AS IN THE CORE
* The drawn core joins vauxrep to vaux, so the loop can only be opened on the schematic
* cells. The wire load is vaux's capacitance in the core's extraction, coupling included.
* The source and primary hold tap near gnd far below 2.4 GHz, as rfin is in the chip.
Xaux tap s1 s2 vaux off vdd_aux 0 auxpair
Xwire_vaux vaux 0 cparasitic c=106f
Xbalun tap 0 s1 s2 xfmr
Rsource tap 0 50

.control
save vaux vauxrep vprobe#branch vpair#branch
op
let vaux_v = v(vaux)
let i_aux_ma = i(vpair) * 1e3
echo "vaux_v = $&vaux_v"
echo "i_aux_ma = $&i_aux_ma"

* VOLTAGE INJECTION
ac dec 50 10 10g
let tv = -v(vaux) / v(vauxrep)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10 10g
let iy = -i(vprobe)
let ti = (1 - iy) / iy

* LOOP GAIN
let t = (ac1.tv * ti - 1) / (2 + ac1.tv + ti)
let mag_db = db(t)
let phase_deg = cph(t) * 180 / pi
let dc_gain_db = mag_db[0]

* FIRST UNITY CROSSING AND ANY RETURN ABOVE UNITY
let n = length(mag_db)
let k = 1
while k lt n - 1 and mag_db[k] gt 0
  let k = k + 1
end
let j = k - 1
let w = mag_db[j] / (mag_db[j] - mag_db[k])
let f_unity = real(frequency[j]) * (real(frequency[k]) / real(frequency[j])) ^ w
let unity_mhz = f_unity / 1e6
let phase_unity = phase_deg[j] + w * (phase_deg[k] - phase_deg[j])
let phase_margin_deg = 180 + phase_unity
* A loop that is positive at DC has no margin, whatever the phase at unity gain
if abs(phase_deg[0]) gt 90
  let phase_margin_deg = 0
end
let above = mag_db gt 0
let crossings = 0
let m = 1
while m lt n
  if above[m] ne above[m - 1]
    let crossings = crossings + 1
  end
  let m = m + 1
end

foreach name dc_gain_db unity_mhz phase_margin_deg crossings
  let value = $name
  echo "$name = $&value"
end
.endc
.end
