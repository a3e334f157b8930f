* flocdc gain: DC gain of OTA1 and OTA2 against output level in their integrator networks
.option method=gear reltol=1e-4 gshunt=1e-11
* Every node gets 1e-11 S to ground, as in the mismatch bench, because at slow one OTA1 level found
* no operating point by any stepping. The gain then reads 0.02 to 0.05 dB low at typ.

vdda vdda 0 {vdd}
xbias vdda 0 vdda 0 vbp1 vbn1 vbp2 vbn2 vcp vcn vcm vtop bias

* phase lines, static through 1k
* Case 1 holds phase 2 (integrator 1 integrates), case 2 phase 1 (integrator 2 integrates).
.param which=1
.param p1lev={which == 2 ? vdd : 0}
.param p2lev={which == 1 ? vdd : 0}
vp1 p1s 0 {p1lev}
rp1 p1s p1 1k
vp1b p1bs 0 {vdd - p1lev}
rp1b p1bs p1b 1k
vp2 p2s 0 {p2lev}
rp2 p2s p2 1k
vp2b p2bs 0 {vdd - p2lev}
rp2b p2bs p2b 1k
vlo los 0 0
rlo los lo 1k
vhi his 0 {vdd}
rhi his hi 1k

* sensor at rest
vexc exc 0 0
csense exc cx 1.3p
cpad cx 0 0.2p

* integrator 1, its input driven against Vcm
* The summing node SUM1 keeps its own network and is left open. A DC servo through 1e12 H
* sets the input so that the outputs sit at +-move about their balance, and a 1 F capacitor
* grounds the servo node for AC. The gain at 200 Hz, under the output pole and over the
* resonances of the 1e12 H paths, is taken as the open-loop DC gain at that level.
* Each case holds one integrator. The idle integrator is left out, because its floating
* outputs stop the operating point, and so is the comparator after integrator 2 (its U2 pair
* stops it too); neither capacitive load nor a gate bears on a DC gain.
.param move=0
.if (which == 1)
bservo1 servo1 0 v = v(vcm) + (v(u1n) - v(u1p)) / 2 + {move}
lservo1 servo1 hold1 1e12
chold1 hold1 0 1
vin1 in1 hold1 dc 0 ac 1
xint1 vdda 0 cx vcm vtop u1p u1n u1p u1n sum1 in1 vbp1 vbn1 vcn p1 p1b p2 p2b lo hi lo hi
+ lo hi hi lo int1
xcmp vdda 0 u1p u1n vcm vcm hi lo lo bit bitb comparator

* held nodes
* A DC analysis cannot see charge on a capacitor. Each PMOS gate is therefore held, through
* 1e12 H, at its refreshed level plus the move of its input since the refresh, which is what
* its coupling capacitor does. Chold holds INN at Vcm.
* The refreshed level is clipped 0.3 V below VDDA. Unclipped, the held gate could rise above
* VDDA, open the PMOS refresh switch and lift VGATE with it, and at fast the operating point
* settled there with both outputs near ground. In operation VGATE sits far below the clip.
* The refresh level exists only in the wake, so it is taken from a copy of the OTA held there
* (REF and ON high, inputs at Vcm, outputs joined as in reset).
xwake1 vdda 0 vcm vcm wake1 wake1 wake1 wake1 vbp1 vbn1 vcn hi lo hi lo ota1
bg1a g1a 0 v = min(v(xwake1.vgate), v(vdda) - 0.3) + v(in1) - v(vcm)
bg1b g1b 0 v = min(v(xwake1.vgate), v(vdda) - 0.3)
lg1a g1a xint1.xota.gpa 1e12
lg1b g1b xint1.xota.gpb 1e12
lhold vcm xint1.inn 1e12

* SUM1 and the top plates meet only capacitors and off switches here, so they are held at Vcm
* through 1e12 H as well. The slow corner found no operating point without it.
lsum1 vcm sum1 1e12
.endif

* integrator 2, driven as integrator 1 on INP with INN at Vcm, U1 at Vcm through 1k
* The open summing nodes and the shorted left plates of Cs2 are held only by leakage in
* phase 1, and 1e12 ohm there left the operating point unsolvable. The summing nodes are held
* at Vcm and the left plates at U1, each through 1e12 H.
.if (which == 2)
bservo2 servo2 0 v = v(vcm) + (v(u2n) - v(u2p)) / 2 + {move}
lservo2 servo2 hold2 1e12
chold2 hold2 0 1
vin2p in2p hold2 dc 0 ac 1
vin2n in2n vcm dc 0
ru1p vcm u1p 1k
ru1n vcm u1n 1k
lsum2p vcm sum2p 1e12
lsum2n vcm sum2n 1e12
lleftp u1p xint2.ap 1e12
lleftn u1n xint2.an 1e12
xint2 vdda 0 u1p u1n vcm u2p u2n u2p u2n sum2p sum2n in2p in2n vbp2 vbn2 vcn p1 p1b p2 p2b
+ lo hi hi lo int2
xwake2 vdda 0 vcm vcm wake2 wake2 wake2 wake2 vbp2 vbn2 vcn hi lo hi lo ota2
bg2a g2a 0 v = min(v(xwake2.vgate), v(vdda) - 0.3) + v(in2p) - v(vcm)
bg2b g2b 0 v = min(v(xwake2.vgate), v(vdda) - 0.3)
lg2a g2a xint2.xota.gpa 1e12
lg2b g2b xint2.xota.gpb 1e12
.endif

.control
set names = ( ota1 ota2 )
set prefixes = ( u1 u2 )
set moves = ( 0 -0.02 0.02 -0.04 0.04 -0.06 0.06 -0.07 0.07 -0.08 0.08 -0.09 0.09 )

* Results are kept in variables, because every analysis opens a new plot.
foreach index 1 2
  set name = $names[$index]
  set out = $prefixes[$index]
  alterparam which = $index
  set worst = 1e12
  set low = 1
  set high = -1
  set restn = 0
  set restp = 0
  set failed = 0

  * the rest level first, then levels about it
  foreach level $moves
    alterparam move = $level
    reset
    op
    let outn = v({$out}n)
    let outp = v({$out}p)
    if $level = 0
      set restn = "$&outn"
      set restp = "$&outp"
    end
    let devn = outn - $restn
    let devp = outp - $restp
    set outn = "$&outn"
    set outp = "$&outp"
    set devn = "$&devn"
    set devp = "$&devp"
    ac lin 1 200 200
    let gain = abs(v({$out}n))
    let gainp = abs(v({$out}p))
    if gainp < gain
      let gain = gainp
    end
    let gain_db = db(gain)
    echo "$name: outp $outp V, outn $outn V, gain $&gain_db dB"

    * The servo sets the output difference to twice the level. A point that misses it by more
    * than 10 mV, whose common mode left rest by more than 50 mV, or with an output under 0.2 V,
    * is not the integrating one.
    let miss = abs(($outn - $outp) / 2 + $level)
    let common = abs(($devn + $devp) / 2)
    if miss > 0.01 | common > 0.05 | $outn < 0.2 | $outp < 0.2
      echo "$name: operating point at level $level V is not the integrating one"
      set failed = 1
    end
    if abs($devn) <= 0.081 & abs($devp) <= 0.081 & gain < $worst
      set worst = "$&gain"
    end
    if $devn < $low
      set low = "$devn"
    end
    if $devn > $high
      set high = "$devn"
    end
  end

  * every level measured and the window reached both ways, or the figure is 0
  if $failed = 1
    echo "{$name}_gain_db = 0"
  else
  if $low > -0.075 | $high < 0.075
    echo "$name: outputs reached only $low to $high V about rest"
    echo "{$name}_gain_db = 0"
  else
    let worst_db = db($worst)
    echo "{$name}_gain_db = $&worst_db"
  end
  end
end
.endc

.end
