THIPS noise: input-referred noise of the signal path from 17 to 22 GHz at the operating point of each word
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

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let w = word$code
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let level = w[$k]*vddv
    alter vg$k dc = $&level
  end
  noise v(rfout_p,rfout_n) vin lin 11 17e9 22e9
  setplot previous
  wrdata noise_$code inoise_spectrum onoise_spectrum
end
.endc
.end
