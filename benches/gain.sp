* flocdc gain: DC gain of OTA1 and OTA2 against output level in their integrator networks
.option method=gear reltol=1e-4 gshunt=1e-11
* Every node gets 1e-11 S to ground, as in the mismatch bench, because at slow one OTA1 level found
* no operating point by any stepping. The gain then reads 0.02 to 0.05 dB low at typ.

vdda vdda 0 {vdd}
xbias vdda 0 vdda 0 vbp1 vbn1 vbp2 vbn2 vcp vcn vcm vtop bias

* phase and reset lines, static through 1k
* Case 1 holds phase 2 (integrator 1 integrates), case 2 phase 1 (integrator 2 integrates).
* With refresh = 1 both integrators sit in reset with P1 high, as the chip holds them in the wake.
.param which=1
.param refresh=0
.param held=0.5
.param p1lev={refresh == 1 ? vdd : (which == 2 ? vdd : 0)}
.param p2lev={refresh == 1 ? 0 : (which == 1 ? vdd : 0)}
vp1 p1s 0 {p1lev}
rp1 p1s p1 1k
vp1b p1bs 0 {vdd - p1lev}
rp1b p1bs p1b 1k
vp2 p2s 0 {p2lev}
rp2 p2s p2 1k
vp2b p2bs 0 {vdd - p2lev}
rp2b p2bs p2b 1k
vrst rsts 0 {refresh * vdd}
rrst rsts rst 1k
vrstb rstbs 0 {vdd - refresh * vdd}
rrstb rstbs rstb 1k
vlo los 0 0
rlo los lo 1k
vhi his 0 {vdd}
rhi his hi 1k

* sensor at rest
vexc exc 0 0
csense exc cx 1.3p
cpad cx 0 0.2p

* integrator 1, its input driven against Vcm
* The gain at 200 Hz, under the output pole and over the resonances of the 1e12 H paths, is
* taken as the open-loop DC gain at that level. The idle integrator and the comparator after
* integrator 2 are left out, because their floating nodes stop the operating point, and neither
* a capacitive load nor a gate bears on a DC gain.
.param move=0
.if (which == 1)
* DC servo: puts the outputs at +-move about their balance
bservo1 servo1 0 v = v(vcm) + (v(u1n) - v(u1p)) / 2 + {move}
lservo1 servo1 hold1 1e12
* grounds the servo node for AC
chold1 hold1 0 1
vin1 in1 hold1 dc 0 ac 1
xint1 vdda 0 cx vcm vtop u1p u1n u1p u1n sum1 in1 vbp1 vbn1 vcn p1 p1b p2 p2b lo hi lo hi
+ rst rstb hi lo int1
xcmp vdda 0 u1p u1n vcm vcm hi lo lo bit bitb comparator

.if (refresh == 0)
* split gates: a DC analysis cannot see their coupling capacitors' charge, so each is held at the
* level the wake left plus the move of its input since then
bg1a g1a 0 v = {held} + v(in1) - v(vcm)
bg1b g1b 0 v = {held}
lg1a g1a xint1.xota.gpa 1e12
lg1b g1b xint1.xota.gpb 1e12
.endif
* refresh level brought to the top, where the control script reads it
evgate1 vgate1 0 xint1.xota.vgate 0 1
* Chold: holds INN at Vcm
lhold vcm xint1.inn 1e12
* SUM1 and the top plates: only capacitors and off switches reach them, and slow finds no operating point without it
lsum1 vcm sum1 1e12
.endif

* integrator 2, driven as integrator 1 on INP with INN at Vcm, U1 at Vcm through 1k
.if (which == 2)
* DC servo and AC input, as for integrator 1
bservo2 servo2 0 v = v(vcm) + (v(u2n) - v(u2p)) / 2 + {move}
lservo2 servo2 hold2 1e12
chold2 hold2 0 1
vin2p in2p hold2 dc 0 ac 1
vin2n in2n vcm dc 0
ru1p vcm u1p 1k
ru1n vcm u1n 1k
* summing nodes: held only by leakage in phase 1, and 1e12 ohm there left no operating point
lsum2p vcm sum2p 1e12
lsum2n vcm sum2n 1e12
* left plates of Cs2: shorted and otherwise floating in phase 1
lleftp u1p xint2.ap 1e12
lleftn u1n xint2.an 1e12
xint2 vdda 0 u1p u1n vcm u2p u2n u2p u2n sum2p sum2n in2p in2n vbp2 vbn2 vcn p1 p1b p2 p2b
+ rst rstb hi lo int2
* refresh level brought to the top, where the control script reads it
evgate2 vgate2 0 xint2.xota.vgate 0 1

.if (refresh == 0)
* split gates: held as for integrator 1
bg2a g2a 0 v = {held} + v(in2p) - v(vcm)
bg2b g2b 0 v = {held}
lg2a g2a xint2.xota.gpa 1e12
lg2b g2b xint2.xota.gpb 1e12
.endif
.endif

.control
set names = ( ota1 ota2 )
set prefixes = ( u1 u2 )
set moves = ( 0 -0.02 0.02 -0.04 0.04 -0.06 0.06 -0.07 0.07 -0.08 0.08 -0.09 0.09 )
* A long wake leaves the split gates at VGATE's DC level with REF high. The wake must settle
* them within 1 mV, so the gain is also taken with both gates 1 mV above and below it.
set shifts = ( 0 -0.001 0.001 )
echo "* gain bench points: OTA, held shift, level, OUTN, OUTP, gain from OUTN and OUTP in dB" > gain.txt

foreach index 1 2
  set name = $names[$index]
  set out = $prefixes[$index]
  alterparam which = $index

  * refresh level
  alterparam refresh = 1
  reset
  op
  let refreshed = v(vgate$index)
  set refreshed = "$&refreshed"
  echo "$name: split gates refreshed to $refreshed V"
  echo "gainrefresh $name $refreshed" >> gain.txt
  alterparam refresh = 0

  foreach shift $shifts
    let level_held = $refreshed + $shift
    set level_held = "$&level_held"
    alterparam held = $level_held
    foreach level $moves
      alterparam move = $level
      reset
      op
      let outn = v({$out}n)
      let outp = v({$out}p)
      set outn = "$&outn"
      set outp = "$&outp"
      ac lin 1 200 200
      let gainn = db(abs(v({$out}n)))
      let gainp = db(abs(v({$out}p)))
      echo "$name: held $level_held V, outp $outp V, outn $outn V, gain $&gainn / $&gainp dB"
      echo "gainpoint $name $shift $level $outn $outp $&gainn $&gainp" >> gain.txt
    end
  end
end
.endc

.end
