* flocdc: wake-up from full power-down after two histories, START just before and just after the sampling CLK edge
.include ../cells/flocdc.sp
.model flocdc_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/flocdc_ctrl.vvp"]

* supplies
* VDDA ramps up from zero, because at slow the whole circuit finds no operating point with it at
* full level from the start. It is switched off and ramped up again at 338 us for the second wake
* that starts right after power-up.
VDDA vdda 0 pwl(0 0 0.2u {vdd} 338u {vdd} 338.2u 0 345u 0 345.2u {vdd})
VDDD vddd 0 pwl(0 0 0.2u {vddd})

* five wakes in one run
* 1. 2.8 us after the supply ramp, START 10 ns before the sampling edge at 3 us
* 2. after 109.5 us of power-down, START 1 ns after the edge at 151 us
* 3. after 109.5 us of power-down, START 10 ns before the edge at 299 us
* 4. 1.8 us after the second supply ramp, START 1 ns after the edge at 347 us
* 5. the reference, a wake held for 40 us more by stopping CLK, START before the edge at 395 us
* Wakes 1 and 3 and wakes 2 and 4 share their alignment and differ only in their history.
* RST_N low puts the macro back into full power-down after each one.
VCLK clks 0 pulse(0 {vddd} 1u 2n 2n 998n 2u)
VCLKEN clken 0 pwl(0 1 396.5u 1 396.502u 0 436.5u 0 436.502u 1)
BCLK clkg 0 v=v(clks)*v(clken)
RCLK clkg clk 200
VRST rsts 0 pwl(0 0 0.5u 0 0.502u {vddd}
+ 41.5u {vddd} 41.502u 0 49.5u 0 49.502u {vddd}
+ 189.5u {vddd} 189.502u 0 197.5u 0 197.502u {vddd}
+ 337.5u {vddd} 337.502u 0 345.5u 0 345.502u {vddd}
+ 385.5u {vddd} 385.502u 0 393.5u 0 393.502u {vddd})
RRST rsts rst_n 1k
VSTART starts 0 pwl(0 0 2.990u 0 2.992u {vddd} 5u {vddd} 5.002u 0
+ 151.001u 0 151.003u {vddd} 155u {vddd} 155.002u 0
+ 298.990u 0 298.992u {vddd} 301u {vddd} 301.002u 0
+ 347.001u 0 347.003u {vddd} 351u {vddd} 351.002u 0
+ 394.990u 0 394.992u {vddd} 397u {vddd} 397.002u 0)
RSTART starts start 1k
VDYN dyns 0 pwl(0 0 0.2u {vddd})
RDYN dyns dyn_pd 1k

* sensor at mid-scale
VEXC excs 0 pulse(0 {vdd} 2.15u 10n 10n 928n 2u)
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
set num_threads=1
save v(start) v(clk) v(xdut.run) v(xdut.vbp1) v(xdut.vbn1) v(xdut.vbp2) v(xdut.vbn2) v(xdut.vcp) v(xdut.vcn) v(xdut.vcm) v(xdut.vtop) v(cx) v(xdut.xint1.xota.vgate) v(xdut.xint1.xota.gpa) v(xdut.xint1.xota.gpb) v(xdut.xint1.xota.vcasp) v(xdut.sum1) v(xdut.xint1.inn) v(xdut.xint2.xota.vgate) v(xdut.xint2.xota.gpa) v(xdut.xint2.xota.gpb) v(xdut.xint2.xota.vcasp) v(xdut.sum2p) v(xdut.sum2n)
* Steps stay under 5 ns, as in the conversion deck.
tran 2n 470u 0 5n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(start) v(clk) v(xdut.run) v(xdut.vbp1) v(xdut.vbn1) v(xdut.vbp2) v(xdut.vbn2) v(xdut.vcp) v(xdut.vcn) v(xdut.vcm) v(xdut.vtop) v(cx) v(xdut.xint1.xota.vgate) v(xdut.xint1.xota.gpa) v(xdut.xint1.xota.gpb) v(xdut.xint1.xota.vcasp) v(xdut.sum1) v(xdut.xint1.inn) v(xdut.xint2.xota.vgate) v(xdut.xint2.xota.gpa) v(xdut.xint2.xota.gpb) v(xdut.xint2.xota.vcasp) v(xdut.sum2p) v(xdut.sum2n)
.endc
.end
