* flocdc: average analog supply current over a whole conversion, in-cycle power-down on and off
.include ../cells/flocdc.sp
.model flocdc_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/flocdc_ctrl.vvp"]

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* two conversions at mid-scale: DYN_PD high for the first, low for the second
* START is sampled at 3 us and 267 us; each conversion then takes 132 cycles to its DONE cycle.
VCLK clks 0 pulse(0 {vddd} 1u 2n 2n 998n 2u)
RCLK clks clk 200
VRST rsts 0 pwl(0 0 0.5u 0 0.502u {vddd})
RRST rsts rst_n 1k
VSTART starts 0 pwl(0 0 2.3u 0 2.302u {vddd} 4.3u {vddd} 4.302u 0 266.3u 0 266.302u {vddd} 268.3u {vddd} 268.302u 0)
RSTART starts start 1k
VDYN dyns 0 pwl(0 {vddd} 266u {vddd} 266.002u 0)
RDYN dyns dyn_pd 1k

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
save i(vdda) v(done)
tran 2n 532u 0 20n
meas tran ion avg i(vdda) from=3u to=267u
meas tran ioff avg i(vdda) from=267u to=531u
meas tran done1 when v(done)=0.6 rise=1
meas tran done2 when v(done)=0.6 rise=2
let idd_ua = -ion * 1e6
let idd_off_ua = -ioff * 1e6
let pd_ratio = ion / ioff
print idd_ua idd_off_ua pd_ratio
.endc
.end
