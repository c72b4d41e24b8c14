qaf block bench: quadrature, balance and input match at the buffer drains

.include ../cells/qaf.sp
.include ../cells/buffer.sp
.include ../cells/bias.sp

vsup vdd 0 {vdd}

* 50 ohm ports, in antiphase for the ac run
vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
vp2 inn 0 dc 0 ac 1 180 portnum 2 z0 50

xqaf inp inn ip in qp qn vbuf 0 qaf
xbufi ip in dip din 0 buffer
xbufq qp qn dqp dqn 0 buffer

* the bias block sets vbuf, as in the whole circuit; an ideal current into a
* diode needed a nodeset to start
xbias vbuf vdet vdd 0 bias

* steering node stand-ins
* 50 ohm stands for the on switches seen from their sources, and 0.7 V puts
* the drains near 0.6 V at 2 mA.
vmip dip sip 0
vmin din sin 0
vmqp dqp sqp 0
vmqn dqn sqn 0
csip sip 0 100f
csin sin 0 100f
csqp sqp 0 100f
csqn sqn 0 100f
rsip sip vsw 50
rsin sin vsw 50
rsqp sqp vsw 50
rsqn sqn vsw 50
vsw vsw 0 0.7

.control
op
let buffer_current_ma = -1000*i(vmip)
print buffer_current_ma

* drain currents at 19.5 GHz, 1 V differential available from the ports
ac lin 1 19.5g 19.5g
let ratio = (i(vmqp) - i(vmqn))/(i(vmip) - i(vmin))
let quadrature_error_deg = 180/pi*cph(ratio) - 90
let balance_db = db(ratio)
let transconductance_ms = 1000*mag(i(vmip) - i(vmin))
print quadrature_error_deg balance_db transconductance_ms

* differential S11 from the single-ended ports
sp lin 31 18g 21g
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let s11_worst_db = vecmax(db(sdd11))
print s11_worst_db
.endc
.end
