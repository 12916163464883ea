lo alone: division into the mixer's line load
* The 2xLO at 4.88 GHz comes from 50 ohm a side as in the lo bench, and the bias cell's
* 50 uA leg feeds ilo. Each line carries the mixer's largest measured load (46.6 fF at ff_cold)
* and 15 fF of route, lumped.
.param flo2=4.88g
.csparam flo2={flo2}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Iilo vdd ilo 50u
Vlo2p lo2pe 0 dc 0 sin(0 0.3 {flo2})
Vlo2n lo2ne 0 dc 0 sin(0 -0.3 {flo2})
Rlo2p lo2pe lo2p 50
Rlo2n lo2ne lo2n 50

Vsupply vdd vcell 0
Xlo lo2p lo2n lo0 lo90 lo180 lo270 ilo pd vcell vcell 0 lo
Xline_lo0 lo0 0 cparasitic c=62f
Xline_lo90 lo90 0 cparasitic c=62f
Xline_lo180 lo180 0 cparasitic c=62f
Xline_lo270 lo270 0 cparasitic c=62f

.control
save vdd lo0 lo90 vsupply#branch
tran 2p 32n 0 2p
let half = v(vdd)[0] / 2

* PERIOD OF LO0
* Twenty periods of lo0 after the lo bench's 20 ns settle, against two periods of the 2xLO.
* The drawn cell divides only from about 16 ns at ss_cold, once the converters' coupled
* nodes have settled (20 kohm and 150 fF).
meas tran first when v(lo0)=$&half td=20n rise=1
meas tran last when v(lo0)=$&half td=20n rise=21
let division = (last - first) / 20 * flo2
echo "division = $&division"
meas tran supply_avg avg vsupply#branch from=$&first to=$&last
let supply_ma = supply_avg * 1000
echo "supply_ma = $&supply_ma"
.endc
.end
