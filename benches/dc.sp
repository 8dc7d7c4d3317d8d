* dc : regulator operating points at 50 uA and 20 mA of load

* The block is taken in ON: PD released and SS = 1111. The RESTART latch is
* bistable with PD released, and a plain operating point can land in its
* power-up state, so the bench holds the latch's KEEP node at VIN, the value
* that a PD pulse leaves there. The control script prints figures only where
* that source carries under 1 nA, so the point is an equilibrium of the free
* circuit, where RESTART, PDH and the hold are low, REFSS is up and the EA's
* inputs agree within 20 mV. A run that finds no such point prints failing
* figures.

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

* load: 50 uA and 20 mA at 1.8 V, as resistors so that no operating point
* can pull VOUT below ground; an ac current reads the gate-node gain
.param load = 36k
Rload vout 0 {load}
Iac   vout 0 dc 0 ac 1u
Cload vout 0 100p

* One bias unit outside the block reads the current of every NB sink. The
* gate-node gain is read from an ac load current, because an ac reference
* would also drive the EA's common mode.
Vprobe vin probe 0
Xprobe probe xdut.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4

* latch state that the PD pulse leaves
Vkeep xdut.xcontrol.keep 0 {vin}

* starting point near ON. The kit's xhigh_po model loses resistance at tens
* of volts, so an open soft-start ladder has false roots far above VREF, and
* the bias has a near-zero root that its start-up leaves in a transient but
* not in an operating point.
.param drop = 0.8
.nodeset v(vout)=1.8 v(xdut.fbmid)=1.2 v(xdut.gate)={vdd-drop}
.nodeset v(xdut.refss)=1.2 v(xdut.xcontrol.xss.rung1)=1.2 v(xdut.xcontrol.xss.rung2)=1.2 v(xdut.xcontrol.xss.rung3)=1.2
.nodeset v(xdut.nb)=0.9 v(xdut.xbias.x)=0.9 v(xdut.xbias.q)=0.9 v(xdut.xbias.su)=0
.nodeset v(xdut.pb)={vdd-1.2} v(xdut.xbias.pc)={vdd-1.2}

.control
set noaskquit
set num_threads=1

* The gate's starting point is VIN less a drop, and the pass gate sits 0.5 V
* to 1.5 V below VIN over the corners and loads. Each load tries the drops
* below in turn and keeps the first operating point that is ON.

* 50 uA
set done = 0
foreach drop 0.8 1.05 0.55 1.3
  if $done = 0
    alterparam drop = $drop
    reset
    op
    let ready = (v(xdut.xcontrol.restart) lt 0.2 * v(vin)) and (v(xdut.pdh) lt 0.2 * v(vin))
    let ready = ready and (v(xdut.xcontrol.hold) lt 0.2 * v(vin))
    let ready = ready and (v(xdut.refss) gt 1.15) and (v(xdut.refss) lt 1.25)
    let ready = ready and (abs(i(vkeep)) lt 1e-9)
    let ready = ready and (abs(v(xdut.fbmid) - v(xdut.refss)) lt 0.02)
    if ready
      set done = 1
      let vout_light = v(vout)
      let gate_light = v(xdut.gate)
      let iq = -i(vin) - v(vout) / 36e3
      let bias = i(vprobe)
      set vout_light = "$&vout_light"
      set gate_light = "$&gate_light"
      set iq = "$&iq"
      set bias = "$&bias"
      ac lin 1 10 10
      let gain = mag(v(xdut.gate) / (v(xdut.refss) - v(xdut.fbmid)))
      set gain_light = "$&gain"
    end
  end
end
set on_light = $done

* 20 mA
alterparam load = 90
set done = 0
foreach drop 1.3 1.05 1.5 0.8
  if $done = 0
    alterparam drop = $drop
    reset
    op
    let ready = (v(xdut.xcontrol.restart) lt 0.2 * v(vin)) and (v(xdut.pdh) lt 0.2 * v(vin))
    let ready = ready and (v(xdut.xcontrol.hold) lt 0.2 * v(vin))
    let ready = ready and (v(xdut.refss) gt 1.15) and (v(xdut.refss) lt 1.25)
    let ready = ready and (abs(i(vkeep)) lt 1e-9)
    let ready = ready and (abs(v(xdut.fbmid) - v(xdut.refss)) lt 0.02)
    if ready
      set done = 1
      let vout_heavy = v(vout)
      let gate_heavy = v(xdut.gate)
      set vout_heavy = "$&vout_heavy"
      set gate_heavy = "$&gate_heavy"
      ac lin 1 10 10
      let gain = mag(v(xdut.gate) / (v(xdut.refss) - v(xdut.fbmid)))
      set gain_heavy = "$&gain"
    end
  end
end
set on_heavy = $done

* figures
let state_on = $on_light * $on_heavy
if state_on
  let vout_mv = $vout_light * 1000
  let iq_ua = $iq * 1e6
  let loadreg_mv = abs($vout_light - $vout_heavy) * 1000
  let ibias_na = $bias * 1e9
  let gate_swing_mv = ($gate_light - $gate_heavy) * 1000
  let gate_gain_light = $gain_light
  let gate_gain_heavy = $gain_heavy
else
  let vout_mv = 0
  let iq_ua = 1e6
  let loadreg_mv = 1e6
  let ibias_na = 0
  let gate_swing_mv = 0
  let gate_gain_light = 0
  let gate_gain_heavy = 0
end
print vout_mv iq_ua loadreg_mv ibias_na gate_swing_mv gate_gain_light gate_gain_heavy state_on
.endc

.end
