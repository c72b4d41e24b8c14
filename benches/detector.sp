detector at the core outputs: dark, floor, square law and settling at 19.5 GHz
.include ../cells/bias.sp
.include ../cells/detector.sp

* Amplitudes are peak differential. small is the ref-only level after the
* chain's loss at ss_hot, large the largest test-mode reading at ff_cold.
.param small=2.5m large=25m freq=19.5g edge=20p
.param tsmall=3n tlarge=6n tback=10n tstop=13n
.csparam small={small} large={large} freq={freq} tsmall={tsmall} tlarge={tlarge} tback={tback} tstop={tstop}

vdd vdd 0 {vdd}
vdetector vdd_det 0 {vdd}
xbias vbuf vdet vdd 0 bias

* core outputs, 30 ohm per side at vdd - 0.3 V
vamp amp 0 pwl(0 0 {tsmall} 0 {tsmall+edge} {small} {tlarge} {small} {tlarge+edge} {large} {tback} {large} {tback+edge} {small})
brf rf 0 v = v(amp) * sin(2 * pi * freq * time)
bp sp 0 v = {vdd} - 0.3 + v(rf) / 2
bn sn 0 v = {vdd} - 0.3 - v(rf) / 2
rp sp inp 30
rn sn inn 30

xdet inp inn vdet out ref vdd_det 0 detector

* route to the test pins
cout out 0 20f
cref ref 0 20f

.save v(out) v(ref) i(vdetector)

.control
tran 1p $&tstop 0 2p

let reading = v(out) - v(ref)
let period = 1 / freq
let span = 20 * period
let guard = 50e-12

* readings over 20 whole periods before each step
let b = tsmall - guard
let a = b - span
meas tran dark avg reading from=$&a to=$&b
meas tran idle avg i(vdetector) from=$&a to=$&b
let b = tlarge - guard
let a = b - span
meas tran low avg reading from=$&a to=$&b
let b = tback - guard
let a = b - span
meas tran high avg reading from=$&a to=$&b
let b = tstop - guard
let a = b - span
meas tran back avg reading from=$&a to=$&b

* square law with k from the small reading
let k = (low - dark) / small^2
let dark_mv = dark * 1e3
let floor_mv = (low - dark) * 1e3
let high_mv = (high - dark) * 1e3
let law_error_pct = ((high - dark) / (k * large^2) - 1) * 100
let detector_current_ma = -idle * 1e3

* settling of one-period averages to 0.1% of the step, up and down
let tolerance = abs(high - low) * 1e-3
let last = tlarge
let t = tlarge + period
while t < tback - guard
  let a = t - period
  meas tran window avg reading from=$&a to=$&t
  if abs(window - high) > tolerance
    let last = t
  end
  let t = t + 5e-12
end
let settle_up_ns = (last - tlarge) * 1e9
let last = tback
let t = tback + period
while t < tstop - guard
  let a = t - period
  meas tran window avg reading from=$&a to=$&t
  if abs(window - back) > tolerance
    let last = t
  end
  let t = t + 5e-12
end
let settle_down_ns = (last - tback) * 1e9
let settle_ns = settle_up_ns
if settle_down_ns > settle_up_ns
  let settle_ns = settle_down_ns
end

print dark_mv floor_mv high_mv law_error_pct settle_ns settle_up_ns settle_down_ns detector_current_ma
.endc
.end
