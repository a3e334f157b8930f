* comparator: StrongARM with weighted U1/U2 pairs, U1 hold, NOR latch
.subckt comparator VDDA VSSA U1P U1N U2P U2N TRK TRKB STB BIT BITB

* U1 track-and-hold
XMTP1 U1P TRK HOLDP VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small switch, settles in ns on 150 fF
XMTP2 U1P TRKB HOLDP VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; pairs the NMOS near Vcm
XMTN1 U1N TRK HOLDN VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same as the P side
XMTN2 U1N TRKB HOLDN VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same as the P side
XCHP HOLDP VSSA cap_cmim w=10u l=10u  ; 150 fF, kickback and injection stay well below 1 mV diff
XCHN HOLDN VSSA cap_cmim w=10u l=10u  ; matches XCHP

* tail and input pairs
XMTAIL TAIL STB VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; short L leaks least in this kit
XMU2P DP U2P TAIL VSSA sg13_lv_nmos w=4u l=0.2u ng=10 as=0.88p ad=0.76p ps=9.2u pd=7.8u  ; ten 0.4u fingers, the reference weight
XMU2N DN U2N TAIL VSSA sg13_lv_nmos w=4u l=0.2u ng=10 as=0.88p ad=0.76p ps=9.2u pd=7.8u  ; U2 pair
XMU1P DP HOLDP TAIL VSSA sg13_lv_nmos w=1.2u l=0.2u ng=3 as=0.288p ad=0.288p ps=3.04u pd=3.04u  ; three of the same fingers, so k follows the finger count
XMU1N DN HOLDN TAIL VSSA sg13_lv_nmos w=1.2u l=0.2u ng=3 as=0.288p ad=0.288p ps=3.04u pd=3.04u  ; U1 pair

* regenerative core
XMNA OUTN OUTP DP VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; cross-coupled pair
XMNB OUTP OUTN DN VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; cross-coupled pair
XMPA OUTN OUTP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; cross-coupled pair
XMPB OUTP OUTN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; cross-coupled pair

* precharge
XMRA OUTN STB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; resets within the phase
XMRB OUTP STB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRC DP STB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; clears the drain nodes, no memory
XMRD DN STB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverters
* OUTP and OUTN see only these two gates, which are in the same state at every precharge. A latch
* input hung directly on them loads the side of the previous decision more and gave several mV of hysteresis.
XMIPN SETP OUTP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; trips below VDDA/2, ignores the common-mode dip
XMIPP SETP OUTP VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; L = 0.3u cuts leakage
XMINN SETN OUTN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; same as the P side
XMINP SETN OUTN VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NOR latch
XMLA1 LA SETP VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; stack of two, L = 0.3u cuts leakage
XMLA2 BIT BITB LA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLA3 BIT SETP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLA4 BIT BITB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLB1 LB SETN VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLB2 BITB BIT LB VDDA sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLB3 BITB SETN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLB4 BITB BIT VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends comparator
