mixer alone: charge each LO line takes from 0 to vdd
* The RF side is held at vdd as the LNA's load coils hold it, and the baseband at 0.3 V,
* near vcm. Each phase in turn is ramped in 50 ps while the others stay low, and the charge
* it draws, over vdd, is the load its driver sees.
Vdd vdd 0 {vdd}
Vbb bb 0 0.3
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
Xmixer rfp rfn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn bb 0 mixer

.control
save vdd vramp0#branch vramp90#branch vramp180#branch vramp270#branch
* the phases rise one at a time and each has settled 1 ns after its ramp
tran 1p 8n 0 5p
let q0 = integ(-vramp0#branch)
let q90 = integ(-vramp90#branch)
let q180 = integ(-vramp180#branch)
let q270 = integ(-vramp270#branch)
meas tran charge0 find q0 at=2n
meas tran charge90 find q90 at=4n
meas tran charge180 find q180 at=6n
meas tran charge270 find q270 at=8n
let scale = 1e15 / v(vdd)[0]
let c0 = charge0 * scale
let c90 = charge90 * scale
let c180 = charge180 * scale
let c270 = charge270 * scale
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
