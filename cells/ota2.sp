* ota2: ota1 scaled to 1.5 uA for the second integrator
.subckt ota2 VDDA VSSA INP INN OUTP OUTN CMP CMN VBP VBN VCP VCN ON ONB

* starving PMOS, shared by both halves
XMPT SP GP VDDA VDDA sg13_lv_pmos w=3.6u l=1u ng=1 as=1.22p ad=1.22p ps=7.88u pd=7.88u  ; 1.5 uA at 0.42 uA/um

* half A: INP drives OUTN
XMPIA SPA INP SP VDDA sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMPCA OUTN VCP SPA VDDA sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNCA OUTN VCN SNA VSSA sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNIA SNA INP SN VSSA sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* half B: INN drives OUTP
XMPIB SPB INN SP VDDA sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMPCB OUTP VCP SPB VDDA sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNCB OUTP VCN SNB VSSA sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNIB SNB INN SN VSSA sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* starving NMOS
* It carries about 40% of the tail current, so the CMFB pair below sets the rest and with it the output common mode.
XMNT SN GN VSSA VSSA sg13_lv_nmos w=0.55u l=1u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u

* linear-MOS CMFB beside the starving NMOS
* CMP and CMN are tied to OUTP and OUTN outside, so a bench can open the common-mode loop there.
* Its foot shares the starving gate, so the CMFB branch cannot drain the held outputs while the OTA is off.
XMCA SN CMN CF VSSA sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCB SN CMP CF VSSA sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCF CF GN VSSA VSSA sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=8.68u pd=0.76u  ; a few mV in triode when on, so the CMFB pair keeps its control

* starving-gate drivers: bias line when on, rail when off
XMSP1 GP ONB VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP2 GP ON VBP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP3 GP ON VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN1 GN ON VBN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN2 GN ONB VBN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN3 GN ONB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota2
