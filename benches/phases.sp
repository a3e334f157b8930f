* flocdc phase generator: non-overlap, STEP and REFDN timing, strobe and enables
* CLK rises at 1 us and every 2 us after. Power-down until 3 us and wake until 9 us, both with
* RSTI high as the controller holds it, then running with DYN_PD high until 17 us and low after it.

.param vcmi={0.37*vdd}

VDDA vdda 0 {vdd}

* clock and the controller's outputs, through the impedance of their drivers
VCLK clks 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
RCLK clks clk 500
VEN ens 0 pwl(0 0 3.005u 0 3.006u {vdd})
REN ens en 1k
VRSTI rstis 0 pwl(0 {vdd} 9.005u {vdd} 9.006u 0)
RRSTI rstis rsti 1k
VRUN runs 0 pwl(0 0 9.005u 0 9.006u {vdd})
RRUN runs run 1k
VDYN dyns 0 pwl(0 {vdd} 17.005u {vdd} 17.006u 0)
RDYN dyns dynpd 1k

XDUT vdda 0 clk en run rsti dynpd bit p1 p1b p2 p2b step stepb refdn refdnb
+ ota1on ota1onb ota2on ota2onb stb trk trkb rst rstb phases

* The comparator is the real load of STB and TRK and gives BIT. U2 is +10 mV at the
* decisions of 12, 16 and 20 us and -10 mV at 14, 18 and 22 us.
VU2 u2d 0 pulse(-10m 10m 10.5u 10n 10n 1.99u 4u)
EU2P u2ps 0 vol='vcmi + v(u2d)/2'
EU2N u2ns 0 vol='vcmi - v(u2d)/2'
RU2P u2ps u2p 10k
RU2N u2ns u2n 10k
RU1P u1s u1p 10k
RU1N u1s u1n 10k
VU1 u1s 0 {vcmi}
XCMP vdda 0 u1p u1n u2p u2n trk trkb stb bit bitb comparator
CWBIT bit 0 10f

* switch gates in int1 and int2, at 10 fF/um2 of gate area and 0.4 fF/um of width,
* plus the top level's wire estimates
CLP1 p1 0 47f
CLP1B p1b 0 63f
CLP2 p2 0 37f
CLP2B p2b 0 44f
CLSTEP step 0 15f
CLSTEPB stepb 0 11f
CLREFDN refdn 0 15f
CLREFDNB refdnb 0 10f
CLRST rst 0 16f
CLRSTB rstb 0 22f
CLO1 ota1on 0 15f
CLO1B ota1onb 0 15f
CLO2 ota2on 0 15f
CLO2B ota2onb 0 15f
CWSTB stb 0 5f
CWTRK trk 0 5f
CWTRKB trkb 0 5f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdda) v(clk) v(p1) v(p1b) v(p2) v(p2b) v(step) v(refdn) v(stb) v(trk) v(ota1on) v(ota2on) v(rst)
tran 0.2n 25u 0 2n
meas tran supply find v(vdda) at=0.5u
let half = supply/2

* non-overlap at CLK falling (P1 off, P2 on) and rising (P2 off, P1 on), DYN_PD high and low
meas tran f1 when v(clk)=half fall=1 from=11.9u to=12.1u
meas tran f1p1 when v(p1)=half fall=1 from=11.9u to=12.5u
meas tran f1p1b when v(p1b)=half rise=1 from=11.9u to=12.5u
meas tran f1p2 when v(p2)=half rise=1 from=11.9u to=12.5u
meas tran f1p2b when v(p2b)=half fall=1 from=11.9u to=12.5u
meas tran r1 when v(clk)=half rise=1 from=12.9u to=13.1u
meas tran r1p2 when v(p2)=half fall=1 from=12.9u to=13.5u
meas tran r1p2b when v(p2b)=half rise=1 from=12.9u to=13.5u
meas tran r1p1 when v(p1)=half rise=1 from=12.9u to=13.5u
meas tran r1p1b when v(p1b)=half fall=1 from=12.9u to=13.5u
meas tran f2p1 when v(p1)=half fall=1 from=19.9u to=20.5u
meas tran f2p1b when v(p1b)=half rise=1 from=19.9u to=20.5u
meas tran f2p2 when v(p2)=half rise=1 from=19.9u to=20.5u
meas tran f2p2b when v(p2b)=half fall=1 from=19.9u to=20.5u
meas tran r2p2 when v(p2)=half fall=1 from=20.9u to=21.5u
meas tran r2p2b when v(p2b)=half rise=1 from=20.9u to=21.5u
meas tran r2p1 when v(p1)=half rise=1 from=20.9u to=21.5u
meas tran r2p1b when v(p1b)=half fall=1 from=20.9u to=21.5u
* a switch is off once both its gates have crossed, and on once either has
let no1 = (f1p2 + f1p2b - abs(f1p2 - f1p2b))/2 - (f1p1 + f1p1b + abs(f1p1 - f1p1b))/2
let no2 = (r1p1 + r1p1b - abs(r1p1 - r1p1b))/2 - (r1p2 + r1p2b + abs(r1p2 - r1p2b))/2
let no3 = (f2p2 + f2p2b - abs(f2p2 - f2p2b))/2 - (f2p1 + f2p1b + abs(f2p1 - f2p1b))/2
let no4 = (r2p1 + r2p1b - abs(r2p1 - r2p1b))/2 - (r2p2 + r2p2b + abs(r2p2 - r2p2b))/2
let noa = (no1 + no2 - abs(no1 - no2))/2
let nob = (no3 + no4 - abs(no3 - no4))/2
let nonoverlap_ns = (noa + nob - abs(noa - nob))/2 * 1e9

* strobe and track
meas tran f1stb when v(stb)=half rise=1 from=11.9u to=12.5u
meas tran f1trk when v(trk)=half rise=1 from=11.9u to=12.5u
let stb_ns = (f1stb - f1) * 1e9
let stb_to_trk_ns = (f1trk - f1stb) * 1e9

* bottom-plate step, and REFDN with it when BIT is high (12 us) and idle when low (14 us)
meas tran f1step when v(step)=half rise=1 from=11.9u to=12.5u
meas tran r1step when v(step)=half fall=1 from=12.9u to=13.5u
meas tran f1ref when v(refdn)=half rise=1 from=11.9u to=12.5u
meas tran r1ref when v(refdn)=half fall=1 from=12.9u to=13.5u
meas tran idleref max v(refdn) from=14.1u to=14.9u
let step_rise_ns = (f1step - f1) * 1e9
let step_fall_ns = (r1step - r1) * 1e9
let refdn_skew_ns = (abs(f1ref - f1step) + abs(r1ref - r1step) + abs(abs(f1ref - f1step) - abs(r1ref - r1step)))/2 * 1e9

* OTA enables against the phases they serve, DYN_PD high
meas tran o1on when v(ota1on)=half rise=1 from=11.9u to=12.5u
meas tran o1off when v(ota1on)=half fall=1 from=12.9u to=13.5u
meas tran o2on when v(ota2on)=half rise=1 from=12.9u to=13.5u
meas tran o2off when v(ota2on)=half fall=1 from=13.9u to=14.5u
meas tran f3stb when v(stb)=half rise=1 from=13.9u to=14.5u
let ota1_lead_ns = (f1p2 - o1on) * 1e9
let ota1_hold_ns = (o1off - r1p2) * 1e9
let ota2_lead_ns = (r1p1 - o2on) * 1e9
let ota2_hold_ns = (o2off - f3stb) * 1e9

* static levels: power-down, wake, running, and both OTAs on with DYN_PD low
meas tran pdo1 find v(ota1on) at=2.9u
meas tran pdo2 find v(ota2on) at=2.9u
meas tran pdrst find v(rst) at=2.9u
meas tran wkrst find v(rst) at=8.9u
meas tran runrst find v(rst) at=12.5u
meas tran idle1 find v(ota1on) at=13.5u
meas tran idle2 find v(ota2on) at=12.5u
meas tran lowo1 min v(ota1on) from=19u to=24.9u
meas tran lowo2 min v(ota2on) from=19u to=24.9u
let enable_errors = (pdo1 gt (0.2*supply)) + (pdo2 gt (0.2*supply)) + (pdrst lt (0.8*supply)) + (wkrst lt (0.8*supply))
let enable_errors = enable_errors + (runrst gt (0.2*supply)) + (idle1 gt (0.2*supply)) + (idle2 gt (0.2*supply))
let enable_errors = enable_errors + (lowo1 lt (0.8*supply)) + (lowo2 lt (0.8*supply)) + (idleref gt (0.2*supply))

print nonoverlap_ns stb_ns stb_to_trk_ns step_rise_ns step_fall_ns refdn_skew_ns
print ota1_lead_ns ota1_hold_ns ota2_lead_ns ota2_hold_ns enable_errors
.endc
.end
