.subckt detector inp inn vdet out ref vdd vss
* tail bias from the bias block's pmos mirror
xp0 vb vdet vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; gm/ID 10, 2.7 A/m: 27 uA, two fingers of the bias mirror
xd0 vb vb vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; gm/ID 15, 3.4 A/m: 6.7 uA per 2 um finger of every tail
* The tail drains kick vb through their gate-drain capacitance. A large cap
* keeps that kick under 0.01% of a reading within the 1.5 ns settling time.
xcb vb vss cap_cmim w=30u l=30u

* input common mode for the replica gates, and matching gate feeds for the pair
* A word change puts a common-mode glitch of about 10 mV on inp and inn. The
* pair and the replica gates see it through the same R and C (cm carries two
* gates, two caps and two resistors in parallel), so it does not reach sig - rep.
xrsp inp cm vss rppd w=0.5u l=2.5u ; 1.3 kohm, R(C + Cgs) about 0.15 ns
xrsn inn cm vss rppd w=0.5u l=2.5u
xcsp inp cm cap_cmim w=8.2u l=8.2u ; 100 fF, 0.8 of the rf reaches the gate
xcsn inn cm cap_cmim w=8.2u l=8.2u
xrgp inp gp vss rppd w=0.5u l=2.5u
xrgn inn gn vss rppd w=0.5u l=2.5u
xcgp inp gp cap_cmim w=8.2u l=8.2u
xcgn inn gn cap_cmim w=8.2u l=8.2u

* square-law pair and its replica on one tail
* The tail current is fixed, so the current that the signal pair rectifies is
* taken from the replica and appears twice in sig - rep.
xsp s1 gp s vss sg13_lv_nmos w=12u l=0.13u ng=6 ; gm/ID 17, 3.4 A/m: 41 uA, fixed by the tail
xsn s1 gn s vss sg13_lv_nmos w=12u l=0.13u ng=6 ; gm/ID 17, as xsp
xsrp s2 cm s vss sg13_lv_nmos w=12u l=0.13u ng=6 ; replica of xsp
xsrn s2 cm s vss sg13_lv_nmos w=12u l=0.13u ng=6 ; replica of xsn
xst s vb vss vss sg13_lv_nmos w=48u l=0.5u ng=24 ; gm/ID 15, 3.4 A/m: 164 uA
* cascode gates at vdd keep the pair's drains about 0.15 V above its sources
xsc sig vdd s1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gm/ID 10, 21 A/m: 82 uA, hides the pair's drain capacitance
xsrc rep vdd s2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; replica of xsc
xrs vdd sig vss rppd w=0.5u l=10u ; 5.2 kohm, 0.43 V drop at tt
xrsr vdd rep vss rppd w=0.5u l=10u ; replica of xrs

* dc gain stage 1
xa1p c1n sig t1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gm/ID 12, 12 A/m: 48 uA, low vgs for the tail under sig
xa1n c1p rep t1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gm/ID 12, as xa1p
xk1p a1n vdd c1n vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gm/ID 12, cascode against the Miller load on sig
xk1n a1p vdd c1p vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gm/ID 12, as xk1p
xt1 t1 vb vss vss sg13_lv_nmos w=32u l=0.5u ng=16 ; gm/ID 15: 95 uA
xr1p vdd a1p vss rppd w=0.5u l=8.5u ; 4.4 kohm
xr1n vdd a1n vss rppd w=0.5u l=8.5u ; 4.4 kohm

* dc gain stage 2
xa2p c2n a1p t2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ; gm/ID 10.5, 17 A/m: 100 uA
xa2n c2p a1n t2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ; gm/ID 10.5, as xa2p
xk2p a2n vdd c2n vss sg13_lv_nmos w=6u l=0.13u ng=3 ; gm/ID 10.5, cascode
xk2n a2p vdd c2p vss sg13_lv_nmos w=6u l=0.13u ng=3 ; gm/ID 10.5, cascode
xt2 t2 vb vss vss sg13_lv_nmos w=60u l=0.5u ng=30 ; gm/ID 15: 200 uA
xr2p vdd a2p vss rppd w=0.5u l=4.4u ; 2.3 kohm
xr2n vdd a2n vss rppd w=0.5u l=4.4u ; 2.3 kohm

* dc gain stage 3
xa3p c3n a2p t3 vss sg13_lv_nmos w=6u l=0.13u ng=3 ; gm/ID 10.5, 17 A/m: 100 uA
xa3n c3p a2n t3 vss sg13_lv_nmos w=6u l=0.13u ng=3 ; gm/ID 10.5, as xa3p
xk3p a3n vdd c3n vss sg13_lv_nmos w=6u l=0.13u ng=3 ; gm/ID 10.5, cascode
xk3n a3p vdd c3p vss sg13_lv_nmos w=6u l=0.13u ng=3 ; gm/ID 10.5, cascode
xt3 t3 vb vss vss sg13_lv_nmos w=60u l=0.5u ng=30 ; gm/ID 15: 200 uA
xr3p vdd a3p vss rppd w=0.5u l=4.4u ; 2.3 kohm
xr3n vdd a3n vss rppd w=0.5u l=4.4u ; 2.3 kohm

* dc gain stage 4 and filter
xa4p c4n a3p t4 vss sg13_lv_nmos w=10u l=0.13u ng=5 ; gm/ID 11, 15 A/m: 154 uA into the output load
xa4n c4p a3n t4 vss sg13_lv_nmos w=10u l=0.13u ng=5 ; gm/ID 11, as xa4p
xk4p out vdd c4n vss sg13_lv_nmos w=10u l=0.13u ng=5 ; gm/ID 11, cascode
xk4n ref vdd c4p vss sg13_lv_nmos w=10u l=0.13u ng=5 ; gm/ID 11, cascode
xt4 t4 vb vss vss sg13_lv_nmos w=92u l=0.5u ng=46 ; gm/ID 15: 307 uA
xr4p vdd ref vss rppd w=0.5u l=3.1u ; 1.6 kohm
xr4n vdd out vss rppd w=0.5u l=3.1u ; 1.6 kohm
xcf out ref cap_cmim w=1.2u l=1.2u

* wires
xwip inp vss cparasitic c=5f
xwin inn vss cparasitic c=5f
xws1 s1 vss cparasitic c=2f
xws2 s2 vss cparasitic c=2f
xwsig sig vss cparasitic c=3f
xwrep rep vss cparasitic c=3f
xwa1p a1p vss cparasitic c=3f
xwa1n a1n vss cparasitic c=3f
xwa2p a2p vss cparasitic c=3f
xwa2n a2n vss cparasitic c=3f
xwa3p a3p vss cparasitic c=3f
xwa3n a3n vss cparasitic c=3f
xwout out vss cparasitic c=5f
xwref ref vss cparasitic c=5f
.ends detector
