* the whole circuit between a 100 ohm source and noiseless 50 ohm loads, for the noise benches
vdd vdd 0 {vdd}
vss vss 0 0

* differential source, 50 ohm each side; vin is the EMF that inoise is referred to
vin emf 0 dc 0 ac 1
esp src_p 0 emf 0 0.5
esn src_n 0 emf 0 -0.5
rsp src_p rfin_p 50
rsn src_n rfin_n 50

* 50 ohm output loads, noiseless: their noise belongs to the next stage
rlp rfout_p 0 50 noisy=0
rln rfout_n 0 50 noisy=0

* detector outputs into the tester's 1 Mohm
rdo det_out 0 1meg
rdr det_ref 0 1meg

* reads back the simulated temperature
btemp celsius 0 v=temper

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
