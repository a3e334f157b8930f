* ota1: current-starved inverter-based cascode OTA with linear-MOS CMFB
.subckt ota1 VDDA VSSA INP INN OUTP OUTN CMP CMN VBP VBN VCP VCN ON ONB

* starving PMOS, shared by both halves
XMPT SP GP VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=11.4u pd=1.52u  ; 8.4 uA at 0.42 uA/um, l=1u for matching to the bias

* half A: INP drives OUTN
XMPIA SPA INP SP VDDA sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=17.4u pd=1.52u  ; weak inversion for gm/I, long for 1/f noise
XMPCA OUTN VCP SPA VDDA sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=16.7u pd=0.76u  ; l=1u, short cascodes cost 3 dB of gain
XMNCA OUTN VCN SNA VSSA sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=8.68u pd=0.76u
XMNIA SNA INP SN VSSA sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=9.44u pd=1.52u  ; half the PMOS width, same current

* half B: INN drives OUTP
XMPIB SPB INN SP VDDA sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=17.4u pd=1.52u
XMPCB OUTP VCP SPB VDDA sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=16.7u pd=0.76u
XMNCB OUTP VCN SNB VSSA sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=8.68u pd=0.76u
XMNIB SNB INN SN VSSA sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=9.44u pd=1.52u

* starving NMOS
* It carries about a tenth of the tail current, so the CMFB pair below sets the rest and with it the output common mode.
XMNT SN GN VSSA VSSA sg13_lv_nmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* linear-MOS CMFB beside the starving NMOS
* CMP and CMN are tied to OUTP and OUTN outside, so a bench can open the common-mode loop there.
* Its foot shares the starving gate, so the CMFB branch cannot drain the held outputs while the OTA is off.
XMCA SN CMN CF VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; puts the output common mode near 0.55 V
XMCB SN CMP CF VSSA sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCF CF GN VSSA VSSA sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=17.4u pd=1.52u  ; 5 mV in triode when on, so the CMFB pair keeps its control

* starving-gate drivers: bias line when on, rail when off
XMSP1 GP ONB VBP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP2 GP ON VBP VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP3 GP ON VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN1 GN ON VBN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN2 GN ONB VBN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN3 GN ONB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota1
