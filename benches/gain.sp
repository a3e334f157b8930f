* flocdc gain: DC gain of OTA1 and OTA2 against output level in their integrator networks
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
xbias vdda 0 vdda 0 vbp1 vbn1 vbp2 vbn2 vcp vcn vcm bias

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
xint1 vdda 0 cx vcm u1p u1n u1p u1n sum1 in1 vbp1 vbn1 vcn p1 p1b p2 p2b lo hi lo hi
+ lo hi hi lo int1
xcmp vdda 0 u1p u1n vcm vcm hi lo lo bit bitb comparator

* held nodes
* A DC analysis cannot see charge on a capacitor. Each PMOS gate is therefore held, through
* 1e12 H, at its refreshed level plus the move of its input since the refresh, which is what
* its coupling capacitor does. Chold holds INN at Vcm.
bg1a g1a 0 v = v(xint1.xota.vgate) + v(in1) - v(vcm)
bg1b g1b 0 v = v(xint1.xota.vgate)
lg1a g1a xint1.xota.gpa 1e12
lg1b g1b xint1.xota.gpb 1e12
lhold vcm xint1.inn 1e12
.endif

* integrator 2, driven as integrator 1 on INP with INN at Vcm, U1 at Vcm through 1k
* The open summing nodes and the shorted left plates of Cs2 get 1e12 ohm to Vcm.
.if (which == 2)
bservo2 servo2 0 v = v(vcm) + (v(u2n) - v(u2p)) / 2 + {move}
lservo2 servo2 hold2 1e12
chold2 hold2 0 1
vin2p in2p hold2 dc 0 ac 1
vin2n in2n vcm dc 0
ru1p vcm u1p 1k
ru1n vcm u1n 1k
rsum2p sum2p vcm 1e12
rsum2n sum2n vcm 1e12
rleftp xint2.ap vcm 1e12
rleftn xint2.an vcm 1e12
xint2 vdda 0 u1p u1n vcm u2p u2n u2p u2n sum2p sum2n in2p in2n vbp2 vbn2 vcn p1 p1b p2 p2b
+ lo hi hi lo int2
bg2a g2a 0 v = v(xint2.xota.vgate) + v(in2p) - v(vcm)
bg2b g2b 0 v = v(xint2.xota.vgate)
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
    if abs(v({$out}p)) < gain
      let gain = abs(v({$out}p))
    end
    let gain_db = db(gain)
    echo "$name: outp $outp V, outn $outn V, gain $&gain_db dB"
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

  * the window must be reached both ways, or the figure is 0
  if $low > -0.075 | $high < 0.075
    echo "$name: outputs reached only $low to $high V about rest"
    echo "{$name}_gain_db = 0"
  else
    let worst_db = db($worst)
    echo "{$name}_gain_db = $&worst_db"
  end
end
.endc

.end
