.subckt load outp outn rfout_p rfout_n vdd

* output resistors
* the rppd body goes to vdd because the load has no vss port; both are AC ground
* 66 ohm keeps the drop at 4 mA under 0.3 V with slow rppd at 85 C (73 ohm)
xrp outp vdd vdd rppd w=20u l=4.8u
xrn outn vdd vdd rppd w=20u l=4.8u

* output coupling, 2 pF
* the bottom plate goes to the 50 ohm side, where its substrate load matters least
xcp outp rfout_p cap_cmim w=36.5u l=36.5u
xcn outn rfout_n cap_cmim w=36.5u l=36.5u

* hold rfout at vdd when the port is open
xbp rfout_p vdd vdd rppd w=0.5u l=38u
xbn rfout_n vdd vdd rppd w=0.5u l=38u
.ends load
