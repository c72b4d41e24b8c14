vga block bench: steering arrays with drivers and load over the 32 phase codes
.include ../cells/vga_core.sp
.include ../cells/drivers.sp
.include ../cells/load.sp
.include ../cells/bias.sp
.include switch_replicas.sp
.csparam vddv = {vdd}

* The supply net is not called vdd, because ngspice takes a node of an instance
* line with more than 100 nodes for the parameter of the same name.
vsupply supply 0 {vdd}

* buffer stand-in: 50 um devices at the density of the bias block's 2 um
* diodes (80 uA each), whose vbuf sets their gates. An ideal current source
* into a diode left Newton's first step unbounded and every operating point
* needed gmin stepping.
xbias vbias vdet supply 0 bias
xbip dip gip 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
xbin din gin 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
xbqp dqp gqp 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
xbqn dqn gqn 0 0 sg13_lv_nmos w=50u l=0.13u ng=25

* drive through 50 ohm, Q leading I by 90 degrees
vsip sip vbias dc 0 ac 0.0225 0
vsin sin vbias dc 0 ac 0.0225 180
vsqp sqp vbias dc 0 ac 0.0225 90
vsqn sqn vbias dc 0 ac 0.0225 270
rsip sip gip 50
rsin sin gin 50
rsqp sqp gqp 50
rsqn sqn gqn 50

* gate words
vg0 gs0 0 dc 0
rg0 gs0 g0 100
vg1 gs1 0 dc 0
rg1 gs1 g1 100
vg2 gs2 0 dc 0
rg2 gs2 g2 100
vg3 gs3 0 dc 0
rg3 gs3 g3 100
vg4 gs4 0 dc 0
rg4 gs4 g4 100
vg5 gs5 0 dc 0
rg5 gs5 g5 100
vg6 gs6 0 dc 0
rg6 gs6 g6 100
vg7 gs7 0 dc 0
rg7 gs7 g7 100
vg8 gs8 0 dc 0
rg8 gs8 g8 100
vg9 gs9 0 dc 0
rg9 gs9 g9 100
vg10 gs10 0 dc 0
rg10 gs10 g10 100
vg11 gs11 0 dc 0
rg11 gs11 g11 100
vg12 gs12 0 dc 0
rg12 gs12 g12 100
vg13 gs13 0 dc 0
rg13 gs13 g13 100
vg14 gs14 0 dc 0
rg14 gs14 g14 100
vg15 gs15 0 dc 0
rg15 gs15 g15 100
vg16 gs16 0 dc 0
rg16 gs16 g16 100
vg17 gs17 0 dc 0
rg17 gs17 g17 100
vg18 gs18 0 dc 0
rg18 gs18 g18 100
vg19 gs19 0 dc 0
rg19 gs19 g19 100
vg20 gs20 0 dc 0
rg20 gs20 g20 100
vg21 gs21 0 dc 0
rg21 gs21 g21 100
vg22 gs22 0 dc 0
rg22 gs22 g22 100
vg23 gs23 0 dc 0
rg23 gs23 g23 100
vg24 gs24 0 dc 0
rg24 gs24 g24 100
vg25 gs25 0 dc 0
rg25 gs25 g25 100
vg26 gs26 0 dc 0
rg26 gs26 g26 100
vg27 gs27 0 dc 0
rg27 gs27 g27 100
vg28 gs28 0 dc 0
rg28 gs28 g28 100
vg29 gs29 0 dc 0
rg29 gs29 g29 100
vg30 gs30 0 dc 0
rg30 gs30 g30 100
vg31 gs31 0 dc 0
rg31 gs31 g31 100
vg32 gs32 0 dc 0
rg32 gs32 g32 100
vg33 gs33 0 dc 0
rg33 gs33 g33 100
vg34 gs34 0 dc 0
rg34 gs34 g34 100
vg35 gs35 0 dc 0
rg35 gs35 g35 100
vg36 gs36 0 dc 0
rg36 gs36 g36 100
vg37 gs37 0 dc 0
rg37 gs37 g37 100
vg38 gs38 0 dc 0
rg38 gs38 g38 100
vg39 gs39 0 dc 0
rg39 gs39 g39 100

xdrv g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 test gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gi16 gi17 gi18 gi19 gi20 gi21 gi22 gi23 gi24 gi25 gi26 gi27 gi28 gi29 gi30 gi31 gi32 gi33 gi34 gi35 gi36 gi37 gi38 gi39 gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 gq16 gq17 gq18 gq19 gq20 gq21 gq22 gq23 gq24 gq25 gq26 gq27 gq28 gq29 gq30 gq31 gq32 gq33 gq34 gq35 gq36 gq37 gq38 gq39 det_en supply 0 drivers
* normal mode: test low, and det_en drives nothing here
vtest test 0 0
xvga dip din dqp dqn coreoutp coreoutn gi0 gi1 gi2 gi3 gi4 gi5 gi6 gi7 gi8 gi9 gi10 gi11 gi12 gi13 gi14 gi15 gi16 gi17 gi18 gi19 gi20 gi21 gi22 gi23 gi24 gi25 gi26 gi27 gi28 gi29 gi30 gi31 gi32 gi33 gi34 gi35 gi36 gi37 gi38 gi39 gq0 gq1 gq2 gq3 gq4 gq5 gq6 gq7 gq8 gq9 gq10 gq11 gq12 gq13 gq14 gq15 gq16 gq17 gq18 gq19 gq20 gq21 gq22 gq23 gq24 gq25 gq26 gq27 gq28 gq29 gq30 gq31 gq32 gq33 gq34 gq35 gq36 gq37 gq38 gq39 0 vga_core
vip outp coreoutp dc 0
vin outn coreoutn dc 0
xload outp outn rfout_p rfout_n supply load
rop rfout_p 0 50
ron rfout_n 0 50

* switch replicas for the saturation margins
xreplicas outp outn dip din dqp dqn supply switch_replicas

.save v(supply) v(dip) v(din) v(dqp) v(dqn) v(outp) v(outn) v(rfout_p) v(rfout_n)
+ v(gip) v(gin) v(gqp) v(gqn) i(vip) i(vin) i(vsupply)
.save v(gi0) v(gi1) v(gi2) v(gi3) v(gi4) v(gi5) v(gi6) v(gi7) v(gi8) v(gi9) v(gi10) v(gi11) v(gi12) v(gi13) v(gi14) v(gi15) v(gi16) v(gi17) v(gi18) v(gi19) v(gi20) v(gi21) v(gi22) v(gi23) v(gi24) v(gi25) v(gi26) v(gi27) v(gi28) v(gi29) v(gi30) v(gi31) v(gi32) v(gi33) v(gi34) v(gi35) v(gi36) v(gi37) v(gi38) v(gi39)
.save v(gq0) v(gq1) v(gq2) v(gq3) v(gq4) v(gq5) v(gq6) v(gq7) v(gq8) v(gq9) v(gq10) v(gq11) v(gq12) v(gq13) v(gq14) v(gq15) v(gq16) v(gq17) v(gq18) v(gq19) v(gq20) v(gq21) v(gq22) v(gq23) v(gq24) v(gq25) v(gq26) v(gq27) v(gq28) v(gq29) v(gq30) v(gq31) v(gq32) v(gq33) v(gq34) v(gq35) v(gq36) v(gq37) v(gq38) v(gq39)

.control
.include ../build/ctrl/words.spice

* units and switch instances per half group, and the half group of each unit
compose units values 0.5 0.5 1 1 2 2 4 4 2 2
compose size values 1 1 1 1 2 2 4 4 2 2
compose group values 0 1 2 3 4 4 5 5 6 6 6 6 7 7 7 7 8 8 9 9

let half = vddv/2
let current_p = vector(32)*0
let current_n = vector(32)*0
let level_p = vector(32)*0
let level_n = vector(32)*0
let supply = vector(32)*0
let on_dip = vector(32)*0
let on_din = vector(32)*0
let on_dqp = vector(32)*0
let on_dqn = vector(32)*0
let on_outp = vector(32)*0
let on_outn = vector(32)*0
let margin_dc = vector(32)*0
let margin_signal = vector(32)*0
let margin_switch = vector(32)*0
let margin_p1db = vector(32)*0
let margin_switch_p1db = vector(32)*0
let level_signal = 0.045
let level_p1db = 0.112
let out_re = vector(32)*0
let out_im = vector(32)*0
let ideal_re = vector(32)*0
let ideal_im = vector(32)*0
let drive = vector(32)*0
let line_errors = 0

echo "code, current into outp and outn (uA), outp and outn dc (V), switches on at dip din dqp dqn outp outn, smallest saturation margin dc, with signal at -20 dBm and at -12 dBm (mV)"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let w = word$code
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    let level = w[$k]*vddv
    alter vg$k dc = $&level
  end
  op
  set opplot = $curplot
  ac lin 1 19.5e9 19.5e9
  set acplot = $curplot
  setplot const

  let current_p[$code] = {$opplot}.i(vip)
  let current_n[$code] = {$opplot}.i(vin)
  let level_p[$code] = {$opplot}.v(outp)
  let level_n[$code] = {$opplot}.v(outn)
  let supply[$code] = -{$opplot}.i(vsupply)
  let drive[$code] = abs({$acplot}.v(gip) - {$acplot}.v(gin))
  let out_re[$code] = real({$acplot}.v(rfout_p) - {$acplot}.v(rfout_n))
  let out_im[$code] = imag({$acplot}.v(rfout_p) - {$acplot}.v(rfout_n))

* gate lines against the word, and the weights that the word asks for
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let true = 2*$k
    let complement = true + 1
    let index_q = $k + 20
    let bit_i = w[$k]
    let bit_q = w[$&index_q]
    let error = abs(({$opplot}.v(gi$&true) gt half) - bit_i) + abs(({$opplot}.v(gi$&complement) gt half) - 1 + bit_i)
    let error = error + abs(({$opplot}.v(gq$&true) gt half) - bit_q) + abs(({$opplot}.v(gq$&complement) gt half) - 1 + bit_q)
    let line_errors = line_errors + error
  end
  foreach h 0 1 2 3 4 5 6 7 8 9
    let bit_a = 2*$h
    let bit_b = bit_a + 1
    let index_a = bit_a + 20
    let index_b = bit_b + 20
    let ideal_re[$code] = ideal_re[$code] + units[$h]*(w[$&bit_a] + w[$&bit_b] - 1)
    let ideal_im[$code] = ideal_im[$code] + units[$h]*(w[$&index_a] + w[$&index_b] - 1)
  end

* switches on, from the gate lines: a drives dp-outp, its complement dp-outn, b dn-outn, its complement dn-outp
  foreach array i q
    foreach h 0 1 2 3 4 5 6 7 8 9
      let line_a = 4*$h
      let line_c = line_a + 1
      let line_b = line_a + 2
      let line_d = line_a + 3
      let a = {$opplot}.v(g{$array}$&line_a) gt half
      let c = {$opplot}.v(g{$array}$&line_c) gt half
      let b = {$opplot}.v(g{$array}$&line_b) gt half
      let d = {$opplot}.v(g{$array}$&line_d) gt half
      let n = size[$h]
      let on_d{$array}p[$code] = on_d{$array}p[$code] + n*(a + c)
      let on_d{$array}n[$code] = on_d{$array}n[$code] + n*(b + d)
      let on_outp[$code] = on_outp[$code] + n*(a + d)
      let on_outn[$code] = on_outn[$code] + n*(b + c)
    end
  end

* saturation margin of every conducting device, at dc and less the peak swing;
* the swing is taken on both terminals that move, which bounds the change of
* VDS - VDSsat
* Two levels at each buffer pair: 45 mV peak differential at -20 dBm, and
* 112 mV at the specification's input P1dB limit of -12 dBm. Each is the peak
* voltage that the available power gives across a matched 100 ohm input
* (sqrt(2 P 100)), and the QAF passes at most that to the gates, since it loses
* 0.4 to 1.9 dB from the input to the I gates at every corner (budget bench).
* The swings scale linearly from the small-signal run, which overstates them
* where the path compresses.
  let per_volt = 1/drive[$code]
  let worst_dc = 1
  let worst_signal = 1
  let worst_p1db = 1
  foreach buffer ip in qp qn
    let margin = @n.xb{$buffer}.nsg13_lv_nmos[vds] - @n.xb{$buffer}.nsg13_lv_nmos[vdss]
    let swing = per_volt*(abs({$acplot}.v(d$buffer)) + abs({$acplot}.v(g$buffer)))
    let worst_dc = worst_dc + (margin - worst_dc)*(margin lt worst_dc)
    let candidate = margin - level_signal*swing
    let worst_signal = worst_signal + (candidate - worst_signal)*(candidate lt worst_signal)
    let candidate = margin - level_p1db*swing
    let worst_p1db = worst_p1db + (candidate - worst_p1db)*(candidate lt worst_p1db)
  end
  let worst_switch = 1
  let worst_switch_p1db = 1
  foreach array i q
    let swing0 = per_volt*(abs({$acplot}.v(outp) - {$acplot}.v(d{$array}p)) + abs({$acplot}.v(d{$array}p)))
    let swing1 = per_volt*(abs({$acplot}.v(outn) - {$acplot}.v(d{$array}p)) + abs({$acplot}.v(d{$array}p)))
    let swing2 = per_volt*(abs({$acplot}.v(outn) - {$acplot}.v(d{$array}n)) + abs({$acplot}.v(d{$array}n)))
    let swing3 = per_volt*(abs({$acplot}.v(outp) - {$acplot}.v(d{$array}n)) + abs({$acplot}.v(d{$array}n)))
    foreach kind 0 1 2 3
      let on = 0
      foreach h 0 1 2 3 4 5 6 7 8 9
        let line = 4*$h + $kind
        let on = on + ({$opplot}.v(g{$array}$&line) gt half)
      end
      let on = on gt 0
      let margin = @n.xreplicas.xr{$array}{$kind}.nsg13_lv_nmos[vds] - @n.xreplicas.xr{$array}{$kind}.nsg13_lv_nmos[vdss]
      let candidate = on*margin + 1 - on
      let worst_dc = worst_dc + (candidate - worst_dc)*(candidate lt worst_dc)
      let candidate = on*(margin - level_signal*swing$kind) + 1 - on
      let worst_switch = worst_switch + (candidate - worst_switch)*(candidate lt worst_switch)
      let candidate = on*(margin - level_p1db*swing$kind) + 1 - on
      let worst_switch_p1db = worst_switch_p1db + (candidate - worst_switch_p1db)*(candidate lt worst_switch_p1db)
    end
  end
  let margin_dc[$code] = worst_dc
  let margin_switch[$code] = worst_switch
  let margin_signal[$code] = worst_signal + (worst_switch - worst_signal)*(worst_switch lt worst_signal)
  let margin_switch_p1db[$code] = worst_switch_p1db
  let margin_p1db[$code] = worst_p1db + (worst_switch_p1db - worst_p1db)*(worst_switch_p1db lt worst_p1db)

  let table_ip = current_p[$code]*1e6
  let table_in = current_n[$code]*1e6
  let table_vp = level_p[$code]
  let table_vn = level_n[$code]
  let table_dip = on_dip[$code]
  let table_din = on_din[$code]
  let table_dqp = on_dqp[$code]
  let table_dqn = on_dqn[$code]
  let table_outp = on_outp[$code]
  let table_outn = on_outn[$code]
  let table_dc = margin_dc[$code]*1e3
  let table_signal = margin_signal[$code]*1e3
  let table_p1db = margin_p1db[$code]*1e3
  echo "code $code  $&table_ip $&table_in  $&table_vp $&table_vn  $&table_dip $&table_din $&table_dqp $&table_dqn $&table_outp $&table_outn  $&table_dc $&table_signal $&table_p1db"
  destroy $opplot $acplot
end

* spreads over the codes
let spread_p = vecmax(current_p) - vecmin(current_p)
let spread_n = vecmax(current_n) - vecmin(current_n)
let current_spread_ua = 1e6*(spread_p + spread_n + abs(spread_p - spread_n))/2
let on_count_spread = 0
foreach net dip din dqp dqn outp outn
  let spread = vecmax(on_$net) - vecmin(on_$net)
  let on_count_spread = on_count_spread + (spread - on_count_spread)*(spread gt on_count_spread)
end
let gate_line_errors = line_errors
let current_outp_ua = 1e6*mean(current_p)
let current_outn_ua = 1e6*mean(current_n)
let lowest_p = vecmin(level_p)
let lowest_n = vecmin(level_n)
let output_dc_min_v = lowest_p + (lowest_n - lowest_p)*(lowest_n lt lowest_p)
let load_drop_max_v = vddv - output_dc_min_v
let sat_margin_dc_mv = 1e3*vecmin(margin_dc)
let sat_margin_signal_mv = 1e3*vecmin(margin_signal)
let switch_margin_signal_mv = 1e3*vecmin(margin_switch)
let sat_margin_p1db_mv = 1e3*vecmin(margin_p1db)
let switch_margin_p1db_mv = 1e3*vecmin(margin_switch_p1db)
let bench_supply_ma = 1e3*mean(supply)

* phase and gain against 11.25 degree steps, circular mean removed
let angle = 2*pi/32*vector(32)
let out = out_re + j(out_im)
let error = out*(cos(angle) - j(sin(angle)))
let direction = mean(error/abs(error))
let residue = ph(error*(real(direction) - j(imag(direction))))
let vga_phase_rms_deg = sqrt(mean(residue*residue))*180/pi
let gain = db(abs(out)/drive)
let vga_gain_mean_db = mean(gain)
let vga_gain_rms_db = sqrt(mean((gain - vga_gain_mean_db)*(gain - vga_gain_mean_db)))

* the same against the weights of the words, which leaves out the table's own quantization
let error = out/(ideal_re + j(ideal_im))
let direction = mean(error/abs(error))
let residue = ph(error*(real(direction) - j(imag(direction))))
let array_phase_rms_deg = sqrt(mean(residue*residue))*180/pi
let deviation = db(abs(error)) - mean(db(abs(error)))
let array_gain_rms_db = sqrt(mean(deviation*deviation))

print current_spread_ua on_count_spread gate_line_errors
print current_outp_ua current_outn_ua output_dc_min_v load_drop_max_v bench_supply_ma
print sat_margin_dc_mv sat_margin_signal_mv switch_margin_signal_mv sat_margin_p1db_mv switch_margin_p1db_mv
print vga_phase_rms_deg vga_gain_rms_db vga_gain_mean_db array_phase_rms_deg array_gain_rms_db
.endc
.end
