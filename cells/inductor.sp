* lumped spiral inductor, series loss fitted at 19.5 GHz
* The kit has no inductor model, so the spiral is a series L and R with R
* set by Q at 19.5 GHz, and an interwinding capacitance that puts the self
* resonance at srf. The QAF uses q=21 for the input match and q=17 for the
* gate resonators, the lower Q of the narrower, longer spirals.
.subckt inductor a b l=1n q=17 srf=60g
l1 a mid {l}
r1 mid b {2*3.14159265*19.5e9*l/q}
c1 a b {1/((2*3.14159265*srf)**2*l)}
.ends inductor
