* flocdc stability: differential and common-mode loop gain of OTA1 and OTA2 in their integrator networks
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}

* integrator 1 around OTA1
* The differential loop is broken between the summing node SUM and the INP gate, and the
* common-mode loop between the outputs and the CMFB gates CMP and CMN. Because Cint1 and the
* top plates give the summing node no DC path, LSERVO (1e12 H, open above 1 Hz) ties it to a
* dependent source that sits at Vcm when the outputs are balanced, so the operating point is the
* integrating one with both outputs at the OTA's own common mode.
.subckt int1_loop vdda vssa p1 p1b p2 p2b rst rstb trk trkb dfwd dret dcur cfwd cret ccur
+ cx=1p dac=0 cac=0 dic=0 cic=0 rhold=1
xbias vdda vssa vdda vssa vbp vbn vbp2 vbn2 vcp vcn vcm vtop bias
xint1 vdda vssa top vcm vtop outp outn cmp cmn sum gate vbp vbn vcn p1 p1b p2 p2b vssa vdda vssa vdda
+ rst rstb vdda vssa int1

* loop breaks
vdiff gate sum dc 0 ac {dac}
idiff vssa gate dc 0 ac {dic}
vcmp cmp outp dc 0 ac {cac}
vcmn cmn outn dc 0 ac {cac}
icmp vssa cmp dc 0 ac {cic}
icmn vssa cmn dc 0 ac {cic}
edfwd dfwd vssa gate vssa 1
edret dret vssa sum vssa 1
bdcur dcur vssa v = i(vdiff)
bccur ccur vssa v = (i(vcmp) + i(vcmn)) / 2
bcfwd cfwd vssa v = (v(cmp) + v(cmn)) / 2
bcret cret vssa v = (v(outp) + v(outn)) / 2
binputs inputs vssa v = (v(gate) + v(xint1.inn)) / 2

* DC paths, open at AC
* The summing node has no DC path while it integrates or holds, so LSERVO (1e12 H) ties it to a
* source at Vcm plus half the output difference. INN and the PMOS gates keep their charge,
* so they are held through 1e12 H as well: INN at Vcm, each PMOS gate at its refreshed level
* plus the move of its input since the refresh.
bservo servo vssa v = (v(outn) - v(outp)) / 2 + v(vcm)
lservo servo sum 1e12
lhold vcm xint1.inn 1e12
* The refresh level exists only while REF and ON are high, so it is taken from a copy of the OTA
* held in that state (inputs at Vcm, outputs joined as in reset). In the reset case the refresh
* switches drive the gates themselves, and rhold=1e15 cuts these sources off.
xwake vdda vssa vcm vcm wake wake wake wake vbp vbn vcn vdda vssa vdda vssa ota1
bga ga vssa v = v(xwake.vgate) + v(gate) - v(vcm)
bgb gb vssa v = v(xwake.vgate) + v(xint1.inn) - v(vcm)
rga ga gah {rhold}
rgb gb gbh {rhold}
lga gah xint1.xota.gpa 1e12
lgb gbh xint1.xota.gpb 1e12

* sensor and pad on the top plates, bottom plates at rest
csensor top vssa {cx}
cpad top vssa 0.2p
cwcx top vssa 60f

* integrator 2 as the load, its OTA idle; comparator tracking U1
* With OTA2 off, its inputs and outputs are held only by leakage, and 1e12 ohm there left the
* operating point unsolvable. They are held at Vcm through 1e12 H instead, as the idle
* integrator holds them in operation.
xint2 vdda vssa outp outn vcm u2p u2n u2p u2n s2p s2n s2p s2n vbp2 vbn2 vcn p1 p1b p2 p2b
+ rst rstb vssa vdda int2
ls2p s2p vcm 1e12
ls2n s2n vcm 1e12
lu2p u2p vcm 1e12
lu2n u2n vcm 1e12
xcmp vdda vssa outp outn u2p u2n trk trkb vssa bit bitb comparator
* OTA2 is off, so its coupled gates sit at Vcm through 1e12 H. In the reset case its power-down
* clamp holds them at ground through its refresh switches, and a tie to Vcm there pulled Vcm down
* to 0.17 V, so rhold cuts it.
rg2a vcm g2ah {rhold}
rg2b vcm g2bh {rhold}
lg2a g2ah xint2.xota.gpa 1e12
lg2b g2bh xint2.xota.gpb 1e12

* The left plates of Cs2 float in phase 1, so each follows its side of U1 through 1e12 H, as
* the plates do in operation. The sources are ideal and draw nothing from U1.
bleftp leftp vssa v = v(outp)
bleftn leftn vssa v = v(outn)
lleftp leftp xint2.ap 1e12
lleftn leftn xint2.an 1e12

* The comparator's hold plates keep the output level through 1e12 H, as from the last
* tracking phase, because an operating point fails with plates that only leakage defines.
lholdp outp xcmp.holdp 1e12
lholdn outn xcmp.holdn 1e12
.ends int1_loop

* integrator 2 around OTA2
* Both inputs carry feedback, so the differential loop is broken at both inputs and driven in
* antiphase. Each summing node gets its own 1e12 H path to a source at Vcm plus half the output
* difference, which is the integrating operating point with the inputs at Vcm.
.subckt int2_loop vdda vssa p1 p1b p2 p2b rst rstb dfwd dret dcur cfwd cret ccur
+ dac=0 cac=0 dic=0 cic=0 rhold=1
xbias vdda vssa vdda vssa vbp1 vbn1 vbp vbn vcp vcn vcm vtop bias
xint2 vdda vssa u1p u1n vcm outp outn cmp cmn sump sumn gatep gaten vbp vbn vcn p1 p1b p2 p2b
+ rst rstb vdda vssa int2

* loop breaks
vdiffp gatep sump dc 0 ac {dac}
vdiffn gaten sumn dc 0 ac {dac} 180
idiffp vssa gatep dc 0 ac {dic}
idiffn vssa gaten dc 0 ac {dic} 180
vcmp cmp outp dc 0 ac {cac}
vcmn cmn outn dc 0 ac {cac}
icmp vssa cmp dc 0 ac {cic}
icmn vssa cmn dc 0 ac {cic}
edfwd dfwd vssa gatep gaten 1
edret dret vssa sump sumn 1
bdcur dcur vssa v = (i(vdiffp) - i(vdiffn)) / 2
bccur ccur vssa v = (i(vcmp) + i(vcmn)) / 2
bcfwd cfwd vssa v = (v(cmp) + v(cmn)) / 2
bcret cret vssa v = (v(outp) + v(outn)) / 2
binputs inputs vssa v = (v(gatep) + v(gaten)) / 2

* DC paths, open at AC
bservop servop vssa v = (v(outn) - v(outp)) / 2 + v(vcm)
bservon servon vssa v = (v(outp) - v(outn)) / 2 + v(vcm)
lservop servop sump 1e12
lservon servon sumn 1e12
xwake vdda vssa vcm vcm wake wake wake wake vbp vbn vcn vdda vssa vdda vssa ota2
bga ga vssa v = v(xwake.vgate) + v(gatep) - v(vcm)
bgb gb vssa v = v(xwake.vgate) + v(gaten) - v(vcm)
rga ga gah {rhold}
rgb gb gbh {rhold}
lga gah xint2.xota.gpa 1e12
lgb gbh xint2.xota.gpb 1e12

* integrator 1 outputs as the source of U1, held at Vcm through the OTA's output resistance
* The left plates of Cs2 float in phase 1 and follow U1 through 1e12 H.
ru1p vcm u1p 10meg
ru1n vcm u1n 10meg
lleftp u1p xint2.ap 1e12
lleftn u1n xint2.an 1e12

* comparator as the load, strobing on U2
xcmp vdda vssa vcm vcm outp outn vssa vdda vssa bit bitb comparator
.ends int2_loop

* cases, one operating point per run
* Each operating point is simulated alone, because the operating point of all twelve cases
* together does not converge and the transient fallback cannot settle through the 1e12 H paths.
* Ports after the supplies: P1 P1B P2 P2B RST RSTB, then TRK TRKB for integrator 1. Reset is
* taken with the clock stopped, so P2 and TRK are high as well.
* Every case has two copies, one driven by a voltage and one by a current at the break, and the
* loop gain is combined from both (Middlebrook's double injection). Voltage injection alone is not
* enough here, because the input gates of OTA1 load the summing node with about as much
* capacitance as the node has to ground in the hold phase.
* The injections and the sensor capacitor leave the operating point alone, so the cases that
* differ only in them share one parse, and the control section sets both with alter. ngspice
* expands every block below before it drops the unselected ones, so each block costs parse time
* in every reset.
.param which=1

* Leave gminsteps and srcsteps at their defaults. Setting them swaps ngspice's dynamic gmin
* stepping for the older stepping, which failed in every case here.
.if (which == 1)
xota1_integrate vdda 0 0 vdda vdda 0 0 vdda vdda 0
+ dfwd_ota1_integrate dret_ota1_integrate spare1 cfwd_ota1_integrate cret_ota1_integrate spare2
+ int1_loop cx=1.0p
xota1_integrate_current vdda 0 0 vdda vdda 0 0 vdda vdda 0
+ spare3 spare4 dcur_ota1_integrate spare5 spare6 ccur_ota1_integrate int1_loop cx=1.0p
.endif
.if (which == 2)
xota1_hold vdda 0 vdda 0 0 vdda 0 vdda 0 vdda
+ dfwd_ota1_hold dret_ota1_hold spare7 cfwd_ota1_hold cret_ota1_hold spare8 int1_loop cx=1.0p
xota1_hold_current vdda 0 vdda 0 0 vdda 0 vdda 0 vdda
+ spare9 spare10 dcur_ota1_hold spare11 spare12 ccur_ota1_hold int1_loop cx=1.0p
.endif
.if (which == 3)
xota1_reset vdda 0 0 vdda vdda 0 vdda 0 vdda 0
+ spare13 spare14 spare15 cfwd_ota1_reset cret_ota1_reset spare16 int1_loop rhold=1e15 cx=1.0p
xota1_reset_current vdda 0 0 vdda vdda 0 vdda 0 vdda 0
+ spare17 spare18 spare19 spare20 spare21 ccur_ota1_reset int1_loop rhold=1e15 cx=1.0p
.endif
.if (which == 4)
xota2_integrate vdda 0 vdda 0 0 vdda 0 vdda
+ dfwd_ota2_integrate dret_ota2_integrate spare22 cfwd_ota2_integrate cret_ota2_integrate spare23
+ int2_loop
xota2_integrate_current vdda 0 vdda 0 0 vdda 0 vdda
+ spare24 spare25 dcur_ota2_integrate spare26 spare27 ccur_ota2_integrate int2_loop
.endif
.if (which == 5)
xota2_hold vdda 0 0 vdda vdda 0 0 vdda
+ dfwd_ota2_hold dret_ota2_hold spare28 cfwd_ota2_hold cret_ota2_hold spare29 int2_loop
xota2_hold_current vdda 0 0 vdda vdda 0 0 vdda
+ spare30 spare31 dcur_ota2_hold spare32 spare33 ccur_ota2_hold int2_loop
.endif
.if (which == 6)
xota2_reset vdda 0 0 vdda vdda 0 vdda 0
+ spare34 spare35 spare36 cfwd_ota2_reset cret_ota2_reset spare37 int2_loop rhold=1e15
xota2_reset_current vdda 0 0 vdda vdda 0 vdda 0
+ spare38 spare39 spare40 spare41 spare42 ccur_ota2_reset int2_loop rhold=1e15
.endif

* The sweep keeps its own operating point, so no separate op is run for the check.
.option keepopinfo

.control
set names = ( ota1_integrate_cx1p0 ota1_integrate_cx1p6 ota1_hold ota1_integrate_cx1p0_cm ota1_integrate_cx1p6_cm ota1_hold_cm ota1_reset_cm ota2_integrate ota2_hold ota2_integrate_cm ota2_hold_cm ota2_reset_cm )
set loops = ( ota1_integrate ota1_integrate ota1_hold ota1_integrate ota1_integrate ota1_hold ota1_reset ota2_integrate ota2_hold ota2_integrate ota2_hold ota2_reset )
set blocks = ( 1 1 2 1 1 2 3 4 5 4 5 6 )
set sensors = ( 1.0p 1.6p 1.0p 1.0p 1.6p 1.0p 1.0p )
set figures = ( ota1_pm_deg ota1_cm_pm_deg ota2_pm_deg ota2_cm_pm_deg )
set first = ( 0 3 7 9 )
set last = ( 2 6 8 11 )

* results of every case, kept for the groups
setplot new
set results = $curplot
let margins = vector(12) * 0 + 1000
let failures = vector(12) * 0

* cases in the order of their blocks, so each block is parsed once
set parsed = 1
foreach index 1 2 4 5 3 6 7 8 10 9 11 12
  set case = $names[$index]
  set loop = $loops[$index]
  if $blocks[$index] <> $parsed
    alterparam which = $blocks[$index]
    reset
    set parsed = $blocks[$index]
  end

  * injection and sensor
  set cm = 0
  if $index > 3 & $index < 8
    set cm = 1
  end
  if $index > 9
    set cm = 1
  end
  let differential = 1 - $cm
  set dm = "$&differential"
  set port = d
  if $cm = 1
    set port = c
  end
  if $index < 8
    alter c.x{$loop}.csensor = $sensors[$index]
    alter c.x{$loop}_current.csensor = $sensors[$index]
    alter @v.x{$loop}.vdiff[acmag] = $dm
    alter @i.x{$loop}_current.idiff[acmag] = $dm
  else
    alter @v.x{$loop}.vdiffp[acmag] = $dm
    alter @v.x{$loop}.vdiffn[acmag] = $dm
    alter @i.x{$loop}_current.idiffp[acmag] = $dm
    alter @i.x{$loop}_current.idiffn[acmag] = $dm
  end
  alter @v.x{$loop}.vcmp[acmag] = $cm
  alter @v.x{$loop}.vcmn[acmag] = $cm
  alter @i.x{$loop}_current.icmp[acmag] = $cm
  alter @i.x{$loop}_current.icmn[acmag] = $cm

  * loop gain from both injections
  * 25 points a decade moved no margin by more than 0.03 deg and no crossover by more than 0.1%
  * against 50, at typ, slow and fast. The sweep keeps its ends, because the reset and OTA2
  * common-mode cases peak within a point of 10 Hz.
  ac dec 25 10 10g
  set sweep = $curplot
  let f = real(frequency)
  let tv = -v({$port}ret_{$loop}) / v({$port}fwd_{$loop})
  let ti = v({$port}cur_{$loop}) / (1 - v({$port}cur_{$loop}))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi

  * operating point of the sweep
  * A transient fallback leaves the 1e12 H paths open, so the point is checked, not trusted.
  setplot previous
  let outp = v(x{$loop}.outp)
  let outn = v(x{$loop}.outn)
  let inputs = v(x{$loop}.inputs)
  let vcm = v(x{$loop}.vcm)
  echo "$case operating point: outputs $&outp $&outn V, inputs $&inputs V, vcm $&vcm V"
  set good = 1
  if abs(outp - outn) > 0.05 | abs(inputs - vcm) > 0.02 | outp < 0.3 | outp > 0.9
    set good = 0
  end

  * The sweep's plot holds every node of both copies, and each step of the searches below
  * scans them, so the searches run on copies in a plot of their own.
  setplot new
  let f = {$sweep}.f
  let tdb = {$sweep}.tdb
  let tph = {$sweep}.tph
  let n = length(f)

  * margin at every 0 dB crossing, the smallest kept
  let margin = 1000
  let crossing = 0
  let k = 1
  while k < n
    if (tdb[k-1] >= 0 & tdb[k] < 0) | (tdb[k-1] < 0 & tdb[k] >= 0)
      let x = tdb[k-1] / (tdb[k-1] - tdb[k])
      let crossing = exp(ln(f[k-1]) + x * ln(f[k] / f[k-1]))
      let here = 180 + tph[k-1] + x * (tph[k] - tph[k-1])
      if here < margin
        let margin = here
      end
    end
    let k = k + 1
  end

  * low-frequency loop gain
  * The 1e12 H paths and the bias lines bend the loop gain below about 100 Hz, so the figure
  * is the plateau, taken as the peak below the crossover (or over the sweep without one).
  let top = n - 1
  if crossing > 0
    let top = length(f[0, 0]) - 1
    let k = 0
    while f[k] < crossing
      let top = k
      let k = k + 1
    end
  end
  let gain = vecmax(tdb[0, top])

  * A case that cannot be measured fails its group: a wrong operating point, no crossover, or
  * a common-mode loop gain under 30 dB sets the group's figure to 0.
  let slot = $index - 1
  if $good = 0
    echo "$case: operating point is not the integrating one, the group fails"
    let {$results}.failures[slot] = 1
  else
    echo "{$case}_dc_gain_db = $&gain"
    if crossing > 0
      let ugf = crossing / 1e6
      echo "{$case}_pm_deg = $&margin"
      echo "{$case}_ugf_mhz = $&ugf"
      let {$results}.margins[slot] = margin
    else
      echo "$case: no 0 dB crossing from 10 Hz to 10 GHz, the group fails"
      let {$results}.failures[slot] = 1
    end
    if $cm = 1 & gain < 30
      echo "$case: common-mode loop gain under 30 dB, the group fails"
      let {$results}.failures[slot] = 1
    end
  end
end

* worst case of each OTA and loop
setplot $results
foreach group 1 2 3 4
  let worst = vecmin(margins[$first[$group], $last[$group]])
  let failed = vecmax(failures[$first[$group], $last[$group]])
  if failed > 0
    echo "$figures[$group] = 0"
  else
    echo "$figures[$group] = $&worst"
  end
end
.endc

.end
