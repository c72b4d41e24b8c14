THIPS power: the idle circuit in normal mode and in test mode, code 0, clock stopped
.include ../cells/thips.sp
.include ctrl_cosim.sp

vdd vdd 0 {vdd}
vss vss 0 0

* terminated ports, no signal
rin_p rfin_p 0 50
rin_n rfin_n 0 50
rout_p rfout_p 0 50
rout_n rfout_n 0 50
rdo det_out 0 1meg
rdr det_ref 0 1meg

* ctrl inputs: code 0, test low, reset released at 1 ns
vphase4 phase4 0 0
vphase3 phase3 0 0
vphase2 phase2 0 0
vphase1 phase1 0 0
vphase0 phase0 0 0
vstride1 stride1 0 0
vstride0 stride0 0 0
vtest test 0 0
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
vclk clk 0 0

xdut rfin_p rfin_n rfout_p rfout_n
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39
+ det_out det_ref test vdd vss thips

* det_en starts at its normal-mode level. From zero it passes mid-rail in
* Newton's first steps, the npn13G2 self-heating reads NaN and the operating
* point falls back to gmin stepping, even at tt. The test-mode run starts from
* the same level against det_en high and steps gmin at ff_cold, and above about
* 65 C both runs step gmin at any det_en.
.nodeset v(xdut.det_en)=0

.save v(vdd) i(vdd) @n.xdut.xbias.xm1.nsg13_lv_nmos[ids] @r.xdut.xload.xlp.r1[i] @r.xdut.xload.xln.r1[i]
.tran 10p 40n
.control
run
meas tran supply_current avg i(vdd) from=30n to=40n
meas tran supply_level avg v(vdd) from=30n to=40n
meas tran bias_current avg @n.xdut.xbias.xm1.nsg13_lv_nmos[ids] from=30n to=40n
* the path's current, which the arrays draw from vdd through the load's inductors
meas tran path_p avg @r.xdut.xload.xlp.r1[i] from=30n to=40n
meas tran path_n avg @r.xdut.xload.xln.r1[i] from=30n to=40n
let supply_mw = -1000*supply_current*supply_level
let bias_current_ua = 1e6*abs(bias_current)
let path_current_ma = -1000*(path_p + path_n)
print supply_mw bias_current_ua path_current_ma

* test mode: test high from the operating point, so det_en holds there
alter vtest dc = $&supply_level
tran 10p 40n
meas tran supply_test_current avg i(vdd) from=30n to=40n
meas tran supply_test_level avg v(vdd) from=30n to=40n
let supply_test_mw = -1000*supply_test_current*supply_test_level
let testmode_supply_ma = -1000*supply_test_current
print supply_test_mw testmode_supply_ma
.endc
