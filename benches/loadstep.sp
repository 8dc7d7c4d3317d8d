* loadstep : VOUT for a 0.5 mA to 20 mA load step and back

* The block is taken in ON as in the loopgain bench (benches/loopgain.sp),
* with VFB on VOUT. VOUT's settled level at each load is read from an
* operating point, and the tran is checked in ON at its first and last
* points. The deck writes VOUT only in ON, and its post script
* (benches/steps_post.py) reads from it:
*
*   undershoot_mv    settled VOUT at 0.5 mA less its lowest value after
*                    the step up
*   overshoot_mv     highest VOUT after the step back less settled VOUT at
*                    20 mA
*   settle_up_us     from the start of an edge to the last time VOUT lies
*   settle_down_us   outside 18 mV (1 % of 1.8 V) of its settled level at
*                    the new load
*
* A run not in ON writes no record and prints state_on = 0, and the post
* script then prints failing figures.

.param vin = {vdd}

Xdut vin 0 vout vout vref dvdd pd ss3 ss2 ss1 ss0 vinok ldo

* supplies and sequencer inputs
Vin   vin  0 {vin}
Vdvdd dvdd 0 1.8
Vref  vref 0 1.2
Vpd   pd   0 0
Vss3  ss3  0 1.8
Vss2  ss2  0 1.8
Vss1  ss1  0 1.8
Vss0  ss0  0 1.8

* 0.5 mA at 1.8 V, and 19.5 mA more from 0.2 us to 10.2 us with 1 us edges.
* Ihold carries the 19.5 mA only for the operating point at 20 mA.
.param hold = 0
Rload vout 0 3.6k
Cload vout 0 {cload}
Istep vout 0 pulse(0 19.5m 0.2u 1u 1u 9u 1)
Ihold vout 0 {hold}

* The latch state that the PD pulse leaves is held from VIN, not from ground,
* so that it stays at VIN in every analysis.
Vkeep xdut.xcontrol.keep vin 0

* starting point near ON, with the EA and CA nets of the loopgain bench
.param drop = 0.8
.nodeset v(vout)=1.8 v(xdut.fbmid)=1.2 v(xdut.gate)={vdd-drop}
.nodeset v(xdut.refss)=1.2 v(xdut.xcontrol.xss.rung1)=1.2 v(xdut.xcontrol.xss.rung2)=1.2 v(xdut.xcontrol.xss.rung3)=1.2
.nodeset v(xdut.nb)=0.9 v(xdut.xbias.x)=0.9 v(xdut.xbias.q)=0.9 v(xdut.xbias.su)=0
.nodeset v(xdut.pb)={vdd-1.2} v(xdut.xbias.pc)={vdd-1.2}
.nodeset v(xdut.ead1)={vdd-1.26} v(xdut.ead2)={vdd-1.26} v(xdut.eatail)=0.2 v(xdut.eanx)=0.95
.nodeset v(xdut.caf)={vdd-1.22} v(xdut.cab)=1.4 v(xdut.cax)=0.32 v(xdut.cam)=0.95

.options noinit

.control
set noaskquit
set num_threads=1

* ON checks of the dc bench
define ison(restart, pdh, hold, refss, fbmid, keep, supply) (restart lt 0.2 * supply) and (pdh lt 0.2 * supply) and (hold lt 0.2 * supply) and (refss gt 1.15) and (refss lt 1.25) and (abs(keep) lt 1e-9) and (abs(fbmid - refss) lt 0.02)

* Operating points at 20 mA and then at 0.5 mA, where the tran starts. The
* reltol and source steps are those of the loopgain bench, so that the
* tran's own operating point lands where the checked one did.
set holds = ( 19.5m 0 )
set state = 1
foreach k 1 2
  alterparam hold = $holds[$k]
  if $k = 1
    set drops = ( 1.3 1.05 1.5 0.8 )
  else
    set drops = ( 0.8 1.05 0.55 1.3 )
  end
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
  if $k = 1
    set vout_heavy = $level
  else
    set vout_light = $level
  end
end

* Steps, checked in ON at both ends. Steps of at most 40 ns move no figure
* by more than 0.1 % from a run at 10 ns (tt, 3.6 V).
if $state = 1
  tran 40n 20.2u 0 40n
  let last = length(time) - 1
  let ready = ison(v(xdut.xcontrol.restart)[0], v(xdut.pdh)[0], v(xdut.xcontrol.hold)[0], v(xdut.refss)[0], v(xdut.fbmid)[0], i(vkeep)[0], v(vin)[0])
  let ready = ready and ison(v(xdut.xcontrol.restart)[last], v(xdut.pdh)[last], v(xdut.xcontrol.hold)[last], v(xdut.refss)[last], v(xdut.fbmid)[last], i(vkeep)[last], v(vin)[last])
  if ready
    wrdata loadstep.txt v(vout)
  else
    set state = 0
  end
end

* figures
let state_on = $state
let vout_light_mv = $vout_light
let vout_heavy_mv = $vout_heavy
print state_on vout_light_mv vout_heavy_mv
.endc

.end
