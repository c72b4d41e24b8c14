6 dB pad between the noise bench's source and loads
.temp TEMP

* source and loads as in benches/noise.sp
vin emf 0 dc 0 ac 1
esp src_p 0 emf 0 0.5
esn src_n 0 emf 0 -0.5
rsp src_p rfin_p 50
rsn src_n rfin_n 50
rlp rfout_p 0 50 noisy=0
rln rfout_n 0 50 noisy=0
btemp celsius 0 v=temper

* differential pi pad of 6 dB for 100 ohm: shunt 300.95, series 74.70
rin rfin_p rfin_n 300.95
rseries_p rfin_p rfout_p 37.35
rseries_n rfin_n rfout_n 37.35
rout rfout_p rfout_n 300.95

.control
op
let offset = 16.85 - v(celsius)
alter rsp dtemp = $&offset
alter rsn dtemp = $&offset
noise v(rfout_p,rfout_n) vin lin 11 17e9 22e9
setplot previous
wrdata noise_0 inoise_spectrum onoise_spectrum
.endc
.end
