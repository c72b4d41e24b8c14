* quadrature all-pass filter
.subckt qaf inp inn ip in qp qn vbuf vss

* input coupling, 1.0 pF
xccp inp vp cap_cmim w=25.85u l=25.85u
xccn inn vn cap_cmim w=25.85u l=25.85u

* input match with the coupling caps
xlm vp vn inductor l=0.565n q=21

* I section, 248 ohm and 96 fF, wRC = 2.9
* Two lattices at wRC about x and 1/x hold their phase difference against
* the 0.61 to 1.49 spread of rsil times cmim. The gate loss of the buffers
* adds to each denominator, so the pair sits at 2.9 and 0.54 rather than at
* 2.41 and 0.41, set for the least quadrature and balance error over the
* corners.
xrip vp ip vss rsil w=1u l=34.8u
xrin vn in vss rsil w=1u l=34.8u
xcip vn ip cap_cmim w=7.95u l=7.95u
xcin vp in cap_cmim w=7.95u l=7.95u

* Q section, 107 ohm and 41 fF, wRC = 0.54
xrqp vp qp vss rsil w=1u l=14.35u
xrqn vn qn vss rsil w=1u l=14.35u
xcqp vn qp cap_cmim w=5.15u l=5.15u
xcqn vp qn cap_cmim w=5.15u l=5.15u

* gate resonators
* Each buffer gate loads its node with about 76 fF, which would turn the
* lattices into low-pass sections. The tanks tune it out near 19.5 GHz.
* Their inductance must hold to a few percent, since 5% moves the quadrature
* by about 2 degrees and the balance by 0.2 dB.
xlri ip in inductor l=1.446n q=17
xlrq qp qn inductor l=1.161n q=17

* bias feeds, 10 kohm, 40 times the I section resistance
xbip vbuf ip vss rppd w=0.5u l=19.2u
xbin vbuf in vss rppd w=0.5u l=19.2u
xbqp vbuf qp vss rppd w=0.5u l=19.2u
xbqn vbuf qn vss rppd w=0.5u l=19.2u

* wire loads
xwp inp vss cparasitic c=10f
xwn inn vss cparasitic c=10f
xwvp vp vss cparasitic c=10f
xwvn vn vss cparasitic c=10f
xwip ip vss cparasitic c=10f
xwin in vss cparasitic c=10f
xwqp qp vss cparasitic c=10f
xwqn qn vss cparasitic c=10f
.ends qaf
