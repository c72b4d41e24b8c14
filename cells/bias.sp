.subckt bias vbuf vdet vdd vss
* beta multiplier
* The core runs apart from the buffer reference, on long channels, so that its
* own offsets move the buffer current by about 3% (sigma) and the reference
* diode's offset no longer goes round the loop.
xn1 nb nb vss vss sg13_lv_nmos w=6u l=4u ng=1 ; 20 uA, 24 um2: 0.8 mV sigma
xn2 vdet nb src vss sg13_lv_nmos w=24u l=4u ng=4 ; four xn1, 0.14 V across xrs at tt
xrs src vss vss rppd w=2u l=52u ; 6.7 kohm: 20 uA, gm of xn1 follows 1/R; 2 um wide against the kit's width spread
xp1 vdet vdet vdd vdd sg13_lv_pmos w=13u l=1u ng=2 ; 20 uA, the density of the detector's 0.5 um mirror: 30 um of it takes 88 uA at tt
xp2 nb vdet vdd vdd sg13_lv_pmos w=13u l=1u ng=2 ; copy of xp1, 13 um2: 0.6 mV sigma

* buffer reference
* The buffers' current follows the offset of this diode at gm/ID 8 to 10, so it
* takes most of the bias budget for area. Three instances, because the kit
* draws the length spread once an instance and that part does not shrink with
* area.
* Most of the reference comes through xrb rather than from the core. The core's
* current goes as 1/(mu R^2) and is twice as high at ss_hot_fastrc as at
* ss_cold, while the path's gain now rests on the 50 ohm port, not on an rppd
* load. xrb's current follows the supply rather than the corner (120 to 145 uA
* at 1.14 V, 206 uA at ff_cold), which lowers the buffer current where the
* headroom is least and raises it where the gain is.
xp3 vbuf vdet vdd vdd sg13_lv_pmos w=50u l=1u ng=8 ; 3.8 xp1: 79 uA at tt, 57 at ss_cold, 115 at ss_hot_fastrc
xrb vdd vbuf vdd rppd w=2u l=25u ; 3.3 kohm: 163 uA at tt; 2 um wide against the kit's width spread
xm1 vbuf vbuf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; about 80 uA at tt (40 A/m), the buffers' finger
xm1b vbuf vbuf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 80 uA
xm1c vbuf vbuf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 80 uA: 242 uA in 6 um, 8.3:1 into each buffer device

* decoupling
xcp vdd vdet cap_cmim w=15u l=15u
xcn vbuf vss cap_cmim w=20u l=20u

* start-up
* kick sits near vdd while nb is dead, and xs3 then pours current from the
* xp1 diode into xn1. Once nb is up xs2 pulls kick to ground and xs3 is off
* with its gate about 0.5 V below its source.
xs1 kick vss vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 ; gm/ID 2, weak pull-up of about 2 uA
xs2 kick nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; sinks tens of uA against xs1
xs3 vdet kick nb vss sg13_lv_nmos w=1u l=0.13u ng=1 ; kick device, off in the conducting state

* wires
xwbuf vbuf vss cparasitic c=10f
xwdet vdet vss cparasitic c=10f
xwnb nb vss cparasitic c=5f
.ends bias
