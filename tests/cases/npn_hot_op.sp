lone npn13G2 at a fixed bias, its self-heating set by SELFT
* A single transistor with its base and collector held by sources.
* tests/test_npn_hot_op.py fills in the kit path, SELFT and TEMP, and reads
* whether ngspice solves the operating point directly or by gmin stepping.
.lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp TEMP
vc c 0 1.14
vb b 0 0.8
xq c b 0 0 npn13G2 nx=1 selft=SELFT
.control
op
print i(vc)
quit
.endc
.end
