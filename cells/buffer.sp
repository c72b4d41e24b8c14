* common-source buffer, one pseudo-differential pair
.subckt buffer gp gn dp dn vss

* gm/ID 8, 40.7 A/m: 2 mA in 50 um, gm 16 mS, fT 38 GHz
xmp dp gp vss vss sg13_lv_nmos w=50u l=0.13u ng=25
xmn dn gn vss vss sg13_lv_nmos w=50u l=0.13u ng=25

* gate feeds and drain runs to the steering arrays
xcgp gp vss cparasitic c=5f
xcgn gn vss cparasitic c=5f
xcdp dp vss cparasitic c=15f
xcdn dn vss cparasitic c=15f
.ends buffer
