* flocdc bias: start-up after a slow supply ramp against a power-down release
* Two copies of the bias: one whose supply ramps over 1 ms with EN tied to that supply, one on a
* steady supply released from power-down at 20 us. Each feeds OTA1's starving PMOS.
VRAMP vramp 0 pwl(0 0 1m {vdd} 1.2m {vdd})
VDDA vdda 0 {vdd}
VEN ens 0 pwl(0 0 20u 0 20.01u {vdd})
REN ens en 1k

XRAMP vramp 0 vramp 0 vbp1r vbn1r vbp2r vbn2r vcpr vcnr vcmr vtopr bias
XREL vdda 0 en 0 vbp1 vbn1 vbp2 vbn2 vcp vcn vcm vtop bias

* starving PMOS of OTA1 as the load, drain held where it sits in the OTA
XMLR dr vbp1r vramp vramp sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=11.4u pd=1.52u
VDR dr 0 {vdd - 0.3}
XML d vbp1 vdda vdda sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=11.4u pd=1.52u
VD d 0 {vdd - 0.3}

* the other lines' loads
CLR1 vbn1r 0 40f
CLR2 vbp2r 0 40f
CLR3 vbn2r 0 40f
CLR4 vcpr 0 1p
CLR5 vcnr 0 1p
CL1 vbn1 0 40f
CL2 vbp2 0 40f
CL3 vbn2 0 40f
CL4 vcp 0 1p
CL5 vcn 0 1p

.option method=gear reltol=1e-4
.control
save i(vdr) i(vd)
tran 50n 1.2m 0 1u
meas tran iramp avg i(vdr) from=1.15m to=1.2m
meas tran irel avg i(vd) from=1.15m to=1.2m
let ramp_ratio = iramp / irel
let ramp_ua = iramp * 1e6
let release_ua = irel * 1e6
print ramp_ua release_ua ramp_ratio
.endc
.end
