* flocdc: node levels through 200 us of full power-down
.include ../cells/flocdc.sp
* the clock keeps running; START stays low
.model flocdc_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/flocdc_ctrl.vvp"]
VDDA vdda 0 pwl(0 0 0.2u {vdd})
VDDD vddd 0 pwl(0 0 0.2u {vddd})
VCLK clks 0 pulse(0 {vddd} 1u 2n 2n 998n 2u)
RCLK clks clk 200
VRST rsts 0 pwl(0 0 0.5u 0 0.502u {vddd})
RRST rsts rst_n 1k
VSTART starts 0 0
RSTART starts start 1k
VDYN dyns 0 pwl(0 0 0.2u {vddd})
RDYN dyns dyn_pd 1k
VEXC excs 0 0
REXC excs exc 100
CSENSE exc cx 1.3p
CPAD cx 0 0.2p
CEXC exc 0 1p
XDUT vdda 0 vddd 0 cx clk rst_n start dyn_pd
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done bs flocdc
CLD done 0 20f
CLB bs 0 20f
.option method=gear reltol=1e-4
.tran 5n 200u 0 100n
.control
set num_threads=1
save i(vdda) v(xdut.xint1.xota.vgate) v(xdut.xint1.xota.gpa) v(xdut.xint1.xota.gpb) v(xdut.xint1.xota.vcasp) v(xdut.xint1.xota.tapg) v(xdut.xint1.xota.footw) v(xdut.xint1.xota.tap) v(xdut.xint1.xota.foot) v(xdut.xint1.xota.gn) v(xdut.xint1.xota.cr) v(xdut.xint1.xota.cf) v(xdut.xint1.xota.sp) v(xdut.xint1.xota.sn) v(xdut.xint2.xota.vgate) v(xdut.xint2.xota.gpa) v(xdut.xint2.xota.gpb) v(xdut.xint2.xota.vcasp) v(xdut.xint2.xota.tapg) v(xdut.xint2.xota.sp) v(xdut.xint1.inn) v(xdut.sum1) v(xdut.u1p) v(xdut.u1n) v(cx) v(xdut.xint1.refbot) v(xdut.xint1.offbot) v(xdut.xint1.pedbot) v(xdut.sum2p) v(xdut.sum2n) v(xdut.u2p) v(xdut.u2n) v(xdut.xint2.ap) v(xdut.xint2.bp) v(xdut.xint2.an) v(xdut.xint2.bn) v(xdut.xcmp.holdp) v(xdut.xcmp.holdn) v(xdut.vcm) v(xdut.vtop) v(xdut.vcn) v(xdut.vcp) v(xdut.vbn1) v(xdut.vbp1) v(xdut.xbias.prep) v(xdut.xbias.pfollow) v(xdut.xbias.nfollow) v(xdut.xbias.ctatgate) v(xdut.xbias.sense) v(xdut.xbias.qsn) v(xdut.xbias.vcmcopy)
run
set wr_singlescale
set wr_vecnames
wrdata asleep.txt i(vdda) v(xdut.xint1.xota.vgate) v(xdut.xint1.xota.gpa) v(xdut.xint1.xota.gpb) v(xdut.xint1.xota.vcasp) v(xdut.xint1.xota.tapg) v(xdut.xint1.xota.footw) v(xdut.xint1.xota.tap) v(xdut.xint1.xota.foot) v(xdut.xint1.xota.gn) v(xdut.xint1.xota.cr) v(xdut.xint1.xota.cf) v(xdut.xint1.xota.sp) v(xdut.xint1.xota.sn) v(xdut.xint2.xota.vgate) v(xdut.xint2.xota.gpa) v(xdut.xint2.xota.gpb) v(xdut.xint2.xota.vcasp) v(xdut.xint2.xota.tapg) v(xdut.xint2.xota.sp) v(xdut.xint1.inn) v(xdut.sum1) v(xdut.u1p) v(xdut.u1n) v(cx) v(xdut.xint1.refbot) v(xdut.xint1.offbot) v(xdut.xint1.pedbot) v(xdut.sum2p) v(xdut.sum2n) v(xdut.u2p) v(xdut.u2n) v(xdut.xint2.ap) v(xdut.xint2.bp) v(xdut.xint2.an) v(xdut.xint2.bn) v(xdut.xcmp.holdp) v(xdut.xcmp.holdn) v(xdut.vcm) v(xdut.vtop) v(xdut.vcn) v(xdut.vcp) v(xdut.vbn1) v(xdut.vbp1) v(xdut.xbias.prep) v(xdut.xbias.pfollow) v(xdut.xbias.nfollow) v(xdut.xbias.ctatgate) v(xdut.xbias.sense) v(xdut.xbias.qsn) v(xdut.xbias.vcmcopy)
.endc
.end
