* a small netlist in the form Magic extracts, written for tests/test_fingers.py
.subckt vga_core dip outp outn g1 g2 vss
X0 outp g1 dip vss sg13_lv_nmos ad=0.442p pd=3.28u as=0.247p ps=1.68u w=1.3u l=0.13u pre_layout=0
X1 dip g1 outp vss sg13_lv_nmos ad=0.247p pd=1.68u as=0.442p ps=3.28u w=1.3u l=0.13u pre_layout=0
X2 outn g2 dip vss sg13_lv_nmos ad=0.442p pd=3.28u as=0.247p ps=1.68u w=1.3u l=0.13u pre_layout=0
X3 outp g1 dip vss sg13_lv_nmos ad=0.442p pd=3.28u as=0.247p ps=1.68u w=1.3u l=0.13u pre_layout=0
X4 outp g1 dip vss sg13_lv_nmos ad=0.442p pd=3.28u as=0.247p ps=1.68u w=1.3u l=0.13u pre_layout=0
Cw0 outp vss 10f
.ends vga_core
