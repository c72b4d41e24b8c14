* a small netlist in the form Magic extracts, written for tests/test_wiring.py
.subckt vga_core dip din dqp dqn outp outn vss
X0 outp g dip vss sg13_lv_nmos w=1.3u l=0.13u
Cw0 outp vss 10f
Cw1 outn vss 9.5f
Cw2 dip dqp 1.2e-15
Cw3 din dqn 0.8f
Cw4 dip outp 3f
Cw5 dip outn 2.5f
Cw6 dip vss 5f
Cw7 din vss 5f
Cw8 dqp vss 6f
Cw9 dqn vss 6.2f
.ends vga_core
