* dropout : VIN - VOUT at 20 mA where VOUT has fallen 2 % below its level at 3.3 V

* The sequencer (rtl/sequencer.v, Verilated into build/sequencer.so by make)
* is placed by d_cosim and takes the block from power-up to ON at the
* corner's VIN. VIN then moves to 3.3 V, where VOUT is read, and falls until
* the block is in dropout. The control script prints:
*
*   vout_mv        VOUT at VIN = 3.3 V, before the fall
*   vdo_mv         VIN - VOUT where VOUT first lies 2 % below vout_mv
*   vin_cross_mv   VIN there
*   state_on       PD low, SS = 1111 and the ON checks of the dc bench,
*                  before the fall
*
* A block that is not in ON before the fall prints vout_mv = 0 and
* vdo_mv = 3300. Where vout_mv lies outside 1.8 V +-5 %, vdo_mv is
* 3300 - vout_mv, and where VOUT never falls 2 % it is 3300.

.param vin = {vdd}

Xdut vin 0 vout vout vref dvdd pd ss3 ss2 ss1 ss0 vinok ldo

* Clock and times. At 250 kHz each 16-cycle step of the sequencer lasts
* 64 us. The longest settling inside a step was the first level's rise from
* 0 V, within 1 % after 24 us at ss_hot, and the bias settled within 9 us
* (ss_cold), so every step ends settled, as it would with a slower clock.
* The start ends 16 cycles after the last step, and VIN then moves to 3.3 V
* at 20 mV/us and rests there for 20 us.
*
* VIN falls at 10 mV/us down to 2.4 V, above the crossing of any VOUT in
* the window with 300 mV of dropout, and VOUT lay at most 18 mV low there
* (ss_hot). It then falls at 2 mV/us to 1.65 V, under 98 % of the window's
* floor. Half that slope read vdo_mv 2.3 mV lower at ss_hot and 0.2 mV
* lower at tt, because a faster fall reads high.
.param clock   = 250k
.param started = {2u + 84 / clock}
.param moved   = {started + max(abs(3.3 - vin) * 50u, 1u)}
.param ready   = {moved + 20u}
.param knee    = {ready + 90u}
.param stop    = {knee + 375u}
.csparam ready = {ready}
.csparam stop  = {stop}

* supplies
Vin   vin  0 pwl(0 {vin} {started} {vin} {moved} 3.3 {ready} 3.3 {knee} 2.4 {stop} 1.65)
Vdvdd dvdd 0 1.8
Vref  vref 0 1.2

* 20 mA down to 1.6 V of VOUT and 80 Ohm below, so that the load cannot
* pull VOUT under ground while the block is off
Bload vout 0 i = 20m * min(v(vout) / 1.6, 1)
Cload vout 0 100p

* Starting point of the held block. From a start at 0 V, Newton's first
* pass at ss_cold with the pass gate on VIN (the gate_to_input fault)
* overflowed the soft-start resistor's model, which voids a run.
.nodeset v(vout)=0 v(xdut.refss)=0 v(xdut.xcontrol.xss.rung1)=0 v(xdut.xcontrol.xss.rung2)=0 v(xdut.xcontrol.xss.rung3)=0

* DVDD-domain inputs: reset released at 1 us, EN asserted at 2 us
Vrst rst_n 0 pwl(0 0 1u 0 1.01u 1.8)
Ven  en    0 pwl(0 0 2u 0 2.01u 1.8)

* sequencer and its bridges
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{clock} {clock}]
ain [rst_n en vinok] [rst_n_d en_d vinok_d] fromdvdd
.model fromdvdd adc_bridge in_low=0.54 in_high=1.26
aseq [clk rst_n_d en_d vinok_d] [pd_d ss3_d ss2_d ss1_d ss0_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/sequencer.so"
aout [pd_d ss3_d ss2_d ss1_d ss0_d] [pd ss3 ss2 ss1 ss0] todvdd
.model todvdd dac_bridge out_low=0 out_high=1.8 t_rise=10n t_fall=10n

.control
set noaskquit
set num_threads=1

* The digital outputs are low in the operating point, so the run starts as
* a power-up with PD low, in which the RESTART latch's default holds the
* gate, and the sequencer's reset raises PD at the first time step.
tran 1u $&stop

* State before the fall, read at its first point. VOUT follows a fast VIN
* edge until the loop takes over, so a point 0.1 us into the fall already
* lay 2 mV low.
let count = length(time)
let start = vecmin((time lt ready - 1n) * count + vector(count))
let sequenced = (v(pd)[start] lt 0.36) and (v(ss3)[start] gt 1.44) and (v(ss2)[start] gt 1.44)
let sequenced = sequenced and (v(ss1)[start] gt 1.44) and (v(ss0)[start] gt 1.44)
let low = 0.2 * v(vin)[start]
let held = (v(xdut.xcontrol.restart)[start] gt low) or (v(xdut.pdh)[start] gt low)
let held = held or (v(xdut.xcontrol.hold)[start] gt low)
let refss = v(xdut.refss)[start]
let regulating = (refss gt 1.15) and (refss lt 1.25) and (abs(v(xdut.fbmid)[start] - refss) lt 0.02)
let state_on = sequenced and regulating and not held

* figures
let vout_mv = 0
let vdo_mv = 3300
let vin_cross_mv = 0
if state_on
  let vout_mv = v(vout)[start] * 1000
  if (vout_mv lt 1710) or (vout_mv gt 1890)
    let vdo_mv = 3300 - vout_mv
  else
    let level = vout_mv * 0.98e-3
    let out = v(vout)
    let supply = v(vin)
    let below = (time gt ready) and (out lt level)
    let first = vecmin(below * vector(count) + (1 - below) * count)
    if first lt count
      let fraction = (out[first - 1] - level) / (out[first - 1] - out[first])
      let cross = supply[first - 1] + fraction * (supply[first] - supply[first - 1])
      let vin_cross_mv = cross * 1000
      let vdo_mv = (cross - level) * 1000
    end
  end
end
print vout_mv vdo_mv vin_cross_mv state_on
.endc

.end
