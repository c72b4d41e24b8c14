.subckt detector inp inn vdet en out ref vdd vss

* enable
* Low in mission mode: every bias node is pulled to its rail, so no stage draws
* current and out and ref sit at vdd through the pair's loads.
xi1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xo1 np en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; mirror gates to vdd
xo2 nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; core off
xo3 vr enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; rf tails off
xo4 kick enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; start-up held off against its 1 uA pull-up
xo5 vb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pair tail off

* ptat reference for the rf stages
* Weak-inversion beta multiplier: the core current is n Ut ln(4) over xrp, so the
* npn transconductance I/Ut is set by n ln(4) and xrp. The tank shunts are rppd
* like xrp, and each stage gain then follows a resistor ratio over temperature.
xn1 nb nb vss vss sg13_lv_nmos w=50u l=0.5u ng=10 ; 0.27 A/m: weak inversion at 13 uA
xn2 np nb nr vss sg13_lv_nmos w=200u l=0.5u ng=40 ; four times xn1
xrp nr vss vss rppd w=1u l=18u ; 4.7 kohm: 59 mV of delta vgs gives 13 uA at tt
xq1 np np vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; 1.3 A/m, mirror of the core
xq2 nb np vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 ; copy of xq1
xcp vdd np cap_cmim w=10u l=10u

* start-up
* kick is high while the core is dead, and xk3 then pours current from np into
* nb. Once vr is up xk2 pulls kick to ground. vr, not nb, drives xk2, because
* nb sits only 0.24 to 0.33 V above ground in weak inversion.
xk1 kick vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 ; gm/ID 2, pull-up of about 1 uA
xk2 kick vr vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; sinks tens of uA once vr is up
xk3 np kick nb vss sg13_lv_nmos w=1u l=0.13u ng=1 ; kick device, off in the conducting state

* tail bias of the rf stages
xq3 vr np vdd vdd sg13_lv_pmos w=160u l=0.5u ng=32 ; 16 times xq1: 210 uA, so that vr settles fast after a kick
xd1 vr vr vss vss sg13_lv_nmos w=32u l=0.3u ng=16 ; 6.5 A/m, unit of every rf tail
xcvr vr vss cap_cmim w=10u l=10u

* tail bias of the square-law pair, from the bias block
xpe vdd0 enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; opens the pair's bias, which mirrors the shared vdet
xp0 vb vdet vdd0 vdd sg13_lv_pmos w=30u l=0.5u ng=6 ; at the density of the bias block's vdet mirror: 85 uA at tt
xd0 vb vb vss vss sg13_lv_nmos w=16u l=0.3u ng=8 ; 5.3 A/m, unit of the pair tail
xcb vb vss cap_cmim w=10u l=10u

* rf stage 1
* The bases sit at vdd through xb1, so the input takes no dc from outp and outn
* and loads them with about 11 fF.
xc1p inp b1p cap_cmim w=8u l=8u ; 97 fF
xc1n inn b1n cap_cmim w=8u l=8u
xb1p b1p vdd vss rppd w=0.5u l=3u ; 1.7 kohm, 0.2 ns with the coupling cap
xb1n b1n vdd vss rppd w=0.5u l=3u
xq1p d1n b1p e1p vss npn13G2 Nx=1 ; 0.39 mA, gm 15 mS at tt
xq1n d1p b1n e1n vss npn13G2 Nx=1
xe1p e1p t1 vss rppd w=2u l=0.5u ; 100 ohm degeneration
xe1n e1n t1 vss rppd w=2u l=0.5u
xt1 t1 vr vss vss sg13_lv_nmos w=128u l=0.3u ng=64 ; four xd1: 0.78 mA
xl1p d1p vdd inductor l=3.4n q=17 ; tunes the stage 2 bases near 19 GHz
xl1n d1n vdd inductor l=3.4n q=17
* The shunt is half rsil, so that this stage's cut follows the rise of the path
* gain with the output tank (4.6 dB at ss_hot, 6.1 dB at tt and ss_cold, 7.5 dB
* at ff_cold). rsil runs 33% high at ss_hot and 31% low at ff_cold.
xr1p d1p h1p vss rppd w=2.4u l=1.5u ; 190 ohm
xr1n d1n h1n vss rppd w=2.4u l=1.5u
xs1p h1p vdd vss rsil w=0.5u l=16u ; 235 ohm at tt: 0.42 kohm in all, loaded Q about 1
xs1n h1n vdd vss rsil w=0.5u l=16u

* rf stage 2
xq2p d2n d1p e2p vss npn13G2 Nx=1 ; 0.39 mA
xq2n d2p d1n e2n vss npn13G2 Nx=1
xe2p e2p t2 vss rppd w=2u l=0.5u ; 100 ohm
xe2n e2n t2 vss rppd w=2u l=0.5u
xt2 t2 vr vss vss sg13_lv_nmos w=128u l=0.3u ng=64 ; four xd1: 0.77 mA
xl2p d2p vdd inductor l=2.4n q=17
xl2n d2n vdd inductor l=2.4n q=17
xr2p d2p vdd vss rppd w=0.5u l=1u ; 650 ohm, loaded Q about 2
xr2n d2n vdd vss rppd w=0.5u l=1u

* rf stage 3, into the pair gates
* The pair gate capacitance dominates this tank. Its inductor centres the tank
* between the ss and ff corners, where the gate capacitance differs most.
xq3p gn d2p e3p vss npn13G2 Nx=1 ; 0.75 mA for the largest swing, 0.28 V peak differential
xq3n gp d2n e3n vss npn13G2 Nx=1
xe3p e3p t3 vss rppd w=3.2u l=0.5u ; 62 ohm
xe3n e3n t3 vss rppd w=3.2u l=0.5u
xt3 t3 vr vss vss sg13_lv_nmos w=256u l=0.3u ng=128 ; eight xd1: 1.5 mA
xl3p gp vdd inductor l=0.81n q=17
xl3n gn vdd inductor l=0.81n q=17
xr3p gp vdd vss rppd w=0.5u l=1u ; 650 ohm
xr3n gn vdd vss rppd w=0.5u l=1u

* square-law pair and replica on one tail
* The replica gates sit at vdd like the pair gates, whose dc comes through the
* tank inductors. The current that the pair rectifies is taken from the replica,
* which has twice the pair's width and current, so that its share of the tail
* moves less at the largest reading.
xsp sig gp s vss sg13_lv_nmos w=40u l=0.2u ng=8 ; gm/ID 14, 6 A/m: 0.25 mA at tt
xsn sig gn s vss sg13_lv_nmos w=40u l=0.2u ng=8 ; as xsp
xsrp rep vdd s vss sg13_lv_nmos w=80u l=0.2u ng=16 ; twice xsp
xsrn rep vdd s vss sg13_lv_nmos w=80u l=0.2u ng=16 ; twice xsn
xts s vb vss vss sg13_lv_nmos w=224u l=0.3u ng=112 ; fourteen xd0: 1.4 mA at tt
xrls sig vdd vss rppd w=2u l=3.4u ; 470 ohm, 0.24 V drop at tt
xrlr1 rep vdd vss rppd w=2u l=3.4u ; two copies of xrls for twice the current
xrlr2 rep vdd vss rppd w=2u l=3.4u

* output filter
xfo rep out vss rppd w=1u l=2u ; 580 ohm
xfr sig ref vss rppd w=1u l=2u
xco out vss cap_cmim w=7u l=7u ; 75 fF, 45 ps
xcr ref vss cap_cmim w=7u l=7u

* wires
xwb1p b1p vss cparasitic c=3f
xwb1n b1n vss cparasitic c=3f
xwd1p d1p vss cparasitic c=5f
xwd1n d1n vss cparasitic c=5f
xwh1p h1p vss cparasitic c=2f
xwh1n h1n vss cparasitic c=2f
xwd2p d2p vss cparasitic c=5f
xwd2n d2n vss cparasitic c=5f
xwgp gp vss cparasitic c=5f
xwgn gn vss cparasitic c=5f
xwsig sig vss cparasitic c=3f
xwrep rep vss cparasitic c=3f
xwout out vss cparasitic c=5f
xwref ref vss cparasitic c=5f
.ends detector
