* flocdc mismatch: input offset and output common mode of OTA1 on its own bias
* A 1e-11 S shunt on every node lets the bias find its operating point for every seed at slow;
* without it four or five of the 30 seeds fail there. The typical sigma moves by under 0.01 mV.
.option method=gear reltol=1e-4 gshunt=1e-11

vdda vdda 0 {vdd}

xbias vdda 0 vdda 0 vbp1 vbn1 vbp2 vbn2 vcp vcn vcm vtop bias
xota vdda 0 inp vcm outp outn outp outn vbp1 vbn1 vcn vdda 0 0 vdda ota1

* refreshed PMOS gates
* An operating point cannot see charge on a capacitor, so each PMOS gate is held through
* 1e12 H at the level it was refreshed to with both inputs at Vcm, plus the move of its input.
* The refresh level exists only in the wake, so it is taken from a copy of the OTA held there
* (REF and ON high, inputs at Vcm, outputs joined as in reset).
xwake vdda 0 vcm vcm wake wake wake wake vbp1 vbn1 vcn vdda 0 vdda 0 ota1
bga ga 0 v = v(xwake.vgate) + v(inp) - v(vcm)
bgb gb 0 v = v(xwake.vgate)
lga ga xota.gpa 1e12
lgb gb xota.gpb 1e12

* DC loop
* INP is driven to Vcm plus half the output difference, so both outputs settle at the common
* mode as they do while integrating, and V(INP) - V(INN) is the offset with the loop closed.
bloop inp 0 v = v(vcm) + (v(outn) - v(outp)) / 2

.control
op
let offset_mv = (v(inp) - v(vcm)) * 1e3
let cm = (v(outp) + v(outn)) / 2
let difference_mv = (v(outp) - v(outn)) * 1e3
let vcm = v(vcm)
echo "sample: output cm $&cm V, difference $&difference_mv mV, vcm $&vcm V"
echo "ota1_offset_mv = $&offset_mv"
set sample = "$&cm"

* nominal common mode
* With mm_ok = 0 the kit's devices draw no mismatch, so the same deck gives the nominal value.
alterparam sg13_lv_nmos mm_ok = 0
alterparam sg13_lv_pmos mm_ok = 0
alterparam rppd mm_ok = 0
alterparam cap_cmim mm_ok = 0
reset
op
let nominal = (v(outp) + v(outn)) / 2
let ota1_cm_mv = ($sample - nominal) * 1e3
echo "nominal: output cm $&nominal V"
echo "ota1_cm_mv = $&ota1_cm_mv"
.endc

.end
