THIPS mc: 32 states, 4-port S-parameters at 19.5 GHz for one mismatch sample
.include ../cells/thips.sp
.include gate_sources.sp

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

* Straight to gmin stepping: with the detector's PTAT core and its first stage's
* bases at vdd even while it is off, every sample at ss_cold fails Newton's 300
* iterations at every word and then steps gmin anyway (doc/failures.rst, "Gmin
* stepping of the mc samples with the PTAT detector").
.option noopiter

xdut rfin_p rfin_n rfout_p rfout_n
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39
+ det_out det_ref test vdd vss thips

.control
.include ../build/ctrl/words.spice
op
set opplot = $curplot
setplot const
let vddv = {$opplot}.v(vdd)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let w = word$code
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let level = w[$k]*vddv
    alter vg$k dc = $&level
  end
  sp lin 1 19.5e9 19.5e9
  wrdata sp_$code S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
end
.endc
