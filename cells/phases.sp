* phases: switch phases, strobe and OTA power gating from CLK
.subckt phases VDDA VSSA CLK EN RUN RSTI DYNPD BIT P1 P1B P2 P2B STEP STEPB REFDN REFDNB OTA1ON OTA1ONB OTA2ON OTA2ONB STB TRK TRKB RST RSTB

* enables
XMENN ENB EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, short L leaks least
XMENP ENB EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; L = 0.3u cuts PMOS leakage 8x
XMACN1 ACTIVEB RUN ACTIVEN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMACN2 ACTIVEN EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMACP1 ACTIVEB RUN VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, low leakage
XMACP2 ACTIVEB EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAIN ACTIVE ACTIVEB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMAIP ACTIVE ACTIVEB VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clock gate
* CLK keeps running in power-down, so it meets only this NOR. ACTIVEB sits on the supply side of
* the PMOS stack, which keeps the toggling gate from drawing charge from VDDA while it is off.
XMGCN1 GCLKB CLK VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMGCN2 GCLKB ACTIVEB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGCP1 GCLKS ACTIVEB VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; stack of two, fast enough for STB
XMGCP2 GCLKB CLK GCLKS VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGIN GCLK GCLKB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; drives the first delay resistor and four gates
XMGIP GCLK GCLKB VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* delay 20 ns
XR20 GCLK RAMP20 VSSA rppd w=0.5u l=700u  ; 364k, its own substrate capacitance is most of the timing C
XC20 RAMP20 VSSA cap_cmim w=4u l=4u  ; 24 fF, rest of the timing C
XMS20N SENSE20 RAMP20 VSSA VSSA sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long L keeps crowbar current on the slow ramp near 1 uA
XMS20P SENSE20 RAMP20 VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; threshold near VDDA/2 at every corner
XMD20N DELAY20 SENSE20 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; drives the next resistor, on-resistance 3% of it
XMD20P DELAY20 SENSE20 VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delay 40 ns
XR40 DELAY20 RAMP40 VSSA rppd w=0.5u l=700u  ; same stage as the first
XC40 RAMP40 VSSA cap_cmim w=4u l=4u
XMS40N SENSE40 RAMP40 VSSA VSSA sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS40P SENSE40 RAMP40 VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD40N DELAY40 SENSE40 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD40P DELAY40 SENSE40 VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI40N DELAY40B DELAY40 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMI40P DELAY40B DELAY40 VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* delay 60 ns
XR60 DELAY40 RAMP60 VSSA rppd w=0.5u l=700u  ; same stage as the first
XC60 RAMP60 VSSA cap_cmim w=4u l=4u
XMS60N SENSE60 RAMP60 VSSA VSSA sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS60P SENSE60 RAMP60 VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD60N DELAY60 SENSE60 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD60P DELAY60 SENSE60 VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* P1 = GCLK and DELAY20
XMP1AN1 P1B_PRE GCLK P1AS VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMP1AN2 P1AS DELAY20 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP1AP1 P1B_PRE GCLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; drives a 200 fF driver gate
XMP1AP2 P1B_PRE DELAY20 VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1IN P1_PRE P1B_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as the NAND
XMP1IP P1_PRE P1B_PRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1N P1 P1B_PRE VSSA VSSA sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; 200 fF in under 2 ns
XMP1P P1 P1B_PRE VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; matches the NMOS, L = 0.2u for leakage
XMP1BN P1B P1_PRE VSSA VSSA sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; same as P1
XMP1BP P1B P1_PRE VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* P2 = neither GCLK nor DELAY20
XMP2ON1 P2_PRE GCLK VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMP2ON2 P2_PRE DELAY20 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2OP1 P2OS GCLK VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; stack of two drives a 200 fF driver gate
XMP2OP2 P2_PRE DELAY20 P2OS VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2IN P2B_PRE P2_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMP2IP P2B_PRE P2_PRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2N P2 P2B_PRE VSSA VSSA sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; same as P1
XMP2P P2 P2B_PRE VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP2BN P2B P2_PRE VSSA VSSA sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2BP P2B P2_PRE VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* TRK = P2, held high while not running
XMTRN1 TRKB_PRE P2_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMTRN2 TRKB_PRE ACTIVEB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTRP1 TRKS ACTIVEB VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, low leakage
XMTRP2 TRKB_PRE P2_PRE TRKS VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTRIN TRK_PRE TRKB_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMTRIP TRK_PRE TRKB_PRE VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTRKN TRK TRKB_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 5 fF load
XMTRKP TRK TRKB_PRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTRKBN TRKB TRK_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 5 fF load
XMTRKBP TRKB TRK_PRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* STB = not GCLK
XMSTBN STB GCLK VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 10 fF load
XMSTBP STB GCLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* STEP = not DELAY60
XMSTIN STEP_PRE DELAY60 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMSTIP STEP_PRE DELAY60 VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSTEPN STEP DELAY60 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 50 fF in about 1 ns
XMSTEPP STEP DELAY60 VDDA VDDA sg13_lv_pmos w=0.4u l=0.2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMSTEPBN STEPB STEP_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as STEP
XMSTEPBP STEPB STEP_PRE VDDA VDDA sg13_lv_pmos w=0.4u l=0.2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* REFDN = STEP and BIT
XMRDAN1 REFDNB_PRE STEP_PRE RDAS VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMRDAN2 RDAS BIT VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRDAP1 REFDNB_PRE STEP_PRE VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, low leakage
XMRDAP2 REFDNB_PRE BIT VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRDIN REFDN_PRE REFDNB_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMRDIP REFDN_PRE REFDNB_PRE VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMREFN REFDN REFDNB_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as STEP
XMREFP REFDN REFDNB_PRE VDDA VDDA sg13_lv_pmos w=0.4u l=0.2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMREFBN REFDNB REFDN_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMREFBP REFDNB REFDN_PRE VDDA VDDA sg13_lv_pmos w=0.4u l=0.2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* in-cycle power-down allowed
XMDYN1 DYNB DYNPD DYNS VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMDYN2 DYNS ACTIVE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDYP1 DYNB DYNPD VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, low leakage
XMDYP2 DYNB ACTIVE VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OTA2 idle from F + 40 ns to E
XMO2AN1 OTA2_IDLE GCLK VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMO2AN2 OTA2_IDLE DELAY40 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO2AN3 OTA2_IDLE DYNB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO2AP1 O2S1 DYNB VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; stack of three, only a gate load
XMO2AP2 O2S2 DELAY40 O2S1 VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO2AP3 OTA2_IDLE GCLK O2S2 VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO2BN1 OTA2ON_PRE OTA2_IDLE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMO2BN2 OTA2ON_PRE ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO2BP1 O2S3 ENB VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; stack of two
XMO2BP2 OTA2ON_PRE OTA2_IDLE O2S3 VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2IN OTA2ONB_PRE OTA2ON_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMO2IP OTA2ONB_PRE OTA2ON_PRE VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO2N OTA2ON OTA2ONB_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 30 fF in about 1 ns
XMO2P OTA2ON OTA2ONB_PRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2BN OTA2ONB OTA2ON_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO2BP OTA2ONB OTA2ON_PRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OTA1 idle from E + 40 ns to F
XMO1AN1 OTA1_IDLE GCLKB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMO1AN2 OTA1_IDLE DELAY40B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO1AN3 OTA1_IDLE DYNB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO1AP1 O1S1 DYNB VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; stack of three, only a gate load
XMO1AP2 O1S2 DELAY40B O1S1 VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO1AP3 OTA1_IDLE GCLKB O1S2 VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO1BN1 OTA1ON_PRE OTA1_IDLE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMO1BN2 OTA1ON_PRE ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO1BP1 O1S3 ENB VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; stack of two
XMO1BP2 OTA1ON_PRE OTA1_IDLE O1S3 VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO1IN OTA1ONB_PRE OTA1ON_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMO1IP OTA1ONB_PRE OTA1ON_PRE VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO1N OTA1ON OTA1ONB_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as OTA2ON
XMO1P OTA1ON OTA1ONB_PRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO1BN OTA1ONB OTA1ON_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO1BP OTA1ONB OTA1ON_PRE VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RST = RSTI or not EN
XMRSN1 RSTB_PRE RSTI VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMRSN2 RSTB_PRE ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRSP1 RSS ENB VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; stack of two
XMRSP2 RSTB_PRE RSTI RSS VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRSIN RST_PRE RSTB_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XMRSIP RST_PRE RSTB_PRE VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRSTN RST RSTB_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as STEP
XMRSTP RST RSTB_PRE VDDA VDDA sg13_lv_pmos w=0.4u l=0.2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRSTBN RSTB RST_PRE VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRSTBP RSTB RST_PRE VDDA VDDA sg13_lv_pmos w=0.4u l=0.2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends phases
