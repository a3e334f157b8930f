* flocdc mismatch: input offset and output common mode of OTA1 on its own bias
* A 1e-11 S shunt on every node lets the bias find its operating point for every seed at slow;
* without it four or five of the 30 seeds fail there. The typical sigma moves by under 0.01 mV.
.option method=gear reltol=1e-4 gshunt=1e-11

.param refresh=0
.param held=0.5

vdda vdda 0 {vdd}
vref ref 0 {refresh * vdd}
vrefb refb 0 {vdd - refresh * vdd}

xbias vdda 0 vdda 0 vbp1 vbn1 vbp2 vbn2 vcp vcn vcm vtop bias
xota vdda 0 inp vcm outp outn outp outn vbp1 vbn1 vcn vdda 0 ref refb ota1
* refresh level brought to the top, where the control script reads it
evgate vgate 0 xota.vgate 0 1

.if (refresh == 1)
* reset as integrator 1 holds it in the wake: INP at Vcm and the outputs shorted by a switch
vinp inp vcm 0
rshort outp outn 1k
.else
* split gates: a DC analysis cannot see their coupling capacitors' charge, so each is held at the
* level the wake left plus the move of its input since then
bga ga 0 v = {held} + v(inp) - v(vcm)
bgb gb 0 v = {held}
lga ga xota.gpa 1e12
lgb gb xota.gpb 1e12
* DC loop: INP at Vcm plus half the output difference, so both outputs sit at the common mode
* as they do while integrating and V(INP) - V(INN) is the offset with the loop closed
bloop inp 0 v = v(vcm) + (v(outn) - v(outp)) / 2
.endif

.control
* A long wake leaves the split gates at VGATE's DC level with REF high. The wake must settle
* them within 1 mV, so the offset and common mode are also taken 1 mV above and below it.
set shifts = ( 0 -0.001 0.001 )
echo "* mismatch points: held shift, offset in mV, output common mode in V" > mismatch.txt

set cases = ( sample nominal )
foreach index 1 2
  set case = $cases[$index]

  * With mm_ok = 0 the kit's devices draw no mismatch, so the same deck gives the nominal value.
  if $index = 2
    alterparam sg13_lv_nmos mm_ok = 0
    alterparam sg13_lv_pmos mm_ok = 0
    alterparam rppd mm_ok = 0
    alterparam cap_cmim mm_ok = 0
    set shifts = ( 0 )
  end

  alterparam refresh = 1
  reset
  op
  let refreshed = v(vgate)
  set refreshed = "$&refreshed"
  echo "$case: split gates refreshed to $refreshed V"
  alterparam refresh = 0

  foreach shift $shifts
    let level_held = $refreshed + $shift
    set level_held = "$&level_held"
    alterparam held = $level_held
    reset
    op
    let offset_mv = (v(inp) - v(vcm)) * 1e3
    let cm = (v(outp) + v(outn)) / 2
    let difference_mv = (v(outp) - v(outn)) * 1e3
    echo "$case: held $level_held V, offset $&offset_mv mV, output cm $&cm V, difference $&difference_mv mV"
    echo "mismatch$case $shift $&offset_mv $&cm" >> mismatch.txt
  end
end
.endc

.end
