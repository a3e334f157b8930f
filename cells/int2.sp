* int2: second integrator, fully differential, U2 rises with U1
.subckt int2 VDDA VSSA U1P U1N VCM OUTP OUTN VBP VBN VCP VCN P1 P1B P2 P2B RST RSTB ON ONB

XOTA VDDA VSSA INP INN OUTP OUTN OUTP OUTN VBP VBN VCP VCN ON ONB ota2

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
XMXPN BP P1 INN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXPP BP P1B INN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXNN BN P1 INP VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXNP BN P1B INP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
XCIP1 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP2 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP3 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP4 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP5 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP6 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP7 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP8 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP9 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP10 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP11 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP12 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP13 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP14 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP15 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP16 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP17 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP18 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP19 INN OUTP cap_cmim w=9.95u l=9.95u
XCIP20 INN OUTP cap_cmim w=9.95u l=9.95u
XCIN1 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN2 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN3 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN4 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN5 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN6 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN7 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN8 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN9 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN10 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN11 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN12 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN13 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN14 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN15 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN16 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN17 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN18 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN19 INP OUTN cap_cmim w=9.95u l=9.95u
XCIN20 INP OUTN cap_cmim w=9.95u l=9.95u

* reset: inputs to Vcm, outputs shorted
XMRPN INP RST VCM VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRPP INP RSTB VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRNN INN RST VCM VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRNP INN RSTB VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRON OUTP RST OUTN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMROP OUTP RSTB OUTN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
CWOUTP OUTP VSSA 20f
CWOUTN OUTN VSSA 20f
.ends int2
