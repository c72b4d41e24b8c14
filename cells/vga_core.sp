.subckt steering_unit dp dn outp outn a an b bn vss w=2.6u ng=2
* gm/ID 8, 40 A/m: 105 uA in 2.6 um (1.3 um in a half unit)
* The width sets the buffer headroom, since the steering node sits one switch
* VGS below the gate line. The drain terminal is the inner diffusion of the two
* fingers, so it goes on the steering node, which then sees half the junction.
xa dp a outp vss sg13_lv_nmos w={w} l=0.13u ng={ng}
xc dp an outn vss sg13_lv_nmos w={w} l=0.13u ng={ng}
xb dn b outn vss sg13_lv_nmos w={w} l=0.13u ng={ng}
xd dn bn outp vss sg13_lv_nmos w={w} l=0.13u ng={ng}
.ends steering_unit

.subckt vga_core dip din dqp dqn outp outn gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gi16 gi17 gi18 gi19 gi20 gi21 gi22 gi23 gi24 gi25 gi26 gi27 gi28 gi29 gi30 gi31 gi32 gi33 gi34 gi35 gi36 gi37 gi38 gi39 gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 gq16 gq17 gq18 gq19 gq20 gq21 gq22 gq23 gq24 gq25 gq26 gq27 gq28 gq29 gq30 gq31 gq32 gq33 gq34 gq35 gq36 gq37 gq38 gq39 vss

* The drawn block (layout/vga_core.py) gives the wiring: the benches simulate
* its extracted netlist.

* I array
* bit 0, two half units
xi0 dip din outp outn gi0 gi1 gi2 gi3 vss steering_unit w=1.3u ng=1
xi1 dip din outp outn gi4 gi5 gi6 gi7 vss steering_unit w=1.3u ng=1
* bit 1
xi2 dip din outp outn gi8 gi9 gi10 gi11 vss steering_unit
xi3 dip din outp outn gi12 gi13 gi14 gi15 vss steering_unit
* bit 2
xi4 dip din outp outn gi16 gi17 gi18 gi19 vss steering_unit
xi5 dip din outp outn gi16 gi17 gi18 gi19 vss steering_unit
xi6 dip din outp outn gi20 gi21 gi22 gi23 vss steering_unit
xi7 dip din outp outn gi20 gi21 gi22 gi23 vss steering_unit
* bit 3
xi8 dip din outp outn gi24 gi25 gi26 gi27 vss steering_unit
xi9 dip din outp outn gi24 gi25 gi26 gi27 vss steering_unit
xi10 dip din outp outn gi24 gi25 gi26 gi27 vss steering_unit
xi11 dip din outp outn gi24 gi25 gi26 gi27 vss steering_unit
xi12 dip din outp outn gi28 gi29 gi30 gi31 vss steering_unit
xi13 dip din outp outn gi28 gi29 gi30 gi31 vss steering_unit
xi14 dip din outp outn gi28 gi29 gi30 gi31 vss steering_unit
xi15 dip din outp outn gi28 gi29 gi30 gi31 vss steering_unit
* reference
xi16 dip din outp outn gi32 gi33 gi34 gi35 vss steering_unit
xi17 dip din outp outn gi32 gi33 gi34 gi35 vss steering_unit
xi18 dip din outp outn gi36 gi37 gi38 gi39 vss steering_unit
xi19 dip din outp outn gi36 gi37 gi38 gi39 vss steering_unit

* Q array
* bit 0, two half units
xq0 dqp dqn outp outn gq0 gq1 gq2 gq3 vss steering_unit w=1.3u ng=1
xq1 dqp dqn outp outn gq4 gq5 gq6 gq7 vss steering_unit w=1.3u ng=1
* bit 1
xq2 dqp dqn outp outn gq8 gq9 gq10 gq11 vss steering_unit
xq3 dqp dqn outp outn gq12 gq13 gq14 gq15 vss steering_unit
* bit 2
xq4 dqp dqn outp outn gq16 gq17 gq18 gq19 vss steering_unit
xq5 dqp dqn outp outn gq16 gq17 gq18 gq19 vss steering_unit
xq6 dqp dqn outp outn gq20 gq21 gq22 gq23 vss steering_unit
xq7 dqp dqn outp outn gq20 gq21 gq22 gq23 vss steering_unit
* bit 3
xq8 dqp dqn outp outn gq24 gq25 gq26 gq27 vss steering_unit
xq9 dqp dqn outp outn gq24 gq25 gq26 gq27 vss steering_unit
xq10 dqp dqn outp outn gq24 gq25 gq26 gq27 vss steering_unit
xq11 dqp dqn outp outn gq24 gq25 gq26 gq27 vss steering_unit
xq12 dqp dqn outp outn gq28 gq29 gq30 gq31 vss steering_unit
xq13 dqp dqn outp outn gq28 gq29 gq30 gq31 vss steering_unit
xq14 dqp dqn outp outn gq28 gq29 gq30 gq31 vss steering_unit
xq15 dqp dqn outp outn gq28 gq29 gq30 gq31 vss steering_unit
* reference
xq16 dqp dqn outp outn gq32 gq33 gq34 gq35 vss steering_unit
xq17 dqp dqn outp outn gq32 gq33 gq34 gq35 vss steering_unit
xq18 dqp dqn outp outn gq36 gq37 gq38 gq39 vss steering_unit
xq19 dqp dqn outp outn gq36 gq37 gq38 gq39 vss steering_unit
.ends vga_core
