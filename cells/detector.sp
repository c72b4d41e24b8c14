.subckt detector inp inn vdet en out ref vdd vss
* vdet is not used: the detector runs on its own ptat core, and the port stays
* so that the top level does not change

* enable
* Low in mission mode: every bias node is pulled to its rail and the start-up
* is held off, so no stage draws current and out and ref sit at vdd through the
* pair's loads.
xi1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xo1 np en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; mirror gates to vdd
xo2 qb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; core bases to ground
xo3 vr enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; rf tails off
xo4 sense en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; start-up held off
xo5 vb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pair tail off

* ptat core
* The pmos mirror forces equal currents into xq1 and xq2, so xrp carries the
* difference of their vbe, Ut ln 8, and the core current is Ut ln 8 / xrp.
* xq2's collector sits a pmos vgs below vdd while its base is one vbe up, so
* its base-collector junction is forward by up to about 0.3 V at ss, -40 C,
* where it still carries no current of note.
xq1 qb qb vss vss npn13G2 Nx=1 ; unit diode
xq2 np qb ep vss npn13G2 Nx=8 ; eight units: delta vbe Ut ln 8, 54 mV at tt
xrp ep vss vss rppd w=2u l=20.4u ; 2.69 kohm: 20 uA at tt
xp1 qb np vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ; 20 uA, long against the drain voltage difference to xp2
xp2 np np vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ; copy of xp1

* start-up
* The start-up senses the core's current, not a voltage on it: a mirror copy
* feeds sense against a weak sink, and while the copy carries less than the
* sink, xs3 pours current into the diode. A start-up that watched qb let go at
* an nmos threshold, below the npn's conduction, and left the core dead at ss,
* -40 C.
xs1 sense np vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ; copy of xp1: 14 to 28 uA once the core runs
xs2 sense en vss vss sg13_lv_nmos w=0.3u l=10u ng=1 ; weak sink of a few uA, off with en low
xs3 qb sense vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; kick device of some tens of uA, off once sense is up; a short one poured mA into the diode and stopped ngspice at 85 C

* tail references
xp3 vr np vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; four xp1: 80 uA
xd1 vr vr ns vss sg13_lv_nmos w=40u l=1u ng=20 ; 2 A/m, unit of the rf tails
xcvr vr ns cap_cmim w=10u l=10u
* The rf tails and their diode share one source switch. Off, it stacks with the
* tails and cuts their leakage, about 16 uA at ff, 85 C without it; on, it
* drops the same few millivolts under the diode as under the tails.
xsw ns en vss vss sg13_lv_nmos w=400u l=0.13u ng=100 ; about 1.7 ohm: 9 mV at ff, 85 C
* The pair's tail comes from vdd through a resistor, not from the ptat core, so
* that it does not fall at -40 C: the pair then compresses less at -40 C and has
* the higher gm/I at 85 C, where the floor is smallest.
xp4 nvb enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; switch, off with en low
xrb nvb vb vss rppd w=1u l=52u ; 15 kohm: 43 uA at tt
xd0 vb vb vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; 5 A/m, unit of the pair tail
xcvb vb vss cap_cmim w=10u l=10u

* input load held between on and off
* Off, the first stage's bases lose the emitter's ac ground and load outp and
* outn with about 14 fF less. These gates then sit on an inverted channel tied
* to en, which adds that back; on, en is at vdd and they are depleted.
xcip en inp en vss sg13_lv_nmos w=3u l=0.5u ng=2 ; 1.5 um2, long against overlap, which stays on
xcin en inn en vss sg13_lv_nmos w=3u l=0.5u ng=2

* rf stage 1
* The bases take outp and outn directly, which sit at vdd through the load's
* inductors, and so does the base current.
* 1/gm is xrp / (50 ln 8), 26 ohm at tt; xe1 is three times that.
xq1p d1n inp e1p vss npn13G2 Nx=2 ; 1 mA, 50 core units; two emitters for headroom at ss, -40 C
xq1n d1p inn e1n vss npn13G2 Nx=2
xe1p e1p t1 vss rppd w=3u l=0.63u ; 78 ohm
xe1n e1n t1 vss rppd w=3u l=0.63u
* Each side is a tuned-input, tuned-output stage, and wherever its tail is an
* ac ground for the common mode, the base-collector capacitance gives outp and
* outn a negative common-mode conductance. xlt lifts the tail's common-mode
* impedance at 19.5 GHz and carries no differential current.
xlt t1 t1d inductor l=1.5n q=17 ; input common-mode conductance positive from 15 to 25 GHz at every corner; 1 nH only just
xt1 t1d vr ns vss sg13_lv_nmos w=1000u l=1u ng=500 ; 25 xd1: 2 mA
xl1p d1p vdd inductor l=1.8n q=17 ; centre-tapped at vdd, tunes the stage 2 bases; 2.2 nH spread the gain 0.8 dB more over the npn corners
xl1n d1n vdd inductor l=1.8n q=17
xr1p d1p vdd vss rppd w=1u l=3.5u ; 1 kohm, loaded Q about 3 for the gain the floor needs
xr1n d1n vdd vss rppd w=1u l=3.5u

* rf stage 2, into the pair gates
* 1/gm is xrp / (40 ln 8), 32 ohm at tt; xe2 is three times that.
xq2p gn d1p e2p vss npn13G2 Nx=2 ; 0.8 mA, 40 core units; two emitters for headroom
xq2n gp d1n e2n vss npn13G2 Nx=2
xe2p e2p t2 vss rppd w=3u l=0.85u ; 97 ohm
xe2n e2n t2 vss rppd w=3u l=0.85u
xt2 t2 vr ns vss sg13_lv_nmos w=800u l=1u ng=400 ; twenty xd1: 1.6 mA
xl2p gp vdd inductor l=0.94n q=17 ; centre-tapped at vdd, tunes the pair gates (44 fF each)
xl2n gn vdd inductor l=0.94n q=17
xr2p gp vdd vss rppd w=2u l=3.4u ; 500 ohm, loaded Q about 3
xr2n gn vdd vss rppd w=2u l=3.4u

* square-law pair and replica on one tail
* The replica gates sit at vdd like the pair gates, whose dc comes through the
* tank inductors. The replica takes four times the pair's current, so that the
* pair's share of the tail moves less at the largest reading (twice gave -7% of
* square law at 146 mV on the gates at tt, four times -3%), and its loads are a
* quarter of the pair's, so that the tail's own noise cancels between out and ref.
xsp sig gp s vss sg13_lv_nmos w=10.8u l=0.72u ng=3 ; 7.8 um2 against flicker; long, so that its law expands where short ones compress
xsn sig gn s vss sg13_lv_nmos w=10.8u l=0.72u ng=3 ; as xsp
xsrp rep vdd s vss sg13_lv_nmos w=43.2u l=0.72u ng=12 ; four xsp
xsrn rep vdd s vss sg13_lv_nmos w=43.2u l=0.72u ng=12 ; four xsn
xts s vb vss vss sg13_lv_nmos w=28u l=0.5u ng=14 ; 3.5 xd0: about 0.19 mA at tt, 19 uA in each pair device
xrls sig vdd vss rppd w=1u l=11.1u ; 3 kohm, 0.11 V drop at tt
xrlr1 rep vdd vss rppd w=1u l=5.55u ; 1.5 kohm, two in parallel for four times the current
xrlr2 rep vdd vss rppd w=1u l=5.55u

* outputs
* No filter capacitor: with 3 kohm loads the route's own capacitance sets the
* settling, and the readings are averaged over whole periods.
xfo rep out vss rppd w=1u l=2u ; 580 ohm
xfr sig ref vss rppd w=1u l=2u

* wires
xwd1p d1p vss cparasitic c=3f
xwd1n d1n vss cparasitic c=3f
xwgp gp vss cparasitic c=5f
xwgn gn vss cparasitic c=5f
xwsig sig vss cparasitic c=3f
xwrep rep vss cparasitic c=3f
xwout out vss cparasitic c=5f
xwref ref vss cparasitic c=5f
.ends detector
