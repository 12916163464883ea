mixer alone: charge each LO line takes from 0 to vdd
* The RF side is held at vdd as the LNA's load coils hold it, the baseband at 0.3 V, near vcm,
* and vb at 0.5 V, near the level that swdrive gives. Each phase in turn is ramped in 50 ps
* while the others stay low, and the charge it draws, over vdd, is the load its driver sees.
Vdd vdd 0 {vdd}
Vbb bb 0 0.3
Vvb vb 0 0.5
Rrfp vdd rfp 10
Rrfn vdd rfn 10
Rbip bb bbip 10
Rbin bb bbin 10
Rbqp bb bbqp 10
Rbqn bb bbqn 10
Vramp0 lo0 0 pwl(0 0 1n 0 1.05n {vdd})
Vramp90 lo90 0 pwl(0 0 3n 0 3.05n {vdd})
Vramp180 lo180 0 pwl(0 0 5n 0 5.05n {vdd})
Vramp270 lo270 0 pwl(0 0 7n 0 7.05n {vdd})
Xmixer rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn bb vb 0 mixer

.control
save vdd vramp0#branch vramp90#branch vramp180#branch vramp270#branch
tran 1p 8n 0 5p
let q0 = integ(-vramp0#branch)
let q90 = integ(-vramp90#branch)
let q180 = integ(-vramp180#branch)
let q270 = integ(-vramp270#branch)

* EDGE CHARGE
* After the edge the gate resistor keeps drawing charge as the gate relaxes toward vb, so the
* charge is sampled 100 and 200 ps after the middle of the ramp and extrapolated back to it.
meas tran first0 find q0 at=1.125n
meas tran second0 find q0 at=1.225n
meas tran first90 find q90 at=3.125n
meas tran second90 find q90 at=3.225n
meas tran first180 find q180 at=5.125n
meas tran second180 find q180 at=5.225n
meas tran first270 find q270 at=7.125n
meas tran second270 find q270 at=7.225n
let scale = 1e15 / v(vdd)[0]
let c0 = (2 * first0 - second0) * scale
let c90 = (2 * first90 - second90) * scale
let c180 = (2 * first180 - second180) * scale
let c270 = (2 * first270 - second270) * scale
let high_a = (c0 + c90 + abs(c0 - c90)) / 2
let high_b = (c180 + c270 + abs(c180 - c270)) / 2
let low_a = (c0 + c90 - abs(c0 - c90)) / 2
let low_b = (c180 + c270 - abs(c180 - c270)) / 2
let lo_load_ff = (high_a + high_b + abs(high_a - high_b)) / 2
let lo_load_spread_ff = lo_load_ff - (low_a + low_b - abs(low_a - low_b)) / 2
echo "lo_load_ff = $&lo_load_ff"
echo "lo_load_spread_ff = $&lo_load_spread_ff"
.endc
.end
