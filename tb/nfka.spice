noise known answer: matched 6 dB pad into a noisy 50 ohm load
* power loss 4; F = 1 + (2 L - 1) T / 290 with the source at 290 K
Vemf emf 0 dc 0 ac 1
Rsource emf in 50 noisy=0
Rshunt_in in 0 150
Rseries in out 37.5
Rshunt_out out 0 150
Rload out 0 50

.control
noise v(out) Vemf lin 5 2.4g 2.4835g
setplot noise1
wrdata nfka.dat inoise_spectrum
.endc
.end
