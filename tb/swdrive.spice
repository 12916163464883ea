snapbalun swdrive: vcm, vb and the on-resistance of the mixer's own switches at the gate's settled top

* BIAS CELL FOR THE ISW LEG
* Its other lines drive only gates in the front end, so they are left unloaded here.
Xbias iref pd vaux vaux vlna vcas off ilo isw vdd 0 bias
Xswdrive isw pd vcm vb vdd 0 swdrive
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pd 0 0

* COUPLING PROBE
* A second mixer on the real vb, its RF side at vdd as the LNA's load coils hold it. lo0 rests
* at a quarter of vdd, drops to 0 and then rises to vdd, so its gate swings over the range it
* covers in operation, from vb - Vs/4 to vb + 3Vs/4.
Vprobe lop 0 pwl(0 {vdd/4} 100p {vdd/4} 120p 0 300p 0 320p {vdd})
Xprobe vdd vdd lop 0 0 0 pbip pbin pbqp pbqn vcm vb 0 mixer

* MIXER WITH G0 AND G90 AT THE TOP
* Two switches, XM0p (xp to bbip) and XM1p (xp to bbqn), are in series between bbip and bbqn.
* Their gates are forced on the internal nodes, and g180 and g270 rest at the bottom through
* the gate resistors, whose common end is held there too so that no current reaches vb.
Xload_p outp vdd 0 coil l=8.5n
Xload_n outn vdd 0 coil l=8.5n
Xmixer outp outn 0 0 0 0 bbip bbin bbqp bbqn offset bottom 0 mixer
Vbottom bottom 0 0
Vg0 xmixer.g0 0 0
Vg90 xmixer.g90 0 0

* BASEBAND FILTER INPUT
* The filter holds its input at its common mode and draws no DC current, so its 5.62 kohm a
* node returns to the baseband level under test, a copy of vcm plus the offset. The mixer's
* own bias resistors return there too, so that they load neither vcm nor the switches.
Evcm filter 0 vcm 0 1
XRfip bbip offset 0 rppd w=1u l=21.6u
XRfin bbin offset 0 rppd w=1u l=21.6u
XRfqp bbqp offset 0 rppd w=1u l=21.6u
XRfqn bbqn offset 0 rppd w=1u l=21.6u

* SWITCHES UNDER TEST
* bbip and bbqn are forced 5 mV either side of vcm + offset, so both switches sit with
* their terminals at the offset. The same run with g0 and g90 at the bottom gives the current
* of the bias and filter resistors, which is taken off.
Voffset offset filter 0
Vhigh high offset 5m
Vlow offset low 5m
Vforcep bbip high 0
Vforcen low bbqn 0

.control
save vdd vcm vb xprobe.g0 @n.xmixer.xm0p.nsg13_lv_nmos[vth] vforcep#branch vforcen#branch

* SWING OF THE GATE
* The gate droops toward vb by about 1% in the 100 ps after the rising edge, so its level is
* extrapolated back to the middle of the edge from two later samples.
tran 1p 500p 0 2p
meas tran probe_low_v find v(xprobe.g0) at=299p
meas tran probe_high_v find v(xprobe.g0) at=370p
meas tran probe_late_v find v(xprobe.g0) at=430p
let edge = 2 * probe_high_v - probe_late_v
let coupling_ratio = (edge - probe_low_v) / v(vdd)[0]
echo "coupling_ratio = $&coupling_ratio"
set ratio = "$&coupling_ratio"

op
let vcm_v = v(vcm)
let vb_v = v(vb)
let swing = $ratio * v(vdd)
let gate_top_v = vb_v + 0.75 * swing
let gate_bottom_v = vb_v - 0.25 * swing
echo "vcm_v = $&vcm_v"
echo "vb_v = $&vb_v"
echo "gate_top_v = $&gate_top_v"
set top = "$&gate_top_v"
set bottom = "$&gate_bottom_v"
alter vbottom dc = $bottom

* each op makes a new plot, so the on current is carried in a variable
foreach shift 0 50m -50m
  alter voffset dc = $shift
  alter vg0 dc = $top
  alter vg90 dc = $top
  op
  let on = (i(vforcep) + i(vforcen)) / 2
  set on_current = "$&on"
  if $shift = 0
    let threshold_v = v(vcm) + @n.xmixer.xm0p.nsg13_lv_nmos[vth]
    echo "threshold_v = $&threshold_v"
  end
  alter vg0 dc = $bottom
  alter vg90 dc = $bottom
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
