* loopgain : outer-loop margins and small load steps at five loads

* The block is taken in ON exactly as in the dc bench (benches/dc.sp), with
* its held KEEP node, nodesets, starting points and checks. The outer loop is
* opened between VOUT and VFB in two set-ups, switched by alter in one run.
*
*   Tian probe    Ltie 1 pH and Cdrive 1 aF, so VOUT meets VFB through Vtian.
*                 One .ac run excites Vtian and one Itian, and the loop gain
*                 is T = (i - v) / (1 + v - i), with v = V(VFB) of the first
*                 run and i = I(Vtian) of the second.
*   broken loop   Ltie 1 MH holds VFB at VOUT at dc only, and Cdrive 1 F
*                 couples Vdrive into VFB, so T = -V(VOUT) / V(VFB).
*
* Neither element takes part in the dc solution, so every analysis lands on
* the same operating point. The tran's is checked at its first and last
* points, and each .ac run must show more than 20 dB of loop gain at 100 Hz,
* which the EA holds only in ON. reset restores the Tian set-up at each load.

.param vin = {vdd}

Xdut vin 0 vout vfb vref dvdd pd ss3 ss2 ss1 ss0 vinok ldo

* supplies and sequencer inputs
Vin   vin  0 {vin}
Vdvdd dvdd 0 1.8
Vref  vref 0 1.2
Vpd   pd   0 0
Vss3  ss3  0 1.8
Vss2  ss2  0 1.8
Vss1  ss1  0 1.8
Vss0  ss0  0 1.8

* load, and a step of a tenth of its current at 200 ns
.param load = 36k
Rload vout 0 {load}
Cload vout 0 {cload}
Istep vout 0 pulse(0 {0.18 / load} 200n 10n 10n 1 2)

* probe and break
Ltie   vout  tie  1e-12
Vtian  vfb   tie  dc 0 ac 0
Itian  0     vfb  dc 0 ac 0
Vdrive drive 0    dc 0 ac 0
Cdrive drive vfb  1e-18

* latch state that the PD pulse leaves
Vkeep xdut.xcontrol.keep 0 {vin}

* starting point near ON
.param drop = 0.8
.nodeset v(vout)=1.8 v(xdut.fbmid)=1.2 v(xdut.gate)={vdd-drop}
.nodeset v(xdut.refss)=1.2 v(xdut.xcontrol.xss.rung1)=1.2 v(xdut.xcontrol.xss.rung2)=1.2 v(xdut.xcontrol.xss.rung3)=1.2
.nodeset v(xdut.nb)=0.9 v(xdut.xbias.x)=0.9 v(xdut.xbias.q)=0.9 v(xdut.xbias.su)=0
.nodeset v(xdut.pb)={vdd-1.2} v(xdut.xbias.pc)={vdd-1.2}

* EA and CA nets near their ON levels. Without them the first Newton run
* from the gate alone fails, and source stepping at ss, -40 C and 2.1 V
* either overflows the soft-start ladder's resistor model or lands the tran
* off ON.
.nodeset v(xdut.ead1)={vdd-1.26} v(xdut.ead2)={vdd-1.26} v(xdut.eatail)=0.2 v(xdut.eanx)=0.95
.nodeset v(xdut.caf)={vdd-1.22} v(xdut.cab)=1.4 v(xdut.cax)=0.32 v(xdut.cam)=0.95

.options noinit

.control
set noaskquit

* One thread, set before the first reset so that every analysis has it. The
* kit's BSIM4 otherwise runs on several threads and spends more CPU time.
set num_threads=1

* the ON checks of the dc bench
define ison(restart, pdh, hold, refss, fbmid, keep, supply) (restart lt 0.2 * supply) and (pdh lt 0.2 * supply) and (hold lt 0.2 * supply) and (refss gt 1.15) and (refss lt 1.25) and (abs(keep) lt 1e-9) and (abs(fbmid - refss) lt 0.02)

* Margin of a loop gain at its 0 dB crossings, phase taken from the lowest
* frequency and interpolated in log frequency. A crossing whose phase lies
* above 0 degrees counts from the other side of -180 degrees.
define margin(p0, p1, x) 180 + p0 + x * (p1 - p0)
define folded(m) m - (m gt 180) * (2 * m - 360)

set loads = ( 36k 9k 1.8k 360 90 )
set start = ( )

foreach k 1 2 3 4 5

  * Starting points of the pass gate, VIN less a drop, heavier loads with
  * a lower gate. A start that misses ON costs more than the rest of the
  * load, so each load after the first tries 0.1 V below the gate of the
  * load before it first.
  alterparam load = $loads[$k]
  if $k < 3
    set drops = ( $start 0.8 1.05 0.55 1.3 )
  else
    set drops = ( $start 1.3 1.05 1.5 0.8 )
  end

  * Operating point. Every analysis runs at a reltol of 1e-4, because the
  * default lets a 1.8 V node settle only to about 1 mV, as large as the
  * step's dip at 50 uA, and the tran's own operating point must land where
  * the checked one did (at 2.1 V and -40 C a tighter tran alone landed off
  * ON). At 1e-5 the operating point fails to converge at tt, 125 C, 2.1 V
  * and 50 uA. At 2.1 V and -40 C Newton's method fails from every start at
  * 50 uA, and ngspice's default of 10 source steps also fails, so its last
  * resort, a 10 us transient, landed off ON in the broken loop's set-up.
  * A hundred source steps reach the point.
  set done = 0
  foreach drop $drops
    if $done = 0
      alterparam drop = $drop
      reset
      option reltol=1e-4 srcsteps=100
      op
      let ready = ison(v(xdut.xcontrol.restart), v(xdut.pdh), v(xdut.xcontrol.hold), v(xdut.refss), v(xdut.fbmid), i(vkeep), v(vin))
      if ready
        set done = 1
      end
    end
  end
  set start = ( )
  if $done = 1
    let next = v(vin) - v(xdut.gate) + 0.1
    set start = "$&next"
  end

  set tian_pm = 0
  set tian_ugf = 0
  set broken_pm = 0

  * Tian probe. Ten points a decade move no margin by more than 0.3 degrees
  * from a run at a hundred.
  if $done = 1
    alter @vtian[acmag] = 1
    ac dec 10 100 100meg
    set voltage = $curplot
    let across = v(vfb)
    alter @vtian[acmag] = 0
    alter @itian[acmag] = 1
    ac dec 10 100 100meg
    let through = i(vtian)
    let loop = (through - {$voltage}.across) / (1 + {$voltage}.across - through)
    let gain = db(loop)
    let phase = cph(loop) * 180 / pi
    let f = real(frequency)
    let n = length(f)
    let g0 = gain[0,n-2]
    let g1 = gain[1,n-1]
    let cross = ((g0 gt 0) and (g1 le 0)) or ((g0 le 0) and (g1 gt 0))
    let x = cross * g0 / ((g0 - g1) * cross + 1 - cross)
    let found = cross * folded(margin(phase[0,n-2], phase[1,n-1], x)) + (1 - cross) * 1e3
    let fc = f[0,n-2] * (f[1,n-1] / f[0,n-2]) ^ x
    if gain[0] lt 20
      set done = 0
    end
    if $done = 1
      if vecmax(cross) gt 0
        let least = vecmin(found)
        let at = vecmax((found eq least) * fc)
        set tian_pm = "$&least"
        set tian_ugf = "$&at"
      end
    end
  end

  * broken loop
  if $done = 1
    alter @itian[acmag] = 0
    alter ltie = 1e6
    alter cdrive = 1
    alter @vdrive[acmag] = 1
    ac dec 10 100 100meg
    let loop = -v(vout) / v(vfb)
    let gain = db(loop)
    let phase = cph(loop) * 180 / pi
    let f = real(frequency)
    let n = length(f)
    let g0 = gain[0,n-2]
    let g1 = gain[1,n-1]
    let cross = ((g0 gt 0) and (g1 le 0)) or ((g0 le 0) and (g1 gt 0))
    let x = cross * g0 / ((g0 - g1) * cross + 1 - cross)
    let found = cross * folded(margin(phase[0,n-2], phase[1,n-1], x)) + (1 - cross) * 1e3
    if gain[0] lt 20
      set done = 0
    end
    if $done = 1
      if vecmax(cross) gt 0
        let least = vecmin(found)
        set broken_pm = "$&least"
      end
    end
    alter @vdrive[acmag] = 0
    alter cdrive = 1e-18
    alter ltie = 1e-12
  end

  * Step, checked in ON at both ends. The 5 us after the edge hold the outer
  * loop's tail, and steps of at most 40 ns resolve ringing up to 3 MHz.
  if $done = 1
    tran 40n 5.2u 0 40n
    let last = length(time) - 1
    let ready = ison(v(xdut.xcontrol.restart)[0], v(xdut.pdh)[0], v(xdut.xcontrol.hold)[0], v(xdut.refss)[0], v(xdut.fbmid)[0], i(vkeep)[0], v(vin)[0])
    let ready = ready and ison(v(xdut.xcontrol.restart)[last], v(xdut.pdh)[last], v(xdut.xcontrol.hold)[last], v(xdut.refss)[last], v(xdut.fbmid)[last], i(vkeep)[last], v(vin)[last])
    if ready
      wrdata step_{$k}.txt v(vout)
    else
      set done = 0
    end
  end

  * figures
  if $done = 0
    set tian_pm = 0
    set tian_ugf = 0
    set broken_pm = 0
  end
  let tian_pm_{$k} = $tian_pm
  let tian_ugf_{$k} = $tian_ugf
  let broken_pm_{$k} = $broken_pm
  let state_{$k} = $done
  print tian_pm_{$k} tian_ugf_{$k} broken_pm_{$k} state_{$k}
  destroy all
end
.endc

.end
