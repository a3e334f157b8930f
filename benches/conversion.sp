* flocdc: one conversion of the whole macro
.include ../cells/flocdc.sp
.param cx=1.3p
.param dynpd=1

* the controller, copied into the run's folder by flocdc.simulate
.model flocdc_ctrl_cosim d_cosim simulation="ivlng" sim_args=["./flocdc_ctrl.vvp"]

* supplies
* They ramp up from zero, because at slow the whole circuit finds no operating point with them at
* full level from the start.
VDDA vdda 0 pwl(0 0 0.2u {vdd})
VDDD vddd 0 pwl(0 0 0.2u {vddd})

* clock and controls through their source impedances
VCLK clks 0 pulse(0 {vddd} 1u 2n 2n 998n 2u)
RCLK clks clk 200
VRST rsts 0 pwl(0 0 0.5u 0 0.502u {vddd})
RRST rsts rst_n 1k
* START comes after 200 us of power-down, so the conversion starts from the levels that the
* macro keeps however long it sleeps.
VSTART starts 0 pwl(0 0 200.3u 0 200.302u {vddd} 202.3u {vddd} 202.302u 0)
RSTART starts start 1k
VDYN dyns 0 pwl(0 0 0.2u {dynpd*vddd})
RDYN dyns dyn_pd 1k

* sensor between the excitation and CX
* The excitation steps 60 ns after each CLK edge, rising in phase 2, from the cycle before START.
VEXC excs 0 pulse(0 {vdd} 200.06u 10n 10n 990n 2u)
REXC excs exc 100
CSENSE exc cx {cx}
CPAD cx 0 0.2p
CEXC exc 0 1p

XDUT vdda 0 vddd 0 cx clk rst_n start dyn_pd
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done bs flocdc

* pin loads
CLD done 0 20f
CLB bs 0 20f
CL11 code11 0 20f
CL10 code10 0 20f
CL9 code9 0 20f
CL8 code8 0 20f
CL7 code7 0 20f
CL6 code6 0 20f
CL5 code5 0 20f
CL4 code4 0 20f
CL3 code3 0 20f
CL2 code2 0 20f
CL1 code1 0 20f
CL0 code0 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(start) v(done) v(bs) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) i(vdda)
* Steps stay under 5 ns. With 20 ns steps through the quiet half-cycles, whole conversions stopped
* at a later clock edge on a solution that ngspice found to be NaN ('timestep too small').
tran 2n 470u 0 5n
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(start) v(done) v(bs) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) i(vdda)
rusage totcputime
.endc
.end
