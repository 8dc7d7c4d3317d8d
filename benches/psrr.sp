* psrr : supply rejection at 1 kHz, 50 uA and 20 mA, 100 pF

* The block is taken in ON as in the dc bench (benches/dc.sp), with VFB on
* VOUT and the same nodesets, starting points and checks. Unless both loads
* are found in ON, every figure reads 0 dB.

.param vin = {vdd}

Xdut vin 0 vout vout vref dvdd pd ss3 ss2 ss1 ss0 vinok ldo

* supplies and sequencer inputs
Vin   vin  0 dc {vin} ac 1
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
* so the node carries the ripple that its NAND pull-up would give it.
Vkeep xdut.xcontrol.keep vin 0

* starting point near ON
.param drop = 0.8
.nodeset v(vout)=1.8 v(xdut.fbmid)=1.2 v(xdut.gate)={vdd-drop}
.nodeset v(xdut.refss)=1.2 v(xdut.xcontrol.xss.rung1)=1.2 v(xdut.xcontrol.xss.rung2)=1.2 v(xdut.xcontrol.xss.rung3)=1.2
.nodeset v(xdut.nb)=0.9 v(xdut.xbias.x)=0.9 v(xdut.xbias.q)=0.9 v(xdut.xbias.su)=0
.nodeset v(xdut.pb)={vdd-1.2} v(xdut.xbias.pc)={vdd-1.2}

.control
set noaskquit
set num_threads=1

* ON checks of the dc bench
define ison(restart, pdh, hold, refss, fbmid, keep, supply) (restart lt 0.2 * supply) and (pdh lt 0.2 * supply) and (hold lt 0.2 * supply) and (refss gt 1.15) and (refss lt 1.25) and (abs(keep) lt 1e-9) and (abs(fbmid - refss) lt 0.02)

* rejection at each load

set loads = ( 36k 90 )
set light = ( 0.8 1.05 0.55 1.3 )
set heavy = ( 1.3 1.05 1.5 0.8 )

foreach k 1 2
  alterparam load = $loads[$k]
  if $k = 1
    set drops = ( $light )
  else
    set drops = ( $heavy )
  end

  set done = 0
  set rejection = 0
  foreach drop $drops
    if $done = 0
      alterparam drop = $drop
      reset
      op
      let ready = ison(v(xdut.xcontrol.restart), v(xdut.pdh), v(xdut.xcontrol.hold), v(xdut.refss), v(xdut.fbmid), i(vkeep), v(vin))
      if ready
        set done = 1
      end
    end
  end

  if $done = 1
    ac lin 1 1k 1k
    let rejection = -db(v(vout) / v(vin))
    set rejection = "$&rejection"
  end
  set done_{$k} = $done
  set rejection_{$k} = $rejection
  destroy all
end

* figures

let state_on = $done_1 * $done_2
if state_on
  let psrr_light_db = $rejection_1
  let psrr_heavy_db = $rejection_2
else
  let psrr_light_db = 0
  let psrr_heavy_db = 0
end
let psrr_1k_db = psrr_light_db
if psrr_heavy_db lt psrr_light_db
  let psrr_1k_db = psrr_heavy_db
end
print psrr_1k_db psrr_light_db psrr_heavy_db state_on
.endc

.end
