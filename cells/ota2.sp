* ota2: ota1 at the same densities, scaled to 1.6 uA for the second integrator
.subckt ota2 VDDA VSSA INP INN OUTP OUTN CMP CMN VBP VBN VCN ON ONB REF REFB

* starving PMOS, shared by both halves
XMPT SP GP VDDA VDDA sg13_lv_pmos w=3.6u l=1u ng=1 as=1.22p ad=1.22p ps=7.88u pd=7.88u

* PMOS gates, coupled from the inputs
XCPA INP GPA cap_cmim w=14.1u l=14.1u  ; 0.3 pF, about ten times the PMOS gate
XCPB INN GPB cap_cmim w=14.1u l=14.1u

* half A: INP drives OUTN
XMPIA SPA GPA SP VDDA sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMPCA OUTN VCASP SPA VDDA sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMNCA OUTN VCN SNA VSSA sg13_lv_nmos w=11u l=2u ng=2 as=2.3p ad=1.9p ps=14.2u pd=11.3u
XMNIA SNA INP SN VSSA sg13_lv_nmos w=13u l=4u ng=2 as=2.7p ad=2.2p ps=16.4u pd=13.1u

* half B: INN drives OUTP
XMPIB SPB GPB SP VDDA sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMPCB OUTP VCASP SPB VDDA sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMNCB OUTP VCN SNB VSSA sg13_lv_nmos w=11u l=2u ng=2 as=2.3p ad=1.9p ps=14.2u pd=11.3u
XMNIB SNB INN SN VSSA sg13_lv_nmos w=13u l=4u ng=2 as=2.7p ad=2.2p ps=16.4u pd=13.1u

* starving NMOS over the linear-MOS CMFB
XMNT SN GN CF VSSA sg13_lv_nmos w=4.3u l=1u ng=1 as=1.46p ad=1.46p ps=9.28u pd=9.28u
XMCA CF CMN VSSA VSSA sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; W/L of the ota1 pair scaled by current
XMCB CF CMP VSSA VSSA sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS starving gate from a copy of the starving PMOS, as in ota1
XMPC GN GP VDDA VDDA sg13_lv_pmos w=0.9u l=1u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  ; a quarter of XMPT
XMND GN GN CR VSSA sg13_lv_nmos w=1.1u l=1u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u  ; a quarter of XMNT
XMRA CR VCN VSSA VSSA sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; sets the common mode
XMRB CR VCN VSSA VSSA sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PMOS gate and cascode levels, as in ota1 at 0.4 times the current
XR1 VDDA TAP VSSA rhigh w=0.5u l=200u  ; carries the cascode sink alone
XR2 TAP FOOT VSSA rhigh w=0.5u l=220u
XMDC VCASP VCASP FOOT VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKC VCASP VBN VSSA VSSA sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCCASP VCASP VDDA cap_cmim w=12u l=12u

* refresh level, run only in the wake as in ota1, at four times the sink current
XMHG HEAD ONB VDDA VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR3 HEAD TAPG VSSA rhigh w=0.5u l=50u
XMDG VGATE VGATE TAPG VDDA sg13_lv_pmos w=4u l=2u ng=4 as=1p ad=1p ps=7u pd=7u
XMKG VGATE VBN KON VSSA sg13_lv_nmos w=1.2u l=1.5u ng=4 as=0.3p ad=0.3p ps=3.4u pd=3.4u
XMKN KON ON KREF VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKR KREF REF VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCGATE VGATE VDDA cap_cmim w=8u l=8u

* power-down levels, as in ota1
XMCG VGATE ONB KREF VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC1 PCMID REFB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPC2 VCASP ON PCMID VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* refresh of the PMOS gates
XMRAN GPA REF VGATE VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRAP GPA REFB VGATE VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBN GPB REF VGATE VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBP GPB REFB VGATE VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* starving-gate drivers: PMOS gate to its line when on, both gates to the rails when off
XMSP1 GP ONB VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP2 GP ON VBP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP3 GP ON VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN3 GN ONB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN4 CR ONB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; holds CR, which nothing else reaches when VCN is off
.ends ota2
