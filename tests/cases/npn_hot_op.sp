lone npn13G2 at a fixed bias: the operating point that the detector's hot corners need
* A single transistor with its base and collector held by sources. With the
* kit's self-heating on (selft=1) ngspice's VBIC hands this operating point to
* gmin stepping above about 65 C; with selft=0, or at 27 C, Newton solves it
* directly. tests/test_npn_hot_op.py fills in the kit path, SELFT and TEMP.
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
