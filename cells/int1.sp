* int1: first integrator, all signal charge on the positive input
.subckt int1 VDDA VSSA TOP VCM VTOP OUTP OUTN CMP CMN SUM INP VBP VBN VCN P1 P1B P2 P2B STEP STEPB REFDN REFDNB
+ RST RSTB ON ONB

* SUM and INP, and CMP, CMN with the outputs, are joined outside, so a testbench can break both loops.
* The PMOS gate levels of the OTA are refreshed during reset, when both inputs sit at Vcm.
XOTA VDDA VSSA INP INN OUTP OUTN CMP CMN VBP VBN VCN ON ONB RST RSTB ota1

* on-chip capacitors, top plates on TOP with the sensor electrode
XCREF1 TOP REFBOT cap_cmim w=9.95u l=9.95u  ; 150 fF unit, Cref is 8 units
XCREF2 TOP REFBOT cap_cmim w=9.95u l=9.95u
XCREF3 TOP REFBOT cap_cmim w=9.95u l=9.95u
XCREF4 TOP REFBOT cap_cmim w=9.95u l=9.95u
XCREF5 TOP REFBOT cap_cmim w=9.95u l=9.95u
XCREF6 TOP REFBOT cap_cmim w=9.95u l=9.95u
XCREF7 TOP REFBOT cap_cmim w=9.95u l=9.95u
XCREF8 TOP REFBOT cap_cmim w=9.95u l=9.95u
XCOFF1 TOP OFFBOT cap_cmim w=9.95u l=9.95u  ; Coff is 6 units
XCOFF2 TOP OFFBOT cap_cmim w=9.95u l=9.95u
XCOFF3 TOP OFFBOT cap_cmim w=9.95u l=9.95u
XCOFF4 TOP OFFBOT cap_cmim w=9.95u l=9.95u
XCOFF5 TOP OFFBOT cap_cmim w=9.95u l=9.95u
XCOFF6 TOP OFFBOT cap_cmim w=9.95u l=9.95u
XCPED TOP PEDBOT cap_cmim w=9.95u l=9.95u  ; pedestal, one unit

* bottom-plate drivers from VDDA, so every charge step is ratiometric
* Cref rests high and falls on REFDN, Coff rests high and falls on STEP, Cped rests low and rises on STEP.
XMRP REFBOT REFDN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1.2 pF settles in a few ns
XMRN REFBOT REFDN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP OFFBOT STEP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMON OFFBOT STEP VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPP PEDBOT STEPB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; one unit only
XMPN PEDBOT STEPB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* top plates: VTOP in phase 1, summing node in phase 2
* Three times the Chold switch, because at slow both devices are weak near Vcm and the whole
* return charge must pass through it to VTOP. Their charge injection then differs by a constant.
XMTVN TOP P1 VTOP VSSA sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTVP TOP P1B VTOP VDDA sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTIN TOP P2 SUM VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 20 ns with 4 pF of top plates
XMTIP TOP P2B SUM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* negative input holds Vcm from the instant the top plates leave it
* Its switch opens on the same P1 edge as the top-plate switch.
XMHN INN P1 VCM VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHP INN P1B VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCHOLD INN VSSA cap_cmim w=52.9u l=52.9u  ; 4.2 pF, at least the top-plate capacitance for its kT/C

* integrating capacitor and the positive output's dummy load
XCINT1 SUM OUTN cap_cmim w=57.7u l=57.7u  ; 20 pF in four units, since one MIM may not exceed 5625 um2 (MIM.g)
XCINT2 SUM OUTN cap_cmim w=57.7u l=57.7u
XCINT3 SUM OUTN cap_cmim w=57.7u l=57.7u
XCINT4 SUM OUTN cap_cmim w=57.7u l=57.7u
XCDUM OUTP VSSA cap_cmim w=18.2u l=18.2u  ; 0.5 pF only, so the common-mode loop brings OUTP back within the phase

* reset: inputs to Vcm, outputs shorted
* INN gets its own switch because P1 is low while the clock is stopped in reset.
XMRHN INN RST VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRHP INN RSTB VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRIN SUM RST VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRIP SUM RSTB VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRON OUTP RST OUTN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMROP OUTP RSTB OUTN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends int1
