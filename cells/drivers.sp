.subckt drivers g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 test gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gi16 gi17 gi18 gi19 gi20 gi21 gi22 gi23 gi24 gi25 gi26 gi27 gi28 gi29 gi30 gi31 gi32 gi33 gi34 gi35 gi36 gi37 gi38 gi39 gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 gq16 gq17 gq18 gq19 gq20 gq21 gq22 gq23 gq24 gq25 gq26 gq27 gq28 gq29 gq30 gq31 gq32 gq33 gq34 gq35 gq36 gq37 gq38 gq39 det_en vdd vss

* route from the driver row to the array
xwgi0 gi0 vss cparasitic c=10f
xwgi1 gi1 vss cparasitic c=10f
xwgi2 gi2 vss cparasitic c=10f
xwgi3 gi3 vss cparasitic c=10f
xwgi4 gi4 vss cparasitic c=10f
xwgi5 gi5 vss cparasitic c=10f
xwgi6 gi6 vss cparasitic c=10f
xwgi7 gi7 vss cparasitic c=10f
xwgi8 gi8 vss cparasitic c=10f
xwgi9 gi9 vss cparasitic c=10f
xwgi10 gi10 vss cparasitic c=10f
xwgi11 gi11 vss cparasitic c=10f
xwgi12 gi12 vss cparasitic c=10f
xwgi13 gi13 vss cparasitic c=10f
xwgi14 gi14 vss cparasitic c=10f
xwgi15 gi15 vss cparasitic c=10f
xwgi16 gi16 vss cparasitic c=10f
xwgi17 gi17 vss cparasitic c=10f
xwgi18 gi18 vss cparasitic c=10f
xwgi19 gi19 vss cparasitic c=10f
xwgi20 gi20 vss cparasitic c=10f
xwgi21 gi21 vss cparasitic c=10f
xwgi22 gi22 vss cparasitic c=10f
xwgi23 gi23 vss cparasitic c=10f
xwgi24 gi24 vss cparasitic c=10f
xwgi25 gi25 vss cparasitic c=10f
xwgi26 gi26 vss cparasitic c=10f
xwgi27 gi27 vss cparasitic c=10f
xwgi28 gi28 vss cparasitic c=10f
xwgi29 gi29 vss cparasitic c=10f
xwgi30 gi30 vss cparasitic c=10f
xwgi31 gi31 vss cparasitic c=10f
xwgi32 gi32 vss cparasitic c=10f
xwgi33 gi33 vss cparasitic c=10f
xwgi34 gi34 vss cparasitic c=10f
xwgi35 gi35 vss cparasitic c=10f
xwgi36 gi36 vss cparasitic c=10f
xwgi37 gi37 vss cparasitic c=10f
xwgi38 gi38 vss cparasitic c=10f
xwgi39 gi39 vss cparasitic c=10f
xwgq0 gq0 vss cparasitic c=10f
xwgq1 gq1 vss cparasitic c=10f
xwgq2 gq2 vss cparasitic c=10f
xwgq3 gq3 vss cparasitic c=10f
xwgq4 gq4 vss cparasitic c=10f
xwgq5 gq5 vss cparasitic c=10f
xwgq6 gq6 vss cparasitic c=10f
xwgq7 gq7 vss cparasitic c=10f
xwgq8 gq8 vss cparasitic c=10f
xwgq9 gq9 vss cparasitic c=10f
xwgq10 gq10 vss cparasitic c=10f
xwgq11 gq11 vss cparasitic c=10f
xwgq12 gq12 vss cparasitic c=10f
xwgq13 gq13 vss cparasitic c=10f
xwgq14 gq14 vss cparasitic c=10f
xwgq15 gq15 vss cparasitic c=10f
xwgq16 gq16 vss cparasitic c=10f
xwgq17 gq17 vss cparasitic c=10f
xwgq18 gq18 vss cparasitic c=10f
xwgq19 gq19 vss cparasitic c=10f
xwgq20 gq20 vss cparasitic c=10f
xwgq21 gq21 vss cparasitic c=10f
xwgq22 gq22 vss cparasitic c=10f
xwgq23 gq23 vss cparasitic c=10f
xwgq24 gq24 vss cparasitic c=10f
xwgq25 gq25 vss cparasitic c=10f
xwgq26 gq26 vss cparasitic c=10f
xwgq27 gq27 vss cparasitic c=10f
xwgq28 gq28 vss cparasitic c=10f
xwgq29 gq29 vss cparasitic c=10f
xwgq30 gq30 vss cparasitic c=10f
xwgq31 gq31 vss cparasitic c=10f
xwgq32 gq32 vss cparasitic c=10f
xwgq33 gq33 vss cparasitic c=10f
xwgq34 gq34 vss cparasitic c=10f
xwgq35 gq35 vss cparasitic c=10f
xwgq36 gq36 vss cparasitic c=10f
xwgq37 gq37 vss cparasitic c=10f
xwgq38 gq38 vss cparasitic c=10f
xwgq39 gq39 vss cparasitic c=10f

* Each line is driven in proportion to the switch width on it (x2 per half
* unit up to x16 for the four units of bit 3), so that every unit sees the same
* gate impedance. At one common size the gates of the larger groups follow
* their sources through Cgs at 19.5 GHz, and bit 3 came out 0.4 dB weak.

* I array
* bit 0, half units
xt0 gi0 g0 vdd vss sg13g2_buf_2
xc0 gi1 g0 vdd vss sg13g2_inv_2
xt1 gi2 g1 vdd vss sg13g2_buf_2
xc1 gi3 g1 vdd vss sg13g2_inv_2
xt2 gi4 g2 vdd vss sg13g2_buf_2
xc2 gi5 g2 vdd vss sg13g2_inv_2
xt3 gi6 g3 vdd vss sg13g2_buf_2
xc3 gi7 g3 vdd vss sg13g2_inv_2
* bit 1
xt4 gi8 g4 vdd vss sg13g2_buf_4
xc4 gi9 g4 vdd vss sg13g2_inv_4
xt5 gi10 g5 vdd vss sg13g2_buf_4
xc5 gi11 g5 vdd vss sg13g2_inv_4
xt6 gi12 g6 vdd vss sg13g2_buf_4
xc6 gi13 g6 vdd vss sg13g2_inv_4
xt7 gi14 g7 vdd vss sg13g2_buf_4
xc7 gi15 g7 vdd vss sg13g2_inv_4
* bit 2
xt8 gi16 g8 vdd vss sg13g2_buf_8
xc8 gi17 g8 vdd vss sg13g2_inv_8
xt9 gi18 g9 vdd vss sg13g2_buf_8
xc9 gi19 g9 vdd vss sg13g2_inv_8
xt10 gi20 g10 vdd vss sg13g2_buf_8
xc10 gi21 g10 vdd vss sg13g2_inv_8
xt11 gi22 g11 vdd vss sg13g2_buf_8
xc11 gi23 g11 vdd vss sg13g2_inv_8
* bit 3
xt12 gi24 g12 vdd vss sg13g2_buf_16
xc12 gi25 g12 vdd vss sg13g2_inv_16
xt13 gi26 g13 vdd vss sg13g2_buf_16
xc13 gi27 g13 vdd vss sg13g2_inv_16
xt14 gi28 g14 vdd vss sg13g2_buf_16
xc14 gi29 g14 vdd vss sg13g2_inv_16
xt15 gi30 g15 vdd vss sg13g2_buf_16
xc15 gi31 g15 vdd vss sg13g2_inv_16
* reference
xt16 gi32 g16 vdd vss sg13g2_buf_8
xc16 gi33 g16 vdd vss sg13g2_inv_8
xt17 gi34 g17 vdd vss sg13g2_buf_8
xc17 gi35 g17 vdd vss sg13g2_inv_8
xt18 gi36 g18 vdd vss sg13g2_buf_8
xc18 gi37 g18 vdd vss sg13g2_inv_8
xt19 gi38 g19 vdd vss sg13g2_buf_8
xc19 gi39 g19 vdd vss sg13g2_inv_8

* Q array
* bit 0, half units
xt20 gq0 g20 vdd vss sg13g2_buf_2
xc20 gq1 g20 vdd vss sg13g2_inv_2
xt21 gq2 g21 vdd vss sg13g2_buf_2
xc21 gq3 g21 vdd vss sg13g2_inv_2
xt22 gq4 g22 vdd vss sg13g2_buf_2
xc22 gq5 g22 vdd vss sg13g2_inv_2
xt23 gq6 g23 vdd vss sg13g2_buf_2
xc23 gq7 g23 vdd vss sg13g2_inv_2
* bit 1
xt24 gq8 g24 vdd vss sg13g2_buf_4
xc24 gq9 g24 vdd vss sg13g2_inv_4
xt25 gq10 g25 vdd vss sg13g2_buf_4
xc25 gq11 g25 vdd vss sg13g2_inv_4
xt26 gq12 g26 vdd vss sg13g2_buf_4
xc26 gq13 g26 vdd vss sg13g2_inv_4
xt27 gq14 g27 vdd vss sg13g2_buf_4
xc27 gq15 g27 vdd vss sg13g2_inv_4
* bit 2
xt28 gq16 g28 vdd vss sg13g2_buf_8
xc28 gq17 g28 vdd vss sg13g2_inv_8
xt29 gq18 g29 vdd vss sg13g2_buf_8
xc29 gq19 g29 vdd vss sg13g2_inv_8
xt30 gq20 g30 vdd vss sg13g2_buf_8
xc30 gq21 g30 vdd vss sg13g2_inv_8
xt31 gq22 g31 vdd vss sg13g2_buf_8
xc31 gq23 g31 vdd vss sg13g2_inv_8
* bit 3
xt32 gq24 g32 vdd vss sg13g2_buf_16
xc32 gq25 g32 vdd vss sg13g2_inv_16
xt33 gq26 g33 vdd vss sg13g2_buf_16
xc33 gq27 g33 vdd vss sg13g2_inv_16
xt34 gq28 g34 vdd vss sg13g2_buf_16
xc34 gq29 g34 vdd vss sg13g2_inv_16
xt35 gq30 g35 vdd vss sg13g2_buf_16
xc35 gq31 g35 vdd vss sg13g2_inv_16
* reference
xt36 gq32 g36 vdd vss sg13g2_buf_8
xc36 gq33 g36 vdd vss sg13g2_inv_8
xt37 gq34 g37 vdd vss sg13g2_buf_8
xc37 gq35 g37 vdd vss sg13g2_inv_8
xt38 gq36 g38 vdd vss sg13g2_buf_8
xc38 gq37 g38 vdd vss sg13g2_inv_8
xt39 gq38 g39 vdd vss sg13g2_buf_8
xc39 gq39 g39 vdd vss sg13g2_inv_8

* detector enable
* The smallest buffer: it drives about 5 fF of the detector's en gates and the
* route, and the detector takes about 100 ns to start, so its edge is not critical.
xen det_en test vdd vss sg13g2_buf_1
xwen det_en vss cparasitic c=20f ; route from the driver row along the array to the detector
.ends drivers
