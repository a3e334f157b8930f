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

* step marks
* VMARK drives nothing. Its corners fall every 5 ns from 10 ns before to 120 ns after each CLK
* edge, so the edges are taken in steps of at most 5 ns and the quiet rest of each half-cycle and
* the power-down in steps of up to 100 ns. Longer steps into the edges stopped whole conversions on
* a NaN solution ('timestep too small').
VMARK mark 0 pwl(0n 0 5n 1 10n 0 15n 1 20n 0 25n 1 30n 0 35n 1 40n 0 45n 1 50n 0 55n 1 60n 0
+ 65n 1 70n 0 75n 1 80n 0 85n 1 90n 0 95n 1 100n 0 105n 1 110n 0 115n 1 120n 0 1000n 1 1005n 0
+ 1010n 1 1015n 0 1020n 1 1025n 0 1030n 1 1035n 0 1040n 1 1045n 0 1050n 1 1055n 0 1060n 1
+ 1065n 0 1070n 1 1075n 0 1080n 1 1085n 0 1090n 1 1095n 0 1100n 1 1105n 0 1110n 1 1115n 0
+ 1120n 1 2000n 0) td=990n r=0
RMARK mark 0 1meg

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
* ngspice drops trtol to 1 when XSPICE devices are present; 7 is its usual value.
set xtrtol=7
save v(clk) v(start) v(done) v(bs) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) i(vdda)
tran 2n 470u 0 100n
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(start) v(done) v(bs) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) i(vdda)
rusage totcputime
.endc
.end
