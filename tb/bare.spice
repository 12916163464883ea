snapbalun bare: NF of the hybrid and of the same circuit with the aux pair taken out
.include spice/core.spice
.include spice/snapbalun.spice
.include tb/mixer_load.spice

Vdd vdd 0 {vdd}
Vpd pdrive 0 0
Rpd pdrive pd 100

* HYBRID
Vemf emf 0 dc 0 ac 1
Rsource emf rfin 50 noisy=0
Xdut rfin outp outn iref pd vdd 0 snapbalun
Xmixer outp outn vdd 0 mixer_load
Iref vdd iref 50u

* BARE REFERENCE
* The top level and core as above, with M1, M2, their input capacitors, gate bias and
* switches taken out. The secondary has no DC path without the pair, so 1 Mohm returns
* hold it. Nothing left here serves only the pair.
Vemf_bare emf_bare 0 dc 0 ac 1
Rsource_bare emf_bare rfin_bare 50 noisy=0
Xbalun_bare rfin_bare 0 s1_bare s2_bare xfmr
Rreturn_p s1_bare 0 1meg
Rreturn_n s2_bare 0 1meg
Xlna_bare s1_bare s2_bare outp_bare outn_bare srcp_bare srcn_bare vlna_bare vcas_bare vdd 0 lna
Xbias_bare iref_bare pd vaux_bare vaux_bare vlna_bare vcas_bare off_bare vdd 0 bias
Iref_bare vdd iref_bare 50u
Xls_p_bare srcp_bare 0 0 coil l={l_degeneration}
Xls_n_bare srcn_bare 0 0 coil l={l_degeneration}
Xload_p_bare outp_bare vdd 0 coil l={l_load}
Xload_n_bare outn_bare vdd 0 coil l={l_load}
Xmixer_bare outp_bare outn_bare vdd 0 mixer_load

* WIRE LOADS OF THE BARE REFERENCE
* the same estimates as spice/core.spice and spice/snapbalun.spice
Xwire_vaux_bare vaux_bare 0 cparasitic c=15f
Xwire_vlna_bare vlna_bare 0 cparasitic c=25f
Xwire_vcas_bare vcas_bare 0 cparasitic c=25f
Xwire_off_bare off_bare 0 cparasitic c=10f
Xwire_rfin_bare rfin_bare 0 cparasitic c=40f
Xwire_s1_bare s1_bare 0 cparasitic c=40f
Xwire_s2_bare s2_bare 0 cparasitic c=40f
Xwire_srcp_bare srcp_bare 0 cparasitic c=30f
Xwire_srcn_bare srcn_bare 0 cparasitic c=30f
Xwire_outp_bare outp_bare 0 cparasitic c=40f
Xwire_outn_bare outn_bare 0 cparasitic c=40f

.control
noise v(outp, outn) Vemf lin 18 2.4g 2.4835g
setplot noise1
wrdata hybrid.dat inoise_spectrum
noise v(outp_bare, outn_bare) Vemf_bare lin 18 2.4g 2.4835g
setplot noise3
wrdata bare.dat inoise_spectrum
.endc
.end
