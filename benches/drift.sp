* flocdc drift: summing-node drift and U1 tracking of integrator 1 over a conversion with a 10 mV OTA1 offset
.option method=gear reltol=1e-4

* The supply ramps up from zero, because at slow no operating point is found at full level.
vdda vdda 0 pwl(0 0 0.2u {vdd})

* controller outputs through their source impedance
* Enable at 0.3 us, three wake cycles in reset, then 128 conversion cycles with in-cycle
* power-down on. CLK rises at 1 us and every 2 us after.
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clks clk 200
ven ens 0 pwl(0 0 0.3u 0 0.302u {vdd})
ren ens en 1k
vwake wakes 0 pwl(0 0 0.3u 0 0.302u {vdd} 7.005u {vdd} 7.007u 0)
rwake wakes wake 1k
vrsti rstis 0 pwl(0 0 0.3u 0 0.302u {vdd} 7.005u {vdd} 7.007u 0)
rrsti rstis rsti 1k
vrun runs 0 pwl(0 0 7.005u 0 7.007u {vdd})
rrun runs run 1k
vdyn dyns 0 {vdd}
rdyn dyns dynpd 1k

* sensor, excitation 60 ns after each CLK edge
vexc excs 0 pulse(0 {vdd} 2.06u 10n 10n 990n 2u)
rexc excs exc 100
csense exc cx 1.3p
cpad cx 0 0.2p

* analog blocks as in the macro, with the offset source at the OTA1 input
xbias vdda 0 en wake vbp1 vbn1 vbp2 vbn2 vcp vcn vcm vtop bias
xph vdda 0 clk en run rsti dynpd bit p1 p1b p2 p2b step stepb refdn refdnb
+ ota1on ota1onb ota2on ota2onb stb trk trkb rst rstb phases
xint1 vdda 0 cx vcm vtop u1p u1n u1p u1n sum1 in1 vbp1 vbn1 vcn p1 p1b p2 p2b step stepb refdn refdnb
+ rst rstb ota1on ota1onb int1
vos in1 sum1 dc 10m
xint2 vdda 0 u1p u1n vcm u2p u2n u2p u2n sum2p sum2n sum2p sum2n vbp2 vbn2 vcn p1 p1b p2 p2b
+ rst rstb ota2on ota2onb int2
xcmp vdda 0 u1p u1n u2p u2n trk trkb stb bit bitb comparator

* wire estimates as at the top level
cwvcm vcm 0 40f
cwu1p u1p 0 20f
cwu1n u1n 0 20f
cwu2p u2p 0 20f
cwu2n u2n 0 20f
cwcx cx 0 60f

.control
save v(sum1) v(xint1.inn) v(u1p) v(u1n)
* Steps stay under 5 ns, as in the conversion deck. With 20 ns steps the typical run stopped at
* 13 us with 'timestep too small'.
tran 2n 263.1u 0 5n

* samples at the end of every conversion phase 2, where Cs2 and the comparator hold take U1
let n = 128
let ground = vector(n)
let u1 = vector(n)
let error = vector(n)
let k = 0
while k < n
  let t = 9u + 2u * k - 20n
  meas tran vs find v(sum1) at=$&t
  meas tran vn find v(xint1.inn) at=$&t
  meas tran vp1 find v(u1p) at=$&t
  meas tran vn1 find v(u1n) at=$&t
  let ground[k] = vs - vn
  let u1[k] = vp1 - vn1
  let error[k] = (vp1 - vn1) - 2 * (vs - vn1)
  let k = k + 1
end

* drift: the last 16 samples against samples 5 to 20, so the signal ripple averages out
let early = mean(ground[4, 19])
let late = mean(ground[112, 127])
let drift = abs(late - early) * 1e3
let offset = mean(ground) * 1e3
echo "summing_node_mv = $&offset"
echo "sum_drift_mv = $&drift"

* U1 against twice the voltage over Cint1
* A part of the error in proportion to U1 only scales the second integrator's input, so it is
* fitted out and printed as a gain error; the rest is the tracking error.
let du = u1 - mean(u1)
let de = error - mean(error)
let slope = mean(du * de) / mean(du * du)
let rest = de - slope * du
let u1_gain_error = slope * 100
let u1_error = vecmax(abs(rest)) * 1e3
echo "u1_gain_error_pct = $&u1_gain_error"
echo "u1_error_mv = $&u1_error"
.endc

.end
