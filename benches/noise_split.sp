THIPS noise split: the output noise of state 0 at 19.5 GHz, device by device
.include ../cells/thips.sp
.include gate_sources.sp
.include noise_circuit.sp

.control
.include ../build/ctrl/words.spice
op
set opplot = $curplot
setplot const
let vddv = {$opplot}.v(vdd)

* The source resistors are held at 290 K whatever the corner, so that the noise
* factor keeps its standard reference temperature.
let offset = 16.85 - {$opplot}.v(celsius)
alter rsp dtemp = $&offset
alter rsn dtemp = $&offset

let w = word0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let level = w[$k]*vddv
  alter vg$k dc = $&level
end

* the last argument asks for each device's contribution; ngspice's names of some
* noise sources hold spaces, which only the ascii raw file keeps apart
noise v(rfout_p,rfout_n) vin lin 1 19.5e9 19.5e9 1
setplot noise1
set filetype=ascii
write noise_split.raw
.endc
.end
