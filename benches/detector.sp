detector at the core outputs: dark, floor, square law, settling and output noise at 19.5 GHz
.include ../cells/bias.sp
.include ../cells/detector.sp

* Amplitudes are peak differential at the core outputs at -20 dBm, from the ac
* bench's mean gain at the corners of lowest and highest path gain in the CI run
* of commit ac65fd8. small is a reference alone at ss_cold (-13.87 dB): 4/15 of
* 9.05 mV. large is the largest test-mode reading, shifter and reference in phase
* at ff_cold (-9.34 dB): 19/15 of 15.25 mV.
.param small=2.41m large=19.3m freq=19.5g edge=20p
.param tsmall=3n tlarge=6n tback=10n tstop=13n
.csparam small={small} large={large} freq={freq} tsmall={tsmall} tlarge={tlarge} tback={tback} tstop={tstop}

vdd vdd 0 {vdd}
vdetector vdd_det 0 {vdd}
xbias vbuf vdet vdd 0 bias

* core outputs, 45 ohm per side at vdd (the port, the tank's loss and the load's
* rppd); vamp's ac value only names the noise run's input, and vlinear drives the
* ac run against which the transient's rf gain is checked
vamp amp 0 ac 1 pwl(0 0 {tsmall} 0 {tsmall+edge} {small} {tlarge} {small} {tlarge+edge} {large} {tback} {large} {tback+edge} {small})
brf rf 0 v = v(amp) * sin(2 * pi * freq * time)
vlinear linear 0 dc 0 ac 1
bp sp 0 v = {vdd} + (v(rf) + v(linear)) / 2
bn sn 0 v = {vdd} - (v(rf) + v(linear)) / 2
rp sp inp 45
rn sn inn 45

* The operating point goes through gmin stepping at most corners, crossings and
* mismatch samples (tt without mismatch solves directly). From the zero start
* Newton does not settle the ptat core and the rf mirrors within itl1, with or
* without the npn self-heating, and gmin stepping ends on the operating point;
* no run reaches the transient fallback.
xdet inp inn vdet vdd_det out ref vdd_det 0 detector

* route to the test pins
cout out 0 20f
cref ref 0 20f

.save v(out) v(ref) v(xdet.gp) v(xdet.gn) i(vdetector) onoise_spectrum onoise_total

.control
* output noise between out and ref at dark, 1 Hz to 10 kHz, flicker included
* This is an estimate from .noise: the devices are silent in the transient below.
* The rppd resistors make thermal noise (4.8 nV per root hertz for 1.3 kohm at tt).
op
noise v(out,ref) vamp dec 20 1 10k
let noise_uv = onoise_total * 1e6
set noise_uv = "$&noise_uv"
setplot const

* rf gain to the pair's gates in the ac analysis, against which the transient's is checked
ac lin 1 $&freq $&freq
let rf_gain_ac_db = db(v(xdet.gp) - v(xdet.gn))
set rf_gain_ac_db = "$&rf_gain_ac_db"
setplot const

* gear at 1 ps loses 0.2 dB in the tanks; trap at 0.5 ps keeps them, and the
* bench prints its rf gain against the ac analysis's
option method=trap
tran 0.5p $&tstop 0 0.5p

let reading = v(out) - v(ref)
let gates = v(xdet.gp) - v(xdet.gn)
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
meas tran gates_low rms gates from=$&a to=$&b
let b = tback - guard
let a = b - span
meas tran high avg reading from=$&a to=$&b
meas tran gates_high rms gates from=$&a to=$&b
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
let noise_uv = $noise_uv
let noise_ratio = floor_mv * 1e3 / noise_uv

* rf gain to the pair's gates at the small level, and the gate swing at the large one
let rf_gain_db = 20 * log10(sqrt(2) * gates_low / small)
let rf_gain_ac_db = $rf_gain_ac_db
let rf_gain_tran_ac_db = rf_gain_db - rf_gain_ac_db
let pair_swing_mv = sqrt(2) * gates_high * 1e3

* settling of one-period averages to 0.1% of the step, up and down
* Each window's average is taken from the running integral found at its two
* ends, because meas avg drops the part steps at a window's ends: with the
* pair's mismatch the fundamental reaches the outputs at tens of millivolts,
* and that error alone would exceed the tolerance.
let tolerance = abs(high - low) * 1e-3
let running = integ(reading)
let last = tlarge
let t = tlarge + period
while t < tback - guard
  let a = t - period
  meas tran area_from find running at=$&a
  meas tran area_to find running at=$&t
  let window = (area_to - area_from) / period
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
  meas tran area_from find running at=$&a
  meas tran area_to find running at=$&t
  let window = (area_to - area_from) / period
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

print dark_mv floor_mv high_mv law_error_pct settle_ns settle_up_ns settle_down_ns detector_current_ma noise_uv noise_ratio rf_gain_db rf_gain_ac_db rf_gain_tran_ac_db pair_swing_mv
.endc
.end
