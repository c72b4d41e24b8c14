THIPS budget: gain of each stage of the signal path at 19.5 GHz, code 0 and the full-scale word
.include gate_sources.sp

* the top level of cells/thips.sp, with 0 V probes on the buffer drains and on outp and outn
.subckt thips_probed rfin_p rfin_n rfout_p rfout_n
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39
+ det_out det_ref test vdda vss
xqaf rfin_p rfin_n ip in qp qn vbuf vss qaf
xbuffer_i ip in bip bin vss buffer
xbuffer_q qp qn bqp bqn vss buffer
vbip bip dip 0
vbin bin din 0
vbqp bqp dqp 0
vbqn bqn dqn 0
xcore dip din dqp dqn corep coren
+ gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gi16 gi17 gi18 gi19 gi20 gi21 gi22 gi23 gi24 gi25 gi26 gi27 gi28 gi29 gi30 gi31 gi32 gi33 gi34 gi35 gi36 gi37 gi38 gi39 
+ gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 gq16 gq17 gq18 gq19 gq20 gq21 gq22 gq23 gq24 gq25 gq26 gq27 gq28 gq29 gq30 gq31 gq32 gq33 gq34 gq35 gq36 gq37 gq38 gq39 
+ vss vga_core
vcorep corep outp 0
vcoren coren outn 0
vloadp outp loadp 0
vloadn outn loadn 0
xload loadp loadn rfout_p rfout_n vdda load
vdetp outp detp 0
vdetn outn detn 0
xbias vbuf vdet vdda vss bias
xdetector detp detn vdet det_en det_out det_ref vdda vss detector
xdrivers g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 test
+ gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gi16 gi17 gi18 gi19 gi20 gi21 gi22 gi23 gi24 gi25 gi26 gi27 gi28 gi29 gi30 gi31 gi32 gi33 gi34 gi35 gi36 gi37 gi38 gi39 
+ gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 gq16 gq17 gq18 gq19 gq20 gq21 gq22 gq23 gq24 gq25 gq26 gq27 gq28 gq29 gq30 gq31 gq32 gq33 gq34 gq35 gq36 gq37 gq38 gq39 
+ det_en vdda vss drivers
.ends thips_probed

.csparam vddv = {vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* 50 ohm ports as in the ac bench
vp1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50
rdo det_out 0 1meg
rdr det_ref 0 1meg

* normal mode: test low, the detector off
vtest test 0 0
* det_en starts at its level. From zero it passes mid-rail in Newton's first
* steps, the npn13G2 self-heating reads NaN and the operating point falls back
* to gmin stepping, even at tt. Above about 65 C they read NaN at any det_en,
* so the hot corners still need gmin stepping.
.nodeset v(xdut.det_en)=0

xdut rfin_p rfin_n rfout_p rfout_n
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39
+ det_out det_ref test vdd vss thips_probed


.control
.include ../build/ctrl/words.spice
* I and Q both at +15, codetable.word(15, 15)
let wordcode0 = word0
compose wordfull values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 1

* paths that each word uses
compose use_i values 1 1
compose use_q values 0 1
let omega = 2*pi*19.5e9
let index = 0

foreach name code0 full
  let w = word{$name}
  setplot const
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let level = w[$k]*vddv
    alter vg$k dc = $&level
  end

* operating point
  delete all
  save v(vdd) v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) i(vp1) i(vp2)
  save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.outp) v(xdut.outn) v(xdut.xload.xcp.1) v(xdut.xload.xcn.1)
  save i(v.xdut.vbip) i(v.xdut.vbin) i(v.xdut.vbqp) i(v.xdut.vbqn) i(v.xdut.vcorep) i(v.xdut.vcoren)
  save i(v.xdut.vloadp) i(v.xdut.vloadn) i(v.xdut.vdetp) i(v.xdut.vdetn)
  op
  set opplot = $curplot
  setplot const
  let gm_ip = @n.xdut.xbuffer_i.xmp.nsg13_lv_nmos[gm]
  let gm_in = @n.xdut.xbuffer_i.xmn.nsg13_lv_nmos[gm]
  let gm_qp = @n.xdut.xbuffer_q.xmp.nsg13_lv_nmos[gm]
  let gm_qn = @n.xdut.xbuffer_q.xmn.nsg13_lv_nmos[gm]
  let output_dc_v = {$opplot}.v(xdut.outp)

* signal from the input ports, 1 V differential EMF
  alter @vp1[acmag] = 0.5
  alter @vp2[acmag] = 0.5
  alter @vp2[acphase] = 180
  alter @vp3[acmag] = 0
  alter @vp4[acmag] = 0
  ac lin 3 1e9 19.5e9
  set forward = $curplot

* signal from the output ports, for the admittance of the arrays
  alter @vp1[acmag] = 0
  alter @vp2[acmag] = 0
  alter @vp2[acphase] = 0
  alter @vp3[acmag] = 0.5
  alter @vp4[acmag] = 0.5
  alter @vp4[acphase] = 180
  ac lin 3 1e9 19.5e9
  set backward = $curplot

* S-parameters as the ac bench takes them
* A .sp keeps its S vectors only when every vector is saved.
  save all
  alter @vp1[acmag] = 1
  alter @vp2[acmag] = 1
  alter @vp3[acmag] = 1
  alter @vp4[acmag] = 1
  alter @vp4[acphase] = 0
  sp lin 1 19.5e9 19.5e9
  set spplot = $curplot
  setplot const

  let ui = use_i[index]
  let uq = use_q[index]

* array admittance at outp, outn with the inputs quiet
  let node_back = {$backward}.v(xdut.outp) - {$backward}.v(xdut.outn)
  let y_array = -({$backward}.i(v.xdut.vcorep) - {$backward}.i(v.xdut.vcoren))/node_back

* input match: power delivered against the available power of a 1 V EMF in 100 ohm
  let vinp = {$forward}.v(rfin_p)
  let vinn = {$forward}.v(rfin_n)
  let iinp = -{$forward}.i(vp1)
  let iinn = -{$forward}.i(vp2)
  let delivered = 0.5*(real(vinp)*real(iinp) + imag(vinp)*imag(iinp) + real(vinn)*real(iinn) + imag(vinn)*imag(iinn))
  let match = delivered/(1/800)
  let vin = vinp - vinn
  let level = mag(2*vin)*mag(2*vin)/match

* QAF and buffers
  let vgi = {$forward}.v(xdut.ip) - {$forward}.v(xdut.in)
  let vgq = {$forward}.v(xdut.qp) - {$forward}.v(xdut.qn)
  let igen_i = gm_ip*{$forward}.v(xdut.ip) - gm_in*{$forward}.v(xdut.in)
  let igen_q = gm_qp*{$forward}.v(xdut.qp) - gm_qn*{$forward}.v(xdut.qn)
  let igen = ui*igen_i + uq*igen_q
  let gm = (ui*(gm_ip + gm_in) + uq*(gm_qp + gm_qn))/(2*(ui + uq))
  let idrain_i = -({$forward}.i(v.xdut.vbip) - {$forward}.i(v.xdut.vbin))
  let idrain_q = -({$forward}.i(v.xdut.vbqp) - {$forward}.i(v.xdut.vbqn))
  let idrain = ui*idrain_i + uq*idrain_q

* steering: current that the arrays would sink from outp and outn held at AC ground
  let node = {$forward}.v(xdut.outp) - {$forward}.v(xdut.outn)
  let ireach = -({$forward}.i(v.xdut.vcorep) - {$forward}.i(v.xdut.vcoren))
  let isc = ireach - y_array*node

* admittances on outp and outn
* The current into the output couplings is taken from the drop on the 55 mohm
* series resistor of the kit's cap_cmim, since the load block has no probe inside.
* The rest of the load's current is its tank: the inductors and the resistor
* between the outputs.
  let y_detector = ({$forward}.i(v.xdut.vdetp) - {$forward}.i(v.xdut.vdetn))/node
  let icoupling = ({$forward}.v(xdut.outp) - {$forward}.v(xdut.xload.xcp.1) - {$forward}.v(xdut.outn) + {$forward}.v(xdut.xload.xcn.1))/55m
  let y_port = icoupling/node
  let y_tank = ({$forward}.i(v.xdut.vloadp) - {$forward}.i(v.xdut.vloadn))/node - y_port
  let y_tuned = y_array + y_detector + y_port
  let y_out = y_tuned + y_tank
  let vout = {$forward}.v(rfout_p) - {$forward}.v(rfout_n)

* load at 19.5 GHz: the real part of everything on the outputs, the port through
* its coupling included; the tank's detuning from it is the output stage
  let load_ohm = 1/real(y_out[2])

* centre of the tank, with the inductors' susceptance going as 1/f and the rest as f
  let centre = 19.5*sqrt(-imag(y_tank[2])/imag(y_tuned[2]))

* stages in dB at 19.5 GHz (index 2) and at 1 GHz (index 0)
  let {$name}_match_db = 10*log10(match[2])
  let {$name}_input_level_db = 10*log10(level[2])
  let {$name}_qaf_i_db = db(vgi[2]/vin[2])
  let {$name}_qaf_q_db = db(vgq[2]/vin[2])
  let {$name}_qaf_db = db(igen[2]/(gm*vin[2]))
  let {$name}_buffer_gm_ms = 1e3*gm
  let {$name}_buffer_gm_i_ms = 1e3*(gm_ip + gm_in)/2
  let {$name}_buffer_gm_q_ms = 1e3*(gm_qp + gm_qn)/2
  let {$name}_load_ohm = load_ohm
  let {$name}_load_z_ohm = 1/abs(y_out[2])
  let {$name}_output_dc_v = output_dc_v
  let {$name}_buffer_db = db(gm*load_ohm)
  let {$name}_buffer_drain_db = db(idrain[2]/igen[2])
  let {$name}_steering_db = db(isc[2]/igen[2])
  let {$name}_steering_1ghz_db = db(isc[0]/igen[0])
  let {$name}_output_c_ff = 1e15*imag(y_tuned[2])/omega
  let {$name}_output_c_array_ff = 1e15*imag(y_array[2])/omega
  let {$name}_output_c_detector_ff = 1e15*imag(y_detector[2])/omega
  let {$name}_output_c_port_ff = 1e15*imag(y_port[2])/omega
  let {$name}_tank_l_nh = -1e9/(omega*imag(y_tank[2]))
  let {$name}_tank_centre_ghz = centre
  let {$name}_r_array_ohm = 1/real(y_array[2])
  let {$name}_r_detector_ohm = 1/real(y_detector[2])
  let {$name}_r_tank_ohm = 1/real(y_tank[2])
  let {$name}_r_port_ohm = 1/real(y_port[2])
  let {$name}_output_db = db(1/(load_ohm*y_out[2]))
  let {$name}_port_db = db(vout[2]*y_out[2]/isc[2])
  let {$name}_budget_sum_db = {$name}_match_db + {$name}_input_level_db + {$name}_qaf_db + {$name}_buffer_db + {$name}_steering_db + {$name}_output_db + {$name}_port_db
  let sdd21 = ({$spplot}.S_3_1 - {$spplot}.S_3_2 - {$spplot}.S_4_1 + {$spplot}.S_4_2)/2
  let {$name}_sdd21_db = db(sdd21)
  let {$name}_budget_error_db = {$name}_budget_sum_db - {$name}_sdd21_db

  print {$name}_match_db {$name}_input_level_db {$name}_qaf_i_db {$name}_qaf_q_db {$name}_qaf_db
  print {$name}_buffer_gm_i_ms {$name}_buffer_gm_q_ms {$name}_buffer_gm_ms {$name}_load_ohm {$name}_load_z_ohm {$name}_output_dc_v {$name}_buffer_db
  print {$name}_buffer_drain_db {$name}_steering_1ghz_db {$name}_steering_db
  print {$name}_output_c_ff {$name}_output_c_array_ff {$name}_output_c_detector_ff {$name}_output_c_port_ff {$name}_tank_l_nh {$name}_tank_centre_ghz
  print {$name}_r_array_ohm {$name}_r_detector_ohm {$name}_r_tank_ohm {$name}_r_port_ohm
  print {$name}_output_db {$name}_port_db
  print {$name}_budget_sum_db {$name}_sdd21_db {$name}_budget_error_db
  destroy $opplot $forward $backward $spplot
  let index = index + 1
end
.endc
.end
