* ota1: current-starved inverter-based cascode OTA, split PMOS gates, linear-MOS CMFB
.subckt ota1 VDDA VSSA INP INN OUTP OUTN CMP CMN VBP VBN VCN ON ONB REF REFB

* starving PMOS, shared by both halves
XMPT SP GP VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=11.4u pd=1.52u  ; 9 uA at typ from VBP, l=1u to match the bias

* PMOS gates, coupled from the inputs
* Each PMOS gate sits on its coupling capacitor at the level VGATE, set while REF is high.
XCPA INP GPA cap_cmim w=31.6u l=31.6u  ; 1.5 pF, about ten times the PMOS gate
XCPB INN GPB cap_cmim w=31.6u l=31.6u

* half A: INP drives OUTN
XMPIA SPA GPA SP VDDA sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=17.4u pd=1.52u  ; weak inversion for gm/I, long for 1/f noise
XMPCA OUTN VCASP SPA VDDA sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=17.4u pd=1.52u
XMNCA OUTN VCN SNA VSSA sg13_lv_nmos w=60u l=2u ng=8 as=14.2p ad=11.3p ps=75.6u pd=60.4u  ; sparse, so SNA sits 0.19 V above SN on VCN
XMNIA SNA INP SN VSSA sg13_lv_nmos w=72u l=4u ng=8 as=17p ad=13.6p ps=90.8u pd=72.6u  ; replica input density per square at typ, l=4u for gds

* half B: INN drives OUTP
XMPIB SPB GPB SP VDDA sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=17.4u pd=1.52u
XMPCB OUTP VCASP SPB VDDA sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=17.4u pd=1.52u
XMNCB OUTP VCN SNB VSSA sg13_lv_nmos w=60u l=2u ng=8 as=14.2p ad=11.3p ps=75.6u pd=60.4u
XMNIB SNB INN SN VSSA sg13_lv_nmos w=72u l=4u ng=8 as=17p ad=13.6p ps=90.8u pd=72.6u

* starving NMOS over the linear-MOS CMFB
* The triode pair below XMNT degenerates it by 50 to 70 mV, and its conductance follows the
* output common mode.
XMNT SN GN CF VSSA sg13_lv_nmos w=24u l=1u ng=4 as=5.6p ad=4.2p ps=30.8u pd=23.1u
XMCA CF CMN VSSA VSSA sg13_lv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; six times the W/L of the reference pair
XMCB CF CMP VSSA VSSA sg13_lv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* NMOS starving gate from a copy of the starving PMOS
* GN is made here and not taken from VBN, so the ratio of the N and P starving currents no longer
* rests on the small line references in the bias. The diode's source sits on a reference pair
* gated by VCN, so the output common mode settles near VCN whatever the starving current. The
* copy's current charges GN at turn-on, which takes about 60 ns at slow (17 ns from the line).
XMPC GN GP VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; an eighth of XMPT
XMND GN GN CR VSSA sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; an eighth of XMNT
XMRA CR VCN VSSA VSSA sg13_lv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; sets the common mode
XMRB CR VCN VSSA VSSA sg13_lv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PMOS gate and cascode levels
* Two sinks on VBN pull about 0.3 uA each through rhigh. The tap sits a starving drop below
* VDDA and the cascode foot one more drop below. Each diode copies the density of the device
* it sets, so SP lands near the tap and SPA near the foot. Because the drops follow rhigh,
* they shrink at fast and hot where a copy of the bias current alone would grow.
XR1 VDDA TAP VSSA rhigh w=0.5u l=110u
XR2 TAP FOOT VSSA rhigh w=0.5u l=190u
XMDG VGATE VGATE TAP VDDA sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; input length
XMDC VCASP VCASP FOOT VDDA sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; cascode length
* The sinks are OTA2's narrow devices. A wider and longer sink of the same density kept its
* drops as large at slow and cold as at typ, which put the PMOS cascode in triode there.
XMKG VGATE VBN VSSA VSSA sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKC VCASP VBN VSSA VSSA sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCGATE VGATE VDDA cap_cmim w=12u l=12u  ; 0.2 pF
XCCASP VCASP VDDA cap_cmim w=18u l=18u  ; 0.5 pF against the cascode gate kick at turn-on

* refresh of the PMOS gates
XMRAN GPA REF VGATE VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRAP GPA REFB VGATE VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRBN GPB REF VGATE VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRBP GPB REFB VGATE VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* starving-gate drivers: PMOS gate to its line when on, both gates to the rails when off
XMSP1 GP ONB VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP2 GP ON VBP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP3 GP ON VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN3 GN ONB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN4 CR ONB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds CR, which nothing else reaches when VCN is off
.ends ota1
