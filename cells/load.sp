.subckt load outp outn rfout_p rfout_n vdd

* tank inductors, which also carry the outputs' dc
* 0.25 nH with its 60 GHz self-resonance looks like 0.28 nH at 19.5 GHz and
* tunes out about 235 fF a side (arrays, detector, couplings, wires)
xlp outp vdd inductor l=0.25n q=17
xln outn vdd inductor l=0.25n q=17

* the port is the real part; this sets it with the port open
* 4.95 kohm differential at tt, 4.46 kohm with fast rppd at -40 C
xrd outp outn vdd rppd w=1u l=19u

* output coupling, 2 pF
* the bottom plate goes to the 50 ohm side, where its substrate load matters least
xcp outp rfout_p cap_cmim w=36.5u l=36.5u
xcn outn rfout_n cap_cmim w=36.5u l=36.5u

* hold rfout at vdd when the port is open
xbp rfout_p vdd vdd rppd w=0.5u l=38u
xbn rfout_n vdd vdd rppd w=0.5u l=38u
.ends load
