snapbalun swdrive: vcm and the on-resistance of the mixer's own switches
.include spice/snapbalun.spice

* FRONT END FOR THE ISW LEG
Vemf emf 0 dc 0
Rsource emf rfin 50
Xfe rfin outp outn iref pd ilo isw vdd 0 snapbalun
Xswdrive isw pd vcm vdd 0 swdrive
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pd 0 0

* MIXER WITH LO0 AND LO90 HIGH
* Two switches, XM0p (xp to bbip) and XM1p (xp to bbqn), are in series between bbip and
* bbqn, with gates at the drivers' high level (vdd). The others are off. The LNA's load
* coils hold the RF side at vdd.
Xload_p outp vdd 0 coil l=8.5n
Xload_n outn vdd 0 coil l=8.5n
Vlo0 lo0 0 {vdd}
Vlo90 lo90 0 {vdd}
Xmixer outp outn lo0 lo90 0 0 bbip bbin bbqp bbqn vcm 0 mixer

* BASEBAND FILTER INPUT
* The filter holds its input at vcm and draws no DC current, so its 5.62 kohm a node
* returns to a copy of vcm.
Evcm filter 0 vcm 0 1
XRfip bbip filter 0 rppd w=1u l=21.6u
XRfin bbin filter 0 rppd w=1u l=21.6u
XRfqp bbqp filter 0 rppd w=1u l=21.6u
XRfqn bbqn filter 0 rppd w=1u l=21.6u

* SWITCHES UNDER TEST
* bbip and bbqn are forced 5 mV either side of vcm + offset, so both switches sit with
* their terminals at the offset. The same run with lo0 and lo90 low gives the current of
* the bias and filter resistors, which is taken off.
Voffset offset filter 0
Vtop top offset 5m
Vbottom offset bottom 5m
Vforcep bbip top 0
Vforcen bottom bbqn 0

.control
save vcm vdd @n.xmixer.xm0p.nsg13_lv_nmos[vth] vforcep#branch vforcen#branch

op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
let threshold_v = v(vcm) + @n.xmixer.xm0p.nsg13_lv_nmos[vth]
echo "threshold_v = $&threshold_v"
set high = "$&vdd"

* each op makes a new plot, so the on current is carried in a variable
foreach shift 0 50m -50m
  alter voffset dc = $shift
  alter vlo0 dc = $high
  alter vlo90 dc = $high
  op
  let on = (i(vforcep) + i(vforcen)) / 2
  set on_current = "$&on"
  alter vlo0 dc = 0
  alter vlo90 dc = 0
  op
  let off = (i(vforcep) + i(vforcen)) / 2
  let rsw = 5m / (off - ($on_current))
  if $shift = 0
    echo "rsw_ohm = $&rsw"
  end
  if $shift = 50m
    echo "rsw_above_ohm = $&rsw"
  end
  if $shift = -50m
    echo "rsw_below_ohm = $&rsw"
  end
end
.endc
.end
