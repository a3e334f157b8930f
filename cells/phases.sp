* phases: switch phases, strobe and OTA power gating from the gated clock
* CLK arrives gated on the controller's supply, held high while not converting, so nothing here
* toggles in power-down. DYNPD arrives already gated with RUN.
.subckt phases VDDA VSSA CLK EN RUN RSTI DYNPD BIT P1 P1B P2 P2B STEP STEPB REFDN REFDNB OTA1ON OTA1ONB OTA2ON OTA2ONB STB TRK TRKB RST RSTB

* inverted controls
XMENN ENB EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; short L leaks least
XMENP ENB EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; L = 0.3u cuts PMOS leakage 8x
XMDYN DYNB DYNPD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDYP DYNB DYNPD VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* STB = not CLK
XMSTBN STB CLK VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 10 fF load
XMSTBP STB CLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delay chain, about 20 ns a stage
* Each stage is an RC ramp read by a small inverter and squared by a second one. The receivers
* stay short-channel: long-channel ones kept the delays symmetric over the corners, but a whole
* conversion at typical then stopped with "timestep too small" at a CLK rise.
XR20 CLK RAMP20 VSSA rppd w=0.5u l=700u  ; 364k, its own substrate capacitance is most of the timing C
XC20 RAMP20 VSSA cap_cmim w=6.5u l=6.5u  ; 63 fF, rest of the timing C
XMS20N SENSE20 RAMP20 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS20P SENSE20 RAMP20 VDDA VDDA sg13_lv_pmos w=0.7u l=0.2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u  ; threshold that gives equal rise and fall delays at fast
XMD20N DELAY20 SENSE20 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; drives the next resistor and two gates
XMD20P DELAY20 SENSE20 VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

XR40 DELAY20 RAMP40 VSSA rppd w=0.5u l=700u  ; same resistor as the first stage
XC40 RAMP40 VSSA cap_cmim w=5.3u l=5.3u
XMS40N SENSE40 RAMP40 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS40P SENSE40 RAMP40 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMD40N DELAY40 SENSE40 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD40P DELAY40 SENSE40 VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

XR60 DELAY40 RAMP60 VSSA rppd w=0.5u l=700u  ; same resistor as the first stage
XC60 RAMP60 VSSA cap_cmim w=4.3u l=4.3u  ; 28 fF, so STEP keeps its place after the longer first stage
XMS60N SENSE60 RAMP60 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS60P SENSE60 RAMP60 VDDA VDDA sg13_lv_pmos w=0.45u l=0.2u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMD60N DELAY60 SENSE60 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD60P DELAY60 SENSE60 VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* P1 = CLK and DELAY20
XMP1AN1 P1B CLK P1S VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; stack of two drives the P1B load
XMP1AN2 P1S DELAY20 VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1AP1 P1B CLK VDDA VDDA sg13_lv_pmos w=0.9u l=0.2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMP1AP2 P1B DELAY20 VDDA VDDA sg13_lv_pmos w=0.9u l=0.2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMP1N P1 P1B VSSA VSSA sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; 100 fF in about 2 ns
XMP1P P1 P1B VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* P2 = neither CLK nor DELAY20
XMP2ON1 P2 CLK VSSA VSSA sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2ON2 P2 DELAY20 VSSA VSSA sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2OP1 P2S CLK VDDA VDDA sg13_lv_pmos w=1.8u l=0.2u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; stack of two drives the P2 load
XMP2OP2 P2 DELAY20 P2S VDDA sg13_lv_pmos w=1.8u l=0.2u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMP2BN P2B P2 VSSA VSSA sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2BP P2B P2 VDDA VDDA sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* TRK = P2, held high while not running
XMTRN1 TRK P2B TRKS VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTRN2 TRKS RUN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTRP1 TRK P2B VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 5 fF load
XMTRP2 TRK RUN VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; static, low leakage
XMTRKBN TRKB TRK VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTRKBP TRKB TRK VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* STEP = not DELAY60, REFDN = STEP and BIT
* Both are two gates after SENSE60, so the reference and offset plates step together.
XMSTEPN STEP DELAY60 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 50 fF in about 1 ns
XMSTEPP STEP DELAY60 VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSTEPBN STEPB SENSE60 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; one pedestal switch
XMSTEPBP STEPB SENSE60 VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRDAN1 REFDNB SENSE60 RDAS VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRDAN2 RDAS BIT VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRDAP1 REFDNB SENSE60 VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRDAP2 REFDNB BIT VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMREFN REFDN REFDNB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same as STEP
XMREFP REFDN REFDNB VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* OTA1 on unless in-cycle power-down and CLK and DELAY40 (from E + 40 ns to F)
XMO1N1 OTA1ON ENB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMO1N2 OTA1ON DYNPD O1S1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; stack of three
XMO1N3 O1S1 CLK O1S2 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO1N4 O1S2 DELAY40 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO1P1 O1S3 ENB VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO1P2 OTA1ON DYNPD O1S3 VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO1P3 OTA1ON CLK O1S3 VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO1P4 OTA1ON DELAY40 O1S3 VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMO1BN OTA1ONB OTA1ON VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 30 fF in about 1 ns
XMO1BP OTA1ONB OTA1ON VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* OTA2 on unless in-cycle power-down and neither CLK nor DELAY40 (from F + 40 ns to E)
XMO2N1 OTA2ONB EN O2S1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2N2 O2S1 DYNB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2N3 O2S1 CLK VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2N4 O2S1 DELAY40 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMO2P1 OTA2ONB EN VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; static, low leakage
XMO2P2 OTA2ONB DYNB O2S2 VDDA sg13_lv_pmos w=0.9u l=0.2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  ; stack of three
XMO2P3 O2S2 CLK O2S3 VDDA sg13_lv_pmos w=0.9u l=0.2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMO2P4 O2S3 DELAY40 VDDA VDDA sg13_lv_pmos w=0.9u l=0.2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMO2BN OTA2ON OTA2ONB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same as OTA1ON
XMO2BP OTA2ON OTA2ONB VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* RST follows RSTI, which is high whenever EN is low
XMRSBN RSTB RSTI VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRSBP RSTB RSTI VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRSTN RST RSTB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as STEP
XMRSTP RST RSTB VDDA VDDA sg13_lv_pmos w=0.4u l=0.2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends phases
