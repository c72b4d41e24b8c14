bias and detector start-up from a dead supply, and the detector's start from en
.include ../cells/bias.sp
.include ../cells/detector.sp
.param ramp=100n
.csparam ramp={ramp}
.csparam vddv={vdd}

* supply ramps from zero, and its dc value serves the operating point
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vload vload 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vdetector vdd_det 0 dc {vdd} pwl(0 0 {ramp} {vdd})
* en follows the supply up, as the test pin held high through power-up
ven en 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xbias vbuf vdet vdd 0 bias

* four buffer gates behind the qaf feed resistors
xfeed1 vbuf g1 0 rppd w=0.5u l=8u
xfeed2 vbuf g2 0 rppd w=0.5u l=8u
xfeed3 vbuf g3 0 rppd w=0.5u l=8u
xfeed4 vbuf g4 0 rppd w=0.5u l=8u
xbuf1 vload g1 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
xbuf2 vload g2 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
xbuf3 vload g3 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
xbuf4 vload g4 0 0 sg13_lv_nmos w=50u l=0.13u ng=25

* detector, inputs at the core outputs' level: vdd through the load's inductors
bcm cm 0 v = v(vload)
rp cm inp 30
rn cm inn 30
xdet inp inn vdet en out ref vdd_det 0 detector

.save @n.xbias.xm1.nsg13_lv_nmos[ids] @n.xbias.xn1.nsg13_lv_nmos[ids] @n.xdet.xp1.nsg13_lv_pmos[ids] i(vdd)
.save i(vdetector) v(out) v(ref)

.control
* conducting operating point at full supply, start-up in place
op
let op_current = @n.xbias.xm1.nsg13_lv_nmos[ids]
let op_current_ua = op_current * 1e6
let bias_supply_ua = -i(vdd) * 1e6
set op_current = "$&op_current"
set op_current_ua = "$&op_current_ua"
set bias_supply_ua = "$&bias_supply_ua"

let tstop = ramp + 1.5e-6
let tmax = ramp / 100
if tmax > 2e-9
  let tmax = 2e-9
end
tran 1n $&tstop 0 $&tmax uic

let iref = @n.xbias.xm1.nsg13_lv_nmos[ids]
let op_current_ua = $op_current_ua
let bias_supply_ua = $bias_supply_ua
let error = abs(iref - $op_current) / $op_current
let final = length(iref) - 1
let ref_current_ua = iref[final] * 1e6
let detector_core = @n.xdet.xp1.nsg13_lv_pmos[ids]
let detector_core_ua = detector_core[final] * 1e6

* the reference also takes current through xrb, so a dead core shows only in its own current
let core = @n.xbias.xn1.nsg13_lv_nmos[ids]
let core_current_ua = core[final] * 1e6

* a dead bias also settles, so it is judged against the operating point
let crossing = -1
meas tran crossing when error=0.01 cross=last
let settle_ns = 1e6
if error[final] < 0.01
  if op_current_ua > 10
    let settle_ns = 0
    if crossing > ramp
      let settle_ns = (crossing - ramp) * 1e9
    end
  end
end
print op_current_ua ref_current_ua bias_supply_ua settle_ns detector_core_ua core_current_ua

* detector from en, supply up
* The supplies are held at their final value and the transient starts from the
* operating point with en low. The off current is taken from the transient.
alter @vdd[pwl] = [ 0 $&vddv 1 $&vddv ]
alter @vload[pwl] = [ 0 $&vddv 1 $&vddv ]
alter @vdetector[pwl] = [ 0 $&vddv 1 $&vddv ]
alter ven dc = 0
alter @ven[pwl] = [ 0 0 200n 0 200.05n $&vddv ]
tran 1n 1.7u 0 2n

meas tran off_current avg i(vdetector) from=100n to=200n
meas tran out_level avg v(out) from=100n to=200n
meas tran ref_level avg v(ref) from=100n to=200n
let detector_off_ua = -1e6 * off_current
let det_out_off_v = out_level
let det_ref_off_v = ref_level

* the final value from the last 100 ns of the run
meas tran on_current avg i(vdetector) from=1.6u to=1.7u
let detector_on_ma = -1e3 * on_current
let start_error = abs(i(vdetector) - on_current) / abs(on_current)
let last = length(start_error) - 1
let start_crossing = -1
meas tran start_crossing when start_error=0.01 cross=last
let detector_start_ns = 1e6
if start_error[last] < 0.01
  if start_crossing > 200e-9
    let detector_start_ns = (start_crossing - 200e-9) * 1e9
  end
end
print detector_off_ua det_out_off_v det_ref_off_v detector_on_ma detector_start_ns
.endc
.end
