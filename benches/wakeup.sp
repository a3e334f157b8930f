* flocdc: wake-up from full power-down, START just before and just after the sampling CLK edge
.include ../cells/flocdc.sp
.model flocdc_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/flocdc_ctrl.vvp"]

* supplies ramp up from zero, because at slow the whole circuit finds no operating point
* with them at full level from the start
VDDA vdda 0 pwl(0 0 0.2u {vdd})
VDDD vddd 0 pwl(0 0 0.2u {vddd})

* two wakes in one run
* START rises 10 ns before the sampling edge at 3 us, which leaves the bias the least time. RST_N
* then puts the macro back into full power-down from 41.5 to 49.5 us, and START rises again 1 ns
* after the edge at 51 us, which gives the longest delay.
VCLK clks 0 pulse(0 {vddd} 1u 2n 2n 998n 2u)
RCLK clks clk 200
VRST rsts 0 pwl(0 0 0.5u 0 0.502u {vddd} 41.5u {vddd} 41.502u 0 49.5u 0 49.502u {vddd})
RRST rsts rst_n 1k
VSTART starts 0 pwl(0 0 2.990u 0 2.992u {vddd} 5u {vddd} 5.002u 0 51.001u 0 51.003u {vddd} 55u {vddd} 55.002u 0)
RSTART starts start 1k
VDYN dyns 0 pwl(0 0 0.2u {vddd})
RDYN dyns dyn_pd 1k

* sensor at mid-scale
VEXC excs 0 pulse(0 {vdd} 2.06u 10n 10n 990n 2u)
REXC excs exc 100
CSENSE exc cx 1.3p
CPAD cx 0 0.2p
CEXC exc 0 1p

XDUT vdda 0 vddd 0 cx clk rst_n start dyn_pd
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done bs flocdc
CLD done 0 20f
CLB bs 0 20f

.option method=gear reltol=1e-4
.control
* ngspice drops trtol to 1 when XSPICE devices are present; 7 is its usual value.
set xtrtol=7
save v(start) v(clk) v(xdut.run) v(xdut.vbp1) v(xdut.vbn1) v(xdut.vbp2) v(xdut.vbn2) v(xdut.vcp) v(xdut.vcn) v(xdut.vcm) v(xdut.vtop) v(cx)
* Steps stay under 5 ns, because the reset and the wakes fall between clock edges.
tran 2n 91u 0 5n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(start) v(clk) v(xdut.run) v(xdut.vbp1) v(xdut.vbn1) v(xdut.vbp2) v(xdut.vbn2) v(xdut.vcp) v(xdut.vcn) v(xdut.vcm) v(xdut.vtop) v(cx)
.endc
.end
