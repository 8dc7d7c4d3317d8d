* noise : output noise density and integral at 50 uA and 20 mA of load

* The block is taken in ON exactly as in the dc bench (benches/dc.sp), with
* its held KEEP node, nodesets, starting points and checks, and VFB joined
* to VOUT through an ammeter. VREF is the input of the noise analysis, so
* the output over the input noise is the closed-loop gain from VREF, which
* must lie within 0.1 of 1/beta = 1.5 at 10 Hz. A run off ON, or with a
* density that is not a positive number at every point, prints failing
* figures.

.param vin = {vdd}

Xdut vin 0 vout vfb vref dvdd pd ss3 ss2 ss1 ss0 vinok ldo
Vfb  vout vfb 0

* supplies and sequencer inputs
Vin   vin  0 {vin}
Vdvdd dvdd 0 1.8
Vref  vref 0 dc 1.2 ac 1
Vpd   pd   0 0
Vss3  ss3  0 1.8
Vss2  ss2  0 1.8
Vss1  ss1  0 1.8
Vss0  ss0  0 1.8

* load: 50 uA and 20 mA at 1.8 V, as resistors
.param load = 36k
Rload vout 0 {load}
Cload vout 0 100p

* The body of the kit's res_xhigh_po is a behavioural resistor, and .noise
* gives it no thermal noise, only its two heads. The bench adds the body
* noise of both divider halves and of the soft-start series resistor. Each
* copy is a resistor shorted by a 0 V source, whose noise current a CCCS
* drives across the real resistor, so the operating point is unchanged.
* Its value is set after the operating point: the divider's from its
* current, the series resistor's from the impedance at REFSS at 10 Hz,
* read with Iseries. A copy left at its 1 Ohm placeholder swamps the
* output, so a value that is not set fails the row. The bias and CA level
* resistors are left out, because NB noise cancels at GATE and the level
* resistor reaches VOUT only through Cc.
Rntop     ntop     0 1
Vntop     ntop     0 0
Fntop     vfb      xdut.fbmid Vntop 1
Rnbottom  nbottom  0 1
Vnbottom  nbottom  0 0
Fnbottom  xdut.fbmid 0 Vnbottom 1
Rnseries  nseries  0 1
Vnseries  nseries  0 0
Fnseries  vref     xdut.refss Vnseries 1
Iseries   0        xdut.refss dc 0 ac 0

* latch state that the PD pulse leaves
Vkeep xdut.xcontrol.keep 0 {vin}

* starting point near ON
.param drop = 0.8
.nodeset v(vout)=1.8 v(xdut.fbmid)=1.2 v(xdut.gate)={vdd-drop}
.nodeset v(xdut.refss)=1.2 v(xdut.xcontrol.xss.rung1)=1.2 v(xdut.xcontrol.xss.rung2)=1.2 v(xdut.xcontrol.xss.rung3)=1.2
.nodeset v(xdut.nb)=0.9 v(xdut.xbias.x)=0.9 v(xdut.xbias.q)=0.9 v(xdut.xbias.su)=0
.nodeset v(xdut.pb)={vdd-1.2} v(xdut.xbias.pc)={vdd-1.2}

.control
set noaskquit
set num_threads=1

* the ON checks of the dc bench
define ison(restart, pdh, hold, refss, fbmid, keep, supply) (restart lt 0.2 * supply) and (pdh lt 0.2 * supply) and (hold lt 0.2 * supply) and (refss gt 1.15) and (refss lt 1.25) and (abs(keep) lt 1e-9) and (abs(fbmid - refss) lt 0.02)

set loads = ( 36k 90 )
set names = ( light heavy )
set rseries = 0

foreach k 1 2

  * operating point
  alterparam load = $loads[$k]
  if $k = 1
    set drops = ( 0.8 1.05 0.55 1.3 )
  else
    set drops = ( 1.3 1.05 1.5 0.8 )
  end
  set done = 0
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

  * body resistances; the series resistor carries no current in ON
  if $done = 1
    let rtop = (v(vfb) - v(xdut.fbmid)) / i(vfb)
    let rbottom = v(xdut.fbmid) / i(vfb)
    set rtop = "$&rtop"
    set rbottom = "$&rbottom"
    if $rseries = 0
      alter @vref[acmag] = 0
      alter @iseries[acmag] = 1
      ac lin 1 10 10
      let z = real(v(xdut.refss))
      set rseries = "$&z"
      alter @iseries[acmag] = 0
      alter @vref[acmag] = 1
    end
    alter rntop = $rtop
    alter rnbottom = $rbottom
    alter rnseries = $rseries
  end

  * Noise at five points a decade, so that 10 kHz is a point of the sweep.
  * At every corner and VIN the integral lies within 0.4 % of a sweep at
  * fifty points a decade.
  set density = 1e6
  set total = 1e6
  if $done = 1
    noise v(vout) vref dec 5 10 100k
    set totals = $curplot
    setplot previous
    set spectrum = $curplot
    setplot $totals
    let f = real({$spectrum}.frequency)
    let out = {$spectrum}.onoise_spectrum
    let gain = out[0] / {$spectrum}.inoise_spectrum[0]
    let good = mean((out gt 0) and (out lt 1e-3))
    let at = vecmax((abs(f - 1e4) lt 1) * out)
    let bodies = ($rtop gt 1e3) and ($rbottom gt 1e3) and ($rseries gt 1e3)
    if (good gt 0.999999) and (abs(gain - 1.5) lt 0.1) and (at gt 0) and (onoise_total gt 0) and bodies
      let density = at * 1e9
      let total = onoise_total * 1e6
      set density = "$&density"
      set total = "$&total"
    else
      set done = 0
    end
  end
  set density_$names[$k] = $density
  set total_$names[$k] = $total
  set on_$names[$k] = $done
  destroy all
end

* figures
let vn_10k_nv_light = $density_light
let vn_10k_nv_heavy = $density_heavy
let vn_int_uv_light = $total_light
let vn_int_uv_heavy = $total_heavy
let vn_10k_nv = max(vn_10k_nv_light, vn_10k_nv_heavy)
let vn_int_uv = max(vn_int_uv_light, vn_int_uv_heavy)
let state_on = $on_light * $on_heavy
print vn_10k_nv vn_int_uv vn_10k_nv_light vn_10k_nv_heavy vn_int_uv_light vn_int_uv_heavy state_on
.endc

.end
