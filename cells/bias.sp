* bias: constant-gm core, buffered starving-gate lines, cascode gate biases and the Vcm replica
.subckt bias VDDA VSSA EN WAKE VBP1 VBN1 VBP2 VBN2 VCP VCN VCM VTOP
* WAKE drives nothing since the wake fingers went; the port stays so that every instance keeps its pins.

* enable
XMENP ENB EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum inverter
XMENN ENB EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum inverter

* constant-gm core
XMCN1 NGATE NGATE VSSA VSSA sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit finger, weak inversion
XMCN2 COREDRAIN NGATE CORESRC VSSA sg13_lv_nmos w=16u l=4u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u  ; K = 8 unit fingers
XMCNS PGATE EN COREDRAIN VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; leakage stack
XMCP1 NGATE PGATE VDDA VDDA sg13_lv_pmos w=1u l=8u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u  ; long L, 1:1 mirror
XMCP2 PGATE PGATE VDDA VDDA sg13_lv_pmos w=1u l=8u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u  ; long L, 1:1 mirror
XRC1 CORESRC CORER1 VSSA rppd w=0.5u l=120u  ; 8 x 120u gives about 490k
XRC2 CORER1 CORER2 VSSA rppd w=0.5u l=120u  ; same segment
XRC3 CORER2 CORER3 VSSA rppd w=0.5u l=120u  ; same segment
XRC4 CORER3 CORER4 VSSA rppd w=0.5u l=120u  ; same segment
XRC5 CORER4 CORER5 VSSA rppd w=0.5u l=120u  ; same segment
XRC6 CORER5 CORER6 VSSA rppd w=0.5u l=120u  ; same segment
XRC7 CORER6 CORER7 VSSA rppd w=0.5u l=120u  ; same segment
XRC8 CORER7 VSSA VSSA rppd w=0.5u l=120u  ; same segment

* NMOS mirror master
XMMP NBIAS PGATE VDDA VDDA sg13_lv_pmos w=1u l=8u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u  ; copies the core current
XMMN NBIAS NBIAS VSSA VSSA sg13_lv_nmos w=1u l=8u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u  ; moderate inversion, little DIBL error

* start-up
* SENSE is charged high while EN is low and the injector is opened only by EN, so nothing flows when off.
XMSU1 SENSE EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; precharges SENSE while off
XMSU2 SENSEDRAIN NGATE VSSA VSSA sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as XMCN1
XMSUS SENSE EN SENSEDRAIN VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; leakage stack
XMSU3 PGATE SENSE INJECT VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; injects until the core runs
XMSU4 INJECT EN NGATE VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; blocks the injector while off
XCSU VDDA SENSE cap_cmim w=4.5u l=4.5u  ; about 30 fF, lifts SENSE on a supply ramp

* power-down clamps
* An NMOS whose drain sits at VDDA in power-down is stacked under an EN switch, which leaks
* an order of magnitude less than the wide device alone.
XMOFF1 PGATE EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp, leakage only
XMOFF2 NGATE ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp, leakage only
XMOFF12 NBIAS ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp, leakage only
XMOFF3 PREF EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF4 PFOLLOW EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF5 NREF ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF6 NFOLLOW ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF7 VBP1 EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clamp
XMOFF8 VBP2 EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF9 VBN1 ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF10 VBN2 ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF11 VCM ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; discharges the reservoir
XMOFF13 VCP ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF14 VCN ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF15 QSN ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF16 FVFGATE ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF17 FVFREF ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF18 PREP EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF20 CTATGATE ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp

* PMOS line reference
XMRP PREF PREF VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; sets about 9 uA in the 20u starving PMOS
XMFP PFOLLOW PFOLLOW PREF PREF sg13_lv_pmos w=3u l=0.5u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u  ; replica of the followers, same finger
XMSP SPDRAIN NBIAS VSSA VSSA sg13_lv_nmos w=1.5u l=8u ng=3 as=0.34p ad=0.34p ps=3.36u pd=3.36u  ; 1.5 x core current
XMSPS PFOLLOW EN SPDRAIN VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; leakage stack

* NMOS line reference
XMSN NFOLLOW PGATE VDDA VDDA sg13_lv_pmos w=2u l=8u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u  ; 2 x core current
XMFN NFOLLOW NFOLLOW NREF VSSA sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u  ; replica of the followers, same finger
XMRN NREF NREF VSSA VSSA sg13_lv_nmos w=0.42u l=1u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; sets 6 uA in the 6u starving NMOS

* line followers
* The followers draw from switched rails, because a MOSFET at zero gate voltage still leaks
* several nA per um at the fast corner.
XCPF PFOLLOW VSSA cap_cmim w=14u l=14u  ; about 0.3 pF, holds the shared follower gate
XCNF NFOLLOW VSSA cap_cmim w=14u l=14u  ; about 0.3 pF, holds the shared follower gate
XMBP1 VBP1 PGATE VDDA VDDA sg13_lv_pmos w=3u l=8u ng=6 as=0.68p ad=0.51p ps=6.72u pd=5.04u  ; 3 x core current
XMFP1 FBOTTOM PFOLLOW VBP1 VBP1 sg13_lv_pmos w=6u l=0.5u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u  ; 6 fingers, recovers in under 100 ns
XMBP2 VBP2 PGATE VDDA VDDA sg13_lv_pmos w=1u l=8u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u  ; 1 x core current
XMFP2 FBOTTOM PFOLLOW VBP2 VBP2 sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u  ; 2 fingers for the smaller gate
XMHEAD FTOP ENB VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; on-drop is taken by the follower drain
XMFOOT FBOTTOM EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same for the PMOS followers
XMFN1 FTOP NFOLLOW VBN1 VSSA sg13_lv_nmos w=3u l=2u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u  ; 3 fingers, recovers in under 100 ns
XMBN1 VBN1 NBIAS VSSA VSSA sg13_lv_nmos w=1.5u l=8u ng=3 as=0.34p ad=0.34p ps=3.36u pd=3.36u  ; 1.5 x core current
XMFN2 FTOP NFOLLOW VBN2 VSSA sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 finger for the smaller gate
XMBN2 VBN2 NBIAS VSSA VSSA sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.5 x core current

* CTAT share
* XMT1 holds its own gate voltage across a copy of the core resistor, so the current in XMT2A and
* XMT2B falls with temperature and rises at the slow corner. Most of it feeds the replica
* reference, whose current then hardly moves over the corners, and a small part joins the OTA1
* line reference below its follower replica, so the followers keep their PTAT density.
XMTB CTATGATE PGATE VDDA VDDA sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 0.5 x core current
XMT1 CTATGATE CTATSRC VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; weak inversion, its gate voltage sets the share
XMT2A T2ADRAIN CTATGATE CTATSRC VSSA sg13_lv_nmos w=3u l=1u ng=10 as=0.612p ad=0.51p ps=7.68u pd=6.4u  ; 10 fingers to the replica side
XMT2AS PREP EN T2ADRAIN VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; leakage stack
XMT2B T2BDRAIN CTATGATE CTATSRC VSSA sg13_lv_nmos w=0.6u l=1u ng=2 as=0.204p ad=0.102p ps=2.56u pd=1.28u  ; 2 fingers to the OTA line
XMT2BS PREF EN T2BDRAIN VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; leakage stack
XRT1 CTATSRC CTATR1 VSSA rppd w=0.5u l=120u  ; same string as the core
XRT2 CTATR1 CTATR2 VSSA rppd w=0.5u l=120u  ; same segment
XRT3 CTATR2 CTATR3 VSSA rppd w=0.5u l=120u  ; same segment
XRT4 CTATR3 CTATR4 VSSA rppd w=0.5u l=120u  ; same segment
XRT5 CTATR4 CTATR5 VSSA rppd w=0.5u l=120u  ; same segment
XRT6 CTATR5 CTATR6 VSSA rppd w=0.5u l=120u  ; same segment
XRT7 CTATR6 CTATR7 VSSA rppd w=0.5u l=120u  ; same segment
XRT8 CTATR7 VSSA VSSA rppd w=0.5u l=120u  ; same segment
XCT CTATGATE VSSA cap_cmim w=5u l=5u  ; about 40 fF, loop compensation

* replica-side PMOS reference
* The replica, its foot and the cascode diodes draw from their own diode, so the wake switches
* and the kicks on Vcm never reach the core or the line references.
XMRS RSDRAIN NGATE VSSA VSSA sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u  ; 2 x XMCN1, keeps NBIAS light
XMRSS PREP EN RSDRAIN VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; leakage stack
XMRR PREP PREP VDDA VDDA sg13_lv_pmos w=4.8u l=1u ng=4 as=1.224p ad=0.816p ps=9.24u pd=6.16u  ; four replica fingers
XCRR PREP VDDA cap_cmim w=10u l=10u  ; about 0.15 pF, steadies PREP against the wake switches

* replica foot
* A flipped follower holds QSN, the replica's tail node, near 0.2 V with an impedance far below
* the input device's 1/gm, so the replica's gm is that of its NMOS input. FVFREF sits one gate
* voltage of a dense device above ground and QSN one gate voltage of a sparse device below it.
XMFRB FVFREF PREP VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; half a replica finger
XMFR FVFREF FVFREF VSSA VSSA sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; dense, sets the offset
XMFB FVFGATE PREP VDDA VDDA sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; a quarter finger
XMFV FVFGATE FVFREF QSN VSSA sg13_lv_nmos w=40u l=0.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u  ; sparse, sets the offset
XMFS QSN FVFGATE VSSA VSSA sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; narrow, so its gate sits above QSN by a saturation voltage

* Vcm replica
* One half of OTA1 scaled to about 2 uA, inputs and output tied, on the held foot.
XMQ1 QSP PREP VDDA VDDA sg13_lv_pmos w=13.2u l=1u ng=11 as=2.448p ad=2.448p ps=18.48u pd=18.48u  ; 11 fingers, about 2 uA
XMQ2 QPA VCM QSP VDDA sg13_lv_pmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  ; OTA input density
XMQ3 VCM VCP QPA VDDA sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; OTA cascode density
XMQ4 VCM VCN QNA VSSA sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  ; twice the OTA cascode width
XMQ5 QNA VCM QSN VSSA sg13_lv_nmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  ; twice the OTA input width, for gm/I
XCM1 VCM VSSA cap_cmim w=28.8u l=28.8u  ; 4 x 1.25 pF reservoir
XCM2 VCM VSSA cap_cmim w=28.8u l=28.8u  ; same as XCM1
XCM3 VCM VSSA cap_cmim w=28.8u l=28.8u  ; same as XCM1
XCM4 VCM VSSA cap_cmim w=28.8u l=28.8u  ; same as XCM1

* Vcm pull-up
* The replica sources only its own 2 uA, while each phase-1 bottom-plate return can pull up to
* 1.1 pC out of Vcm. XMVF follows a static copy of Vcm (VCMCOPY, a diode at the replica input's
* density) one diode drop up, so it idles at about 0.5 uA and sources tens of uA once Vcm dips.
* It also charges the reservoir at wake-up, so the replica needs no wake fingers.
XMVB VCMTAP PREP VDDA VDDA sg13_lv_pmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; one replica finger
XMVC VCMCOPY VCMCOPY QSN VSSA sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; replica input density
XMVD VCMTAP VCMTAP VCMCOPY VSSA sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one follower finger
XMVS VFDRAIN EN VDDA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; leakage stack, XMVF alone leaks 18 nA at fast
XMVF VFDRAIN VCMTAP VCM VSSA sg13_lv_nmos w=2u l=1u ng=2 as=0.34p ad=0.68p ps=2.68u pd=5.36u  ; two follower fingers, source on Vcm
XMOFF21 VCMTAP ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp

* top-plate reference
* The integrator-1 top plates return to VTOP in phase 1, so the bottom-plate return (up to 1.1 pC)
* lands here and not on Vcm. A push-pull follower pair drives VTOP from gates one diode above and
* one diode below Vcm, so VTOP comes back to Vcm within the phase without a reservoir.
XMTS VTHIGH PGATE VDDA VDDA sg13_lv_pmos w=1u l=8u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u  ; core current
XMTD VTHIGH VTHIGH VCM VSSA sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one pull-up finger
XMTE VTLOW VTLOW VCM VCM sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one pull-down finger, own well
XMTK VTLOW NBIAS VSSA VSSA sg13_lv_nmos w=1u l=8u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u  ; core current
XMTH VTDRAIN ENB VDDA VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; own switched rail, carries the pull-up surge
* Four pull-up fingers against six pull-down fingers, because the pull-up's drain at VDDA lifts its
* current about 1.6 times over its diode's; VTOP then sits within 2 mV of Vcm at every corner.
XMTN VTDRAIN VTHIGH VTOP VSSA sg13_lv_nmos w=8u l=2u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u  ; about 0.9 uA at rest at typ
XMTP VSSA VTLOW VTOP VTOP sg13_lv_pmos w=12u l=1u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u  ; own well
XMOFF22 VTOP ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp
XMOFF23 VTHIGH ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clamp

* cascode gate diodes on the held foot
* VCP is a sparse diode, so its gate voltage is below that of the replica input by the density
* ratio. VCN is a dense diode in moderate inversion, whose overdrive rises with temperature as
* the input's saturation voltage does.
XMPB VCP PREP VDDA VDDA sg13_lv_pmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; one replica finger
XMPD VCP VCP QSN VSSA sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u  ; sparse, about 0.1 V below Vcm
XMNB VCN PREP VDDA VDDA sg13_lv_pmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; one replica finger
XMND VCN VCN QSN VSSA sg13_lv_nmos w=0.4u l=14u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; dense, about 0.16 V above Vcm

* wire load estimates
CWBP1 VBP1 VSSA 30f  ; wire load estimate
CWBN1 VBN1 VSSA 30f  ; wire load estimate
CWBP2 VBP2 VSSA 30f  ; wire load estimate
CWBN2 VBN2 VSSA 30f  ; wire load estimate
CWCP VCP VSSA 30f  ; wire load estimate
CWCN VCN VSSA 30f  ; wire load estimate
CWTOP VTOP VSSA 30f  ; wire load estimate
.ends bias
