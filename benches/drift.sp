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

* sensor, excitation with STEP, 155 ns after CLK falls and 93 ns after it rises
vexc excs 0 pulse(0 {vdd} 2.15u 10n 10n 928n 2u)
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
echo "* drift samples: cycle, SUM1 - INN, U1, U1 - 2 (SUM1 - U1N), all in V" > drift.txt
let n = 128
let k = 0
while k < n
  let t = 9u + 2u * k - 20n
  meas tran vs find v(sum1) at=$&t
  meas tran vn find v(xint1.inn) at=$&t
  meas tran vp1 find v(u1p) at=$&t
  meas tran vn1 find v(u1n) at=$&t
  let ground = vs - vn
  let u1 = vp1 - vn1
  let error = (vp1 - vn1) - 2 * (vs - vn1)
  echo "driftsample $&k $&ground $&u1 $&error" >> drift.txt
  let k = k + 1
end
.endc
.end
