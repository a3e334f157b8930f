* int2: second integrator, fully differential, U2 rises with U1
.subckt int2 VDDA VSSA U1P U1N VCM OUTP OUTN CMP CMN SUMP SUMN INP INN VBP VBN VCN P1 P1B P2 P2B
+ RST RSTB ON ONB

* SUMP with INP, SUMN with INN, and CMP, CMN with the outputs are joined outside, so a testbench
* can break both loops. The PMOS gate levels of the OTA are refreshed during reset.
XOTA VDDA VSSA INP INN OUTP OUTN CMP CMN VBP VBN VCN ON ONB RST RSTB ota2

* Cs2 samples U1 in phase 2 against Vcm
XMAPN AP P2 U1P VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 600 fF, well settled in 1 us
XMAPP AP P2B U1P VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMANN AN P2 U1N VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMANP AN P2B U1N VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBPN BP P2 VCM VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBPP BP P2B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBNN BN P2 VCM VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBNP BN P2B VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase 1: left plates shorted, right plates to the crossed inputs
* Shorting the left plates takes the charge of U1 alone, whatever the common mode of integrator 1.
XMSHN AP P1 AN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSHP AP P1B AN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXPN BP P1 SUMN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXPP BP P1B SUMN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXNN BN P1 SUMP VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXNP BN P1B SUMP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cs2, 4 units a side
XCSP1 AP BP cap_cmim w=9.95u l=9.95u
XCSP2 AP BP cap_cmim w=9.95u l=9.95u
XCSP3 AP BP cap_cmim w=9.95u l=9.95u
XCSP4 AP BP cap_cmim w=9.95u l=9.95u
XCSN1 AN BN cap_cmim w=9.95u l=9.95u
XCSN2 AN BN cap_cmim w=9.95u l=9.95u
XCSN3 AN BN cap_cmim w=9.95u l=9.95u
XCSN4 AN BN cap_cmim w=9.95u l=9.95u

* Cint2, 20 units a side
XCIP1 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP2 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP3 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP4 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP5 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP6 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP7 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP8 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP9 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP10 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP11 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP12 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP13 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP14 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP15 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP16 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP17 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP18 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP19 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIP20 SUMN OUTP cap_cmim w=9.95u l=9.95u
XCIN1 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN2 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN3 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN4 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN5 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN6 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN7 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN8 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN9 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN10 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN11 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN12 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN13 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN14 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN15 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN16 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN17 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN18 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN19 SUMP OUTN cap_cmim w=9.95u l=9.95u
XCIN20 SUMP OUTN cap_cmim w=9.95u l=9.95u

* reset: inputs to Vcm, outputs shorted
XMRPN SUMP RST VCM VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRPP SUMP RSTB VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNN SUMN RST VCM VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRNP SUMN RSTB VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRON OUTP RST OUTN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMROP OUTP RSTB OUTN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* summing-node bleed to Vcm
* Outside reset the summing nodes had no DC level, so their common mode followed the outputs
* through Cint2 and the input pair took over most of the CMFB. 2.5 MOhm a side sets it to Vcm
* and leaks only the OTA's input error. A long NMOS held on from VDDA drew about 1 nA of gate
* current per square micron at fast, so the bleed is rhigh.
XRBP SUMP VCM VSSA rhigh w=0.5u l=845u
XRBN SUMN VCM VSSA rhigh w=0.5u l=845u

* wire estimates
CWOUTP OUTP VSSA 20f
CWOUTN OUTN VSSA 20f
.ends int2
