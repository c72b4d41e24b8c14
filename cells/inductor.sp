* lumped spiral inductor
* The kit has no inductor model. The spiral is a series L and R, with R set
* by q at 19.5 GHz, and an interwinding capacitance that puts its self
* resonance at srf. The QAF takes q=21 for its 0.57 nH input match and q=17
* for its 1.2 and 1.4 nH gate resonators.
.subckt inductor a b l=1n q=17 srf=60g
l1 a mid {l}
r1 mid b {2*3.14159265*19.5e9*l/q}
c1 a b {1/((2*3.14159265*srf)**2*l)}
.ends inductor
