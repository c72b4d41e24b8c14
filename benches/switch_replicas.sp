* One replica of an on switch of each kind, outside the array: kind k is the
* switch on gate line 4h+k of a group h (0 dp to outp, 1 dp to outn, 2 dn to
* outn, 3 dn to outp), xr<array><k>. Sources copy its terminal voltages, so it
* reads the VDS and VDSsat of every conducting switch of that kind, since all of
* them share the same two nets and an on gate at the supply. The extracted
* array's devices carry no names that a deck could probe.
.subckt switch_replicas outp outn dip din dqp dqn on
erp rp 0 outp 0 1
ern rn 0 outn 0 1
erip rip 0 dip 0 1
erin rin 0 din 0 1
erqp rqp 0 dqp 0 1
erqn rqn 0 dqn 0 1
xri0 rp on rip 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
xri1 rn on rip 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
xri2 rn on rin 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
xri3 rp on rin 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
xrq0 rp on rqp 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
xrq1 rn on rqp 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
xrq2 rn on rqn 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
xrq3 rp on rqn 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
.ends switch_replicas
