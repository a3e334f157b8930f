* conversion body for the convert3 tests, with the lines a hand run would add
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/flocdc.sp
.temp 27
.param vdd=1.2 vddd=1.2
.param vcm=0.45 vddd={vdd}
.param cx=1.3p
.param dynpd=1
.model controller d_cosim simulation="$ROOT/build/rtl/flocdc_ctrl.vvp"

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ccx cx 0 {cx}

.control
tran 10n 270u
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(done) v(bs) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
.endc
.end
