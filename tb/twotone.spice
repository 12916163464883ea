snapbalun twotone: two tones through the front end into the mixer load
.include spice/snapbalun.spice
.include tb/mixer_load.spice

* Tones at 2.44 and 2.45 GHz, so that the 100 ns record holds whole periods of both and of
* the third-order products at 2.43 and 2.46 GHz
.param emf=10m
Vtone1 emf1 0 dc 0 sin(0 {emf} 2.44g 0 0)
Vtone2 emf emf1 dc 0 sin(0 {emf} 2.45g 0 0)
Rsource emf rfin 50
Xdut rfin outp outn iref pd ilo isw vdd 0 snapbalun
Xmixer outp outn vdd 0 mixer_load
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pdrive 0 0
Rpd pdrive pd 100

.option method=trap

* LEVELS
* EMF amplitudes of 20 mV to 63.2 mV a tone are -30 to -20 dBm available a tone. Below -30 dBm
* the third-order products approach the simulator's floor (slope 3.4 from -35 dBm), and above
* -20 dBm fifth-order terms bend their slope.
.control
save outp outn
let index = 0
foreach level 20m 25.2m 31.7m 40m 50.2m 63.2m
  alterparam emf = $level
  reset
  tran 5p 200n 0 5p
  let output = v(outp) - v(outn)
  let emf_amplitude = output * 0 + $level
  wrdata twotone_{$&index}.dat output emf_amplitude
  let index = index + 1
end
echo "levels = $&index"
.endc
.end
