* flocdc: analog supply current in full power-down
.include ../cells/flocdc.sp
.model flocdc_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/flocdc_ctrl.vvp"]

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* the clock keeps running between conversions; START stays low
VCLK clks 0 pulse(0 {vddd} 1u 2n 2n 998n 2u)
RCLK clks clk 200
VRST rsts 0 pwl(0 0 0.5u 0 0.502u {vddd})
RRST rsts rst_n 1k
VSTART starts 0 0
RSTART starts start 1k
VDYN dyns 0 {vddd}
RDYN dyns dyn_pd 1k

* sensor, excitation idle at ground
VEXC excs 0 0
REXC excs exc 100
CSENSE exc cx 1.3p
CPAD cx 0 0.2p

XDUT vdda 0 vddd 0 cx clk rst_n start dyn_pd
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done bs flocdc
CLD done 0 20f
CLB bs 0 20f

.option method=gear reltol=1e-4
.control
save i(vdda)
tran 5n 40u 0 100n
* Leakage settles over the first tens of microseconds, so only the last 20 us are averaged.
meas tran idd_avg avg i(vdda) from=20u to=40u
let idd_na = -idd_avg * 1e9
print idd_na
.endc
.end
