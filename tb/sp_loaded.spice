snapbalun sp_loaded: three-port S-parameters, rfin, outp, outn, with the mixer stand-in across the outputs inside the two-port
.include spice/snapbalun.spice
.include tb/mixer_load.spice

* output ports are DC-blocked in the bench, because the outputs sit near vdd
Vport_in rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport_p port_p 0 dc 0 ac 1 portnum 2 z0 50
Vport_n port_n 0 dc 0 ac 1 portnum 3 z0 50
Cblock_p port_p outp 10n
Cblock_n port_n outn 10n
Xdut rfin outp outn iref pd ilo isw vdd 0 snapbalun
Xmixer outp outn vdd 0 mixer_load
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pdrive 0 0
Rpd pdrive pd 100

.control
sp lin 1000 0.1g 10g
wrdata sp_loaded.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
