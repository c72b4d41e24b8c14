THIPS stability: the outputs' common mode with the detector on, the port open, floating and grounded
.include ../cells/thips.sp
.include gate_sources.sp

vdd vdd 0 dc {vdd} pwl(0 {vdd} 0.1n {vdd} 0.101n {vdd+0.02})
vss vss 0 0

* the input from 50 ohm a side, no signal
rin_p rfin_p 0 50
rin_n rfin_n 0 50

* the port's three terminations, set by alter: open (only the load's rppd holds
* rfout), a floating 100 ohm across it (a balun or a differential next stage),
* and 50 ohm from each side to ground, which the other whole-circuit benches use
rout_p rfout_p 0 1e12
rout_n rfout_n 0 1e12
rout_d rfout_p rfout_n 1e12

* detector outputs into the tester's 1 Mohm
rdo det_out 0 1meg
rdr det_ref 0 1meg

* test mode: test high, the detector on
vtest test 0 {vdd}
* det_en starts at its level. From zero it passes mid-rail in Newton's first
* steps, the npn13G2 self-heating reads NaN and the operating point falls back
* to gmin stepping, even at tt. Above about 65 C they read NaN at any det_en,
* so the hot corners still need gmin stepping.
.nodeset v(xdut.det_en)={vdd}

xdut rfin_p rfin_n rfout_p rfout_n
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39
+ det_out det_ref test vdd vss thips

* common-mode drive: 1 A of ac into each output, so that each output's
* common-mode admittance is 1 / v
icp 0 xdut.outp dc 0 ac 1
icn 0 xdut.outn dc 0 ac 1

* kick: 1 mA for 5 ps into rfin_p, at the supply's 20 mV step
ikick 0 rfin_p dc 0 pulse(0 1m 0.1n 1p 1p 5p 1)

.control
.include ../build/ctrl/words.spice
* state 0's word, as in a test-mode pass
let w = word0
let vddv = 1
op
let vddv = v(vdd)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let level = w[$k]*vddv
  alter vg$k dc = $&level
end

* ring-down from the kick: trapezoidal steps, which add no damping of their own
option method=trap
* the port open
ac lin 1181 1e9 60e9
wrdata cm_open v(xdut.outp) v(xdut.outn)
tran 1p 4.1n 0 1p
meas tran outp_first pp v(xdut.outp) from=0.1n to=1.1n
meas tran outp_last pp v(xdut.outp) from=3.1n to=4.1n
meas tran gates_first pp v(xdut.xdetector.gp) from=0.1n to=1.1n
meas tran gates_last pp v(xdut.xdetector.gp) from=3.1n to=4.1n
let ring_outp_open_pct = 100 * outp_last / outp_first
let ring_gates_open_pct = 100 * gates_last / gates_first
print ring_outp_open_pct ring_gates_open_pct

* a floating 100 ohm across the port
alter rout_d 100
ac lin 1181 1e9 60e9
wrdata cm_floating v(xdut.outp) v(xdut.outn)
tran 1p 4.1n 0 1p
meas tran outp_first pp v(xdut.outp) from=0.1n to=1.1n
meas tran outp_last pp v(xdut.outp) from=3.1n to=4.1n
meas tran gates_first pp v(xdut.xdetector.gp) from=0.1n to=1.1n
meas tran gates_last pp v(xdut.xdetector.gp) from=3.1n to=4.1n
let ring_outp_floating_pct = 100 * outp_last / outp_first
let ring_gates_floating_pct = 100 * gates_last / gates_first
print ring_outp_floating_pct ring_gates_floating_pct

* 50 ohm from each side to ground, for reference
alter rout_d 1e12
alter rout_p 50
alter rout_n 50
ac lin 1181 1e9 60e9
wrdata cm_grounded v(xdut.outp) v(xdut.outn)
.endc
.end
