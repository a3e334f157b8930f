* flocdc comparator: decision time and sign for 1 mV of U2 and of U1 through its hold
* The strobe rises at 1 us and every 2 us after. TRK follows 20 ns later, as P2 does, and falls
* 1 us after the strobe, so each decision takes U1 as held from the phase 2 before.

.param vcmi={0.37*vdd}
* U1 counts 0.3 of U2, so 3.333 mV of U1 weighs as 1 mV of U2.
.param u1unit=3.333m

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* strobe and track from the phase generator's drivers
VSTB stbs 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
RSTB stbs stb 5k
VTRK trks 0 pulse(0 {vdd} 1.02u 2n 2n 978n 2u)
RTRK trks trk 5k
VTRKB trkbs 0 pulse({vdd} 0 1.02u 2n 2n 978n 2u)
RTRKB trkbs trkb 5k

* U2, live: -20 mV to set BIT low, then +1 mV, -1 mV, 0, and -1 mV and +1 mV against U1
VU2 u2d 0 pwl(0 -20m 2.5u -20m 2.51u 1m 4.5u 1m 4.51u -1m 6.5u -1m 6.51u 0 10.5u 0 10.51u -1m
+ 12.5u -1m 12.51u 1m)
EU2P u2ps 0 vol='vcmi + v(u2d)/2'
EU2N u2ns 0 vol='vcmi - v(u2d)/2'
RU2P u2ps u2p 10k
RU2N u2ns u2n 10k

* U1, held: each value is tracked in one phase 2 and moved in the phase 1 after it, so the
* decision that follows must come from the hold alone.
VU1 u1d 0 pwl(0 0 4.5u 0 4.51u {u1unit} 6.5u {u1unit} 6.51u {-u1unit} 8.5u {-u1unit} 8.51u {2*u1unit}
+ 10.5u {2*u1unit} 10.51u {-2*u1unit} 12.5u {-2*u1unit} 12.51u {2*u1unit})
EU1P u1ps 0 vol='vcmi + v(u1d)/2'
EU1N u1ns 0 vol='vcmi - v(u1d)/2'
RU1P u1ps u1p 10k
RU1N u1ns u1n 10k

XDUT vdda 0 u1p u1n u2p u2n trk trkb stb bit bitb comparator

* wires and the next stages: the controller's input buffer and two gates in the phase generator
CWU1P u1p 0 20f
CWU1N u1n 0 20f
CWU2P u2p 0 20f
CWU2N u2n 0 20f
CWSTB stb 0 5f
CWTRK trk 0 5f
CWTRKB trkb 0 5f
XBUF bitbuf bit vddd 0 sg13g2_buf_1
CWBIT bit 0 10f
CBITG bit 0 2f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdda) v(stb) v(bit)
* Coarser steps let the integration error decide the 1 mV cases (1 ns at typ, 0.2 ns at ff and 1.08 V).
tran 0.02n 14u 0 0.05n

* strobe edges and the decisions that follow them
meas tran supply find v(vdda) at=0.5u
let half = supply/2
meas tran s1 when v(stb)=half rise=1 from=2.9u to=3.1u
meas tran s2 when v(stb)=half rise=1 from=4.9u to=5.1u
meas tran s3 when v(stb)=half rise=1 from=6.9u to=7.1u
meas tran s4 when v(stb)=half rise=1 from=8.9u to=9.1u
meas tran s5 when v(stb)=half rise=1 from=10.9u to=11.1u
meas tran s6 when v(stb)=half rise=1 from=12.9u to=13.1u
meas tran b1 when v(bit)=half rise=1 from=2.9u to=3.9u
meas tran b2 when v(bit)=half fall=1 from=4.9u to=5.9u
meas tran b3 when v(bit)=half rise=1 from=6.9u to=7.9u
meas tran b4 when v(bit)=half fall=1 from=8.9u to=9.9u
meas tran b5 when v(bit)=half rise=1 from=10.9u to=11.9u
meas tran b6 when v(bit)=half fall=1 from=12.9u to=13.9u

* levels just before the next strobe: 1 0 1 0 1 0
meas tran l1 find v(bit) at=4.9u
meas tran l2 find v(bit) at=6.9u
meas tran l3 find v(bit) at=8.9u
meas tran l4 find v(bit) at=10.9u
meas tran l5 find v(bit) at=12.9u
meas tran l6 find v(bit) at=13.9u

let decisions = vector(6)
let decisions[0] = b1 - s1
let decisions[1] = b2 - s2
let decisions[2] = b3 - s3
let decisions[3] = b4 - s4
let decisions[4] = b5 - s5
let decisions[5] = b6 - s6
let decision_ns = vecmax(decisions) * 1e9
let decision_u2_ns = (b1 - s1 + b2 - s2 + abs(b1 - s1 - b2 + s2))/2 * 1e9
let decision_u1_ns = (b3 - s3 + b4 - s4 + abs(b3 - s3 - b4 + s4))/2 * 1e9
let wrong_bits = (l1 lt half) + (l2 gt half) + (l3 lt half) + (l4 gt half) + (l5 lt half) + (l6 gt half)
print decision_ns decision_u2_ns decision_u1_ns wrong_bits
.endc
.end
