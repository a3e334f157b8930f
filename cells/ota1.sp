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
* A sink on VBN pulls about 0.3 uA through rhigh, so the cascode foot sits two starving drops below
* VDDA, and its diode copies the cascode density, so SPA lands near the foot. Because the drop
* follows rhigh, it shrinks at fast and hot where a copy of the bias current alone would grow.
XR1 VDDA TAP VSSA rhigh w=0.5u l=220u  ; carries the cascode sink alone
XR2 TAP FOOT VSSA rhigh w=0.5u l=190u
XMDC VCASP VCASP FOOT VDDA sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; cascode length
* OTA2's narrow sink. A wider and longer sink of the same density kept its drop as large at slow
* and cold as at typ, which put the PMOS cascode in triode there.
XMKC VCASP VBN VSSA VSSA sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCCASP VCASP VDDA cap_cmim w=18u l=18u  ; 0.5 pF against the cascode gate kick at turn-on

* wake branches
* While REF is high VGATE carries both coupling capacitors (3.2 pF in all), and at wake-up VCASP
* must come down from VDDA with the cascode gates on it. Both get branches that run only while REF
* and ON are both high, which is the wake. VGATE is read only then, so its own branch runs at eight
* times the sink current through an eighth of the rhigh, the same starving drop and density. VCASP
* is live while converting, so it gets five more copies of its own branch, with one rhigh of the
* same width, and the wake level is that of the main branch.
XMHO HEADON ONB VDDA VDDA sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; cuts both branches in power-down
XMHR HEAD REFB HEADON VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; and while converting
XR3 HEAD TAPG VSSA rhigh w=0.5u l=27.5u  ; an eighth of the cascode tap for eight times the current
XMDG VGATE VGATE TAPG VDDA sg13_lv_pmos w=20u l=2u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u  ; eight 2.5u diodes in two fingers, input length
XMKR VGATE REF GSW VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; off while converting
XMKN GSW ON GSINK VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKG GSINK VBN VSSA VSSA sg13_lv_nmos w=2.4u l=1.5u ng=8 as=0.61p ad=0.61p ps=7.4u pd=7.4u  ; eight sink fingers
* The copies' switches sit on the drain side, so the copied sinks keep the main sink's gate voltage.
XR4 HEAD FOOTW VSSA rhigh w=0.5u l=82u  ; both cascode resistors over five
XMDCW VCASP VCASP FOOTW VDDA sg13_lv_pmos w=12.5u l=2u ng=1 as=4.25p ad=4.25p ps=26.68u pd=26.68u  ; five cascode diodes in one
XMKRC VCASP REF CSW VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKNC CSW ON CSINK VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKCW CSINK VBN VSSA VSSA sg13_lv_nmos w=1.5u l=1.5u ng=5 as=0.4p ad=0.4p ps=5u pd=5u  ; five cascode sinks
XCGATE VGATE VDDA cap_cmim w=12u l=12u  ; 0.2 pF

* power-down levels
* REF high with ON low is power-down only. There VGATE, and GPA and GPB through the refresh
* switches, are held at ground with the wake branches cut, and VCASP is held at VDDA, so no
* diode carries current and no level creeps with the time spent asleep. At wake-up Vcm lifts the
* coupled gates from ground to within about 0.1 V of their level.
XMCG GSW ONB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC1 PCMID REFB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC2 VCASP ON PCMID VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* refresh of the PMOS gates
* Both halves are near threshold at mid-supply at slow and cold, so they are wider than the logic.
XMRAN GPA REF VGATE VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRAP GPA REFB VGATE VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBN GPB REF VGATE VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBP GPB REFB VGATE VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* starving-gate drivers: PMOS gate to its line when on, both gates to the rails when off
XMSP1 GP ONB VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP2 GP ON VBP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP3 GP ON VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN3 GN ONB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN4 CR ONB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds CR, which nothing else reaches when VCN is off
.ends ota1
