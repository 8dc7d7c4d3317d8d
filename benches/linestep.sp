* linestep : VOUT for 0.5 V steps of VIN at 50 uA and 20 mA

* The block is taken in ON as in the loopgain bench (benches/loopgain.sp),
* with VFB on VOUT. VIN rests at {vdd} and steps 0.5 V towards the middle
* of the 2.1 V to 3.6 V range with a 1 us edge at 0.2 us and back at
* 10.2 us, so a run at 2.1 V steps to 2.6 V and a run at 3.6 V to 3.1 V.
* VOUT's settled level at both VIN levels is read from operating points,
* and each tran is checked in ON at its first and last points. The deck
* writes VOUT only in ON, and its post script (benches/steps_post.py)
* reads from it, at each load:
*
*   deviation_*_mv   largest distance of VOUT from its settled level
*                    before an edge
*   settle_*_us      from the start of an edge to the last time VOUT lies
*                    outside 18 mV (1 % of 1.8 V) of its settled level at
*                    the new VIN, the longer of the two edges
*
* deviation_mv and settle_us are the larger of the two loads. A run not in
* ON writes no record and prints state_on = 0, and the post script then
* prints failing figures.

.param vin = {vdd}
.param swing = {vdd < 2.85 ? 0.5 : -0.5}

Xdut vin 0 vout vout vref dvdd pd ss3 ss2 ss1 ss0 vinok ldo

* supplies and sequencer inputs. With away = 1 the operating point is
* taken at the far level of the step.
.param away = 0
Vin   vin  0 pwl(0 {vin + away * swing} 0.2u {vin + away * swing} 1.2u {vin + swing} 10.2u {vin + swing} 11.2u {vin})
Vdvdd dvdd 0 1.8
Vref  vref 0 1.2
Vpd   pd   0 0
Vss3  ss3  0 1.8
Vss2  ss2  0 1.8
Vss1  ss1  0 1.8
Vss0  ss0  0 1.8

* load: 50 uA and 20 mA at 1.8 V
.param load = 36k
Rload vout 0 {load}
Cload vout 0 100p

* The latch state that the PD pulse leaves is held from VIN, not from ground,
* so that it follows the step.
Vkeep xdut.xcontrol.keep vin 0

* starting point near ON, with the EA and CA nets of the loopgain bench,
* from the VIN of the operating point
.param supply = {vin + away * swing}
.param drop = 0.8
.nodeset v(vout)=1.8 v(xdut.fbmid)=1.2 v(xdut.gate)={supply-drop}
.nodeset v(xdut.refss)=1.2 v(xdut.xcontrol.xss.rung1)=1.2 v(xdut.xcontrol.xss.rung2)=1.2 v(xdut.xcontrol.xss.rung3)=1.2
.nodeset v(xdut.nb)=0.9 v(xdut.xbias.x)=0.9 v(xdut.xbias.q)=0.9 v(xdut.xbias.su)=0
.nodeset v(xdut.pb)={supply-1.2} v(xdut.xbias.pc)={supply-1.2}
.nodeset v(xdut.ead1)={supply-1.26} v(xdut.ead2)={supply-1.26} v(xdut.eatail)=0.2 v(xdut.eanx)=0.95
.nodeset v(xdut.caf)={supply-1.22} v(xdut.cab)=1.4 v(xdut.cax)=0.32 v(xdut.cam)=0.95

.options noinit

.control
set noaskquit
set num_threads=1

* ON checks of the dc bench
define ison(restart, pdh, hold, refss, fbmid, keep, supply) (restart lt 0.2 * supply) and (pdh lt 0.2 * supply) and (hold lt 0.2 * supply) and (refss gt 1.15) and (refss lt 1.25) and (abs(keep) lt 1e-9) and (abs(fbmid - refss) lt 0.02)

set loads = ( 36k 90 )
set names = ( light heavy )
set state = 1

foreach k 1 2
  alterparam load = $loads[$k]
  if $k = 1
    set drops = ( 0.8 1.05 0.55 1.3 )
  else
    set drops = ( 1.3 1.05 1.5 0.8 )
  end

  * Operating points at the far level and then at rest, where the tran
  * starts, at the reltol and source steps of the loopgain bench
  set far = 0
  set rest = 0
  foreach away 1 0
    alterparam away = $away
    set done = 0
    set level = 0
    foreach drop $drops
      if $done = 0
        alterparam drop = $drop
        reset
        option reltol=1e-4 srcsteps=100
        op
        let ready = ison(v(xdut.xcontrol.restart), v(xdut.pdh), v(xdut.xcontrol.hold), v(xdut.refss), v(xdut.fbmid), i(vkeep), v(vin))
        if ready
          set done = 1
          let level = v(vout) * 1000
          set level = "$&level"
        end
      end
    end
    if $done = 0
      set state = 0
    end
    if $away = 1
      set far = $level
    else
      set rest = $level
    end
  end
  if $state = 0
    set done = 0
  end

  * Steps, checked in ON at both ends. Steps of at most 40 ns move no
  * figure by more than 0.1 % from a run at 10 ns (tt, 3.6 V).
  if $done = 1
    tran 40n 20.2u 0 40n
    let last = length(time) - 1
    let ready = ison(v(xdut.xcontrol.restart)[0], v(xdut.pdh)[0], v(xdut.xcontrol.hold)[0], v(xdut.refss)[0], v(xdut.fbmid)[0], i(vkeep)[0], v(vin)[0])
    let ready = ready and ison(v(xdut.xcontrol.restart)[last], v(xdut.pdh)[last], v(xdut.xcontrol.hold)[last], v(xdut.refss)[last], v(xdut.fbmid)[last], i(vkeep)[last], v(vin)[last])
    if ready
      wrdata linestep_{$k}.txt v(vout)
    else
      set done = 0
    end
  end
  if $done = 0
    set state = 0
  end
  let vout_{$names[$k]}_mv = $rest
  let vout_{$names[$k]}_far_mv = $far
  print vout_{$names[$k]}_mv vout_{$names[$k]}_far_mv
  destroy all
end

* figures
let state_on = $state
print state_on
.endc

.end
