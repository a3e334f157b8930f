* flocdc: capacitance-to-digital converter, top level
* The controller's d_cosim model, flocdc_ctrl_cosim, is defined by the deck that includes this file,
* because only the deck knows where build/rtl/flocdc_ctrl.vvp is.
.subckt flocdc VDDA VSSA VDDD VSSD CX CLK RST_N START DYN_PD
+ CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE BS

* pin buffers into the controller
XICLK CLKI CLK VDDD VSSD sg13g2_buf_1
XIRST RSTI_N RST_N VDDD VSSD sg13g2_buf_1
XISTART STARTI START VDDD VSSD sg13g2_buf_1
XIDYN DYNI DYN_PD VDDD VSSD sg13g2_buf_1
XIBIT BITI BIT VDDD VSSD sg13g2_buf_1

* controller in Icarus, through bridges at the standard-cell pins
AIN [CLKI RSTI_N STARTI DYNI BITI] [dclk drst_n dstart ddyn dbit] flocdc_adc
ACTRL [dclk drst_n dstart ddyn dbit]
+ [den drsti drun ddynpd dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone dbs] flocdc_ctrl_cosim
AOUT [den drsti drun ddynpd dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone dbs]
+ [ENO RSTIO RUNO DYNPDO CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE BS] flocdc_dac
.model flocdc_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model flocdc_dac dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n

* controller outputs into the analog blocks
* CODE, DONE and BS leave through the bridge alone: they go off the macro, not into its analog blocks.
XOEN EN ENO VDDD VSSD sg13g2_buf_2
XORSTI RSTI RSTIO VDDD VSSD sg13g2_buf_2
XORUN RUN RUNO VDDD VSSD sg13g2_buf_1
* in-cycle power-down only while converting
XODYN DYNPD DYNPDO RUNO VDDD VSSD sg13g2_and2_1

* analog clock, gated on VDDD
* CLKA is held high while not converting (phase 1, as in wake), so no clock edge reaches a gate
* on VDDA in power-down.
XACLK CLKA CLK RSTI VDDD VSSD sg13g2_or2_1

* analog blocks
XBIAS VDDA VSSA EN VSSA VBP1 VBN1 VBP2 VBN2 VCP VCN VCM VTOP bias
XPH VDDA VSSA CLKA EN RUN RSTI DYNPD BIT P1 P1B P2 P2B STEP STEPB REFDN REFDNB
+ OTA1ON OTA1ONB OTA2ON OTA2ONB STB TRK TRKB RST RSTB phases
XINT1 VDDA VSSA CX VCM VTOP U1P U1N U1P U1N SUM1 SUM1 VBP1 VBN1 VCN P1 P1B P2 P2B STEP STEPB REFDN REFDNB
+ RST RSTB OTA1ON OTA1ONB int1
XINT2 VDDA VSSA U1P U1N VCM U2P U2N U2P U2N SUM2P SUM2N SUM2P SUM2N VBP2 VBN2 VCN P1 P1B P2 P2B
+ RST RSTB OTA2ON OTA2ONB int2
XCMP VDDA VSSA U1P U1N U2P U2N TRK TRKB STB BIT BITB comparator

* wire estimates on the long nets between blocks
CWVCM VCM VSSA 40f
CWU1P U1P VSSA 20f
CWU1N U1N VSSA 20f
CWU2P U2P VSSA 20f
CWU2N U2N VSSA 20f
CWP1 P1 VSSA 30f
CWP1B P1B VSSA 30f
CWP2 P2 VSSA 30f
CWP2B P2B VSSA 30f
CWCX CX VSSA 60f
.ends flocdc
