.subckt bias vbuf vdet vdd vss
* beta multiplier
xm1 vbuf vbuf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; gm/ID 8, 40 A/m: 80 uA, mirrored 25:1 into each buffer device
xm2 vdet vbuf src vss sg13_lv_nmos w=8u l=0.13u ng=4 ; four xm1 fingers, gm/ID 12.6 at 10 A/m over xrs
xrs src vss vss rppd w=1u l=5.4u ; 1.4 kohm: gm of xm1 about 0.65 mS, so buffer gm follows 1/R
xm3 vdet vdet vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ; gm/ID 10, 2.7 A/m: 80 uA in 30 um
xm4 vbuf vdet vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ; gm/ID 10, copy of xm3

* decoupling
xcp vdd vdet cap_cmim w=15u l=15u
xcn vbuf vss cap_cmim w=20u l=20u

* start-up
* kick sits near vdd while vbuf is dead, and xs3 then pours current from the
* xm3 diode into xm1. Once vbuf is up xs2 pulls kick to ground and xs3 is off
* with its gate 0.6 V below its source.
xs1 kick vss vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 ; gm/ID 2, weak pull-up of about 2 uA
xs2 kick vbuf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half of xm1, sinks up to 40 uA against xs1
xs3 vdet kick vbuf vss sg13_lv_nmos w=1u l=0.13u ng=1 ; kick device, off in the conducting state

* wires
xwbuf vbuf vss cparasitic c=10f
xwdet vdet vss cparasitic c=10f
.ends bias
