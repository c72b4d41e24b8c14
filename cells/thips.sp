* the supply net is vdda inside: ngspice takes a node of an instance line with more than 100 nodes
* for the .param of the same name, and the drivers' line has 124
.subckt thips rfin_p rfin_n rfout_p rfout_n
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27
+ g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39
+ det_out det_ref test vdda vss

xqaf rfin_p rfin_n ip in qp qn vbuf vss qaf
xbuffer_i ip in dip din vss buffer
xbuffer_q qp qn dqp dqn vss buffer
xcore dip din dqp dqn outp outn
+ gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gi16 gi17 gi18 gi19 gi20 gi21
+ gi22 gi23 gi24 gi25 gi26 gi27 gi28 gi29 gi30 gi31 gi32 gi33 gi34 gi35 gi36 gi37 gi38 gi39
+ gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 gq16 gq17 gq18 gq19 gq20 gq21
+ gq22 gq23 gq24 gq25 gq26 gq27 gq28 gq29 gq30 gq31 gq32 gq33 gq34 gq35 gq36 gq37 gq38 gq39
+ vss vga_core
xload outp outn rfout_p rfout_n vdda load
xbias vbuf vdet vdda vss bias
xdetector outp outn vdet det_en det_out det_ref vdda vss detector
xdrivers g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27
+ g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 test
+ gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gi16 gi17 gi18 gi19 gi20 gi21
+ gi22 gi23 gi24 gi25 gi26 gi27 gi28 gi29 gi30 gi31 gi32 gi33 gi34 gi35 gi36 gi37 gi38 gi39
+ gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 gq16 gq17 gq18 gq19 gq20 gq21
+ gq22 gq23 gq24 gq25 gq26 gq27 gq28 gq29 gq30 gq31 gq32 gq33 gq34 gq35 gq36 gq37 gq38 gq39
+ det_en vdda vss drivers
.ends thips
