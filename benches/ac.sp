THIPS ac: 32 states, 4-port S-parameters from 18 to 21 GHz at the operating point of each word
.include ../cells/thips.sp
.include gate_sources.sp
.include switch_replicas.sp

vdd vdd 0 {vdd}
vss vss 0 0

* 50 ohm ports: rfin_p, rfin_n, rfout_p, rfout_n
vp1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

* detector outputs into the tester's 1 Mohm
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
+ det_out det_ref test vdd vss thips

* switch replicas for the saturation margins
xreplicas xdut.outp xdut.outn xdut.dip xdut.din xdut.dqp xdut.dqn vdd switch_replicas

.control
.include ../build/ctrl/words.spice
op
set opplot = $curplot
setplot const
let vddv = {$opplot}.v(vdd)
echo vdd_v $&vddv > supply.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let w = word$code
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let level = w[$k]*vddv
    alter vg$k dc = $&level
  end
  op
  let supply_ma = -1000*i(vdd)
* dc into each output through the load: its inductor from vdd, and the resistor between the outputs
  let across = @n.xdut.xload.xrd.nr1[ibody]
  let outp_ua = -1e6*(@r.xdut.xload.xlp.r1[i] + across)
  let outn_ua = -1e6*(@r.xdut.xload.xln.r1[i] - across)
  let margin_mv = 1e6
  foreach device xbuffer_i.xmp xbuffer_i.xmn xbuffer_q.xmp xbuffer_q.xmn
    let margin = 1e3*(@n.xdut.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$device}.nsg13_lv_nmos[vdss])
    let margin_mv = margin_mv + (margin - margin_mv)*(margin lt margin_mv)
  end
  foreach array i q
    foreach kind 0 1 2 3
      let on = 0
      foreach h 0 1 2 3 4 5 6 7 8 9
        let line = 4*$h + $kind
        let on = on + (v(xdut.g{$array}$&line) gt vddv/2)
      end
      let on = on gt 0
      let margin = 1e3*(@n.xreplicas.xr{$array}{$kind}.nsg13_lv_nmos[vds] - @n.xreplicas.xr{$array}{$kind}.nsg13_lv_nmos[vdss]) + 1e6*(1 - on)
      let margin_mv = margin_mv + (margin - margin_mv)*(margin lt margin_mv)
    end
  end
  wrdata dc_$code v(xdut.outp) v(xdut.outn) supply_ma outp_ua outn_ua margin_mv v(xdut.gi0) v(xdut.gi1) v(xdut.gi2) v(xdut.gi3) v(xdut.gi4) v(xdut.gi5) v(xdut.gi6) v(xdut.gi7) v(xdut.gi8) v(xdut.gi9) v(xdut.gi10) v(xdut.gi11) v(xdut.gi12) v(xdut.gi13) v(xdut.gi14) v(xdut.gi15) v(xdut.gi16) v(xdut.gi17) v(xdut.gi18) v(xdut.gi19) v(xdut.gi20) v(xdut.gi21) v(xdut.gi22) v(xdut.gi23) v(xdut.gi24) v(xdut.gi25) v(xdut.gi26) v(xdut.gi27) v(xdut.gi28) v(xdut.gi29) v(xdut.gi30) v(xdut.gi31) v(xdut.gi32) v(xdut.gi33) v(xdut.gi34) v(xdut.gi35) v(xdut.gi36) v(xdut.gi37) v(xdut.gi38) v(xdut.gi39) v(xdut.gq0) v(xdut.gq1) v(xdut.gq2) v(xdut.gq3) v(xdut.gq4) v(xdut.gq5) v(xdut.gq6) v(xdut.gq7) v(xdut.gq8) v(xdut.gq9) v(xdut.gq10) v(xdut.gq11) v(xdut.gq12) v(xdut.gq13) v(xdut.gq14) v(xdut.gq15) v(xdut.gq16) v(xdut.gq17) v(xdut.gq18) v(xdut.gq19) v(xdut.gq20) v(xdut.gq21) v(xdut.gq22) v(xdut.gq23) v(xdut.gq24) v(xdut.gq25) v(xdut.gq26) v(xdut.gq27) v(xdut.gq28) v(xdut.gq29) v(xdut.gq30) v(xdut.gq31) v(xdut.gq32) v(xdut.gq33) v(xdut.gq34) v(xdut.gq35) v(xdut.gq36) v(xdut.gq37) v(xdut.gq38) v(xdut.gq39)
  sp lin 13 18e9 21e9
  wrdata sp_$code S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
end
.endc
