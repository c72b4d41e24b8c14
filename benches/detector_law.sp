detector law at the core outputs: reading above dark against the peak differential amplitude at 19.5 GHz
.include ../cells/bias.sp
.include ../cells/detector.sp

* Ten levels of 3.5 ns from 1 to 24 mV peak differential, which span the
* test-mode readings (about 2.4 mV for a reference alone at ss_cold, 19 mV for the
* largest at ff_cold). Each is read over 20 periods that end 50 ps before the
* next step, 2.4 ns after its own, past the detector's settling at every corner.
.param freq=19.5g edge=20p first=3n dwell=3.5n
.param a1=1m a2=2m a3=2.39m a4=3m a5=4m a6=6m a7=9.6m a8=14.4m a9=19m a10=24m
.csparam freq={freq} first={first} dwell={dwell}
.csparam a1={a1} a2={a2} a3={a3} a4={a4} a5={a5} a6={a6} a7={a7} a8={a8} a9={a9} a10={a10}

vdd vdd 0 {vdd}
vdetector vdd_det 0 {vdd}
xbias vbuf vdet vdd 0 bias

* core outputs, 45 ohm per side at vdd, as in the detector bench; the first
* stage's bases take their dc from them
vamp amp 0 pwl(0 0 {first} 0
+ {first+edge} {a1} {first+dwell} {a1} {first+dwell+edge} {a2} {first+2*dwell} {a2}
+ {first+2*dwell+edge} {a3} {first+3*dwell} {a3} {first+3*dwell+edge} {a4} {first+4*dwell} {a4}
+ {first+4*dwell+edge} {a5} {first+5*dwell} {a5} {first+5*dwell+edge} {a6} {first+6*dwell} {a6}
+ {first+6*dwell+edge} {a7} {first+7*dwell} {a7} {first+7*dwell+edge} {a8} {first+8*dwell} {a8}
+ {first+8*dwell+edge} {a9} {first+9*dwell} {a9} {first+9*dwell+edge} {a10} {first+10*dwell} {a10})
brf rf 0 v = v(amp) * sin(2 * pi * freq * time)
bp sp 0 v = {vdd} + v(rf) / 2
bn sn 0 v = {vdd} - v(rf) / 2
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

.save v(out) v(ref)

.control
* the detector bench's integration settings
option method=trap
let stop = first + 10 * dwell
tran 0.5p $&stop 0 0.5p

let reading = v(out) - v(ref)
let span = 20 / freq
let guard = 50e-12
let b = first - guard
let a = b - span
meas tran dark avg reading from=$&a to=$&b

echo # amplitude_mv above_dark_mv > law.txt
let level = 1
foreach value $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8 $&a9 $&a10
  let b = first + level * dwell - guard
  let a = b - span
  meas tran window avg reading from=$&a to=$&b
  let amplitude_mv = $value * 1e3
  let above_dark_mv = (window - dark) * 1e3
  echo $&amplitude_mv $&above_dark_mv >> law.txt
  let level = level + 1
end

let dark_mv = dark * 1e3
print dark_mv
.endc
.end
