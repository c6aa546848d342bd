Mauve two-tone test
.include benches/application.sp
.include ip/mauve_core.sp
.include ip/mauve.sp
.csparam vddc={vdd}

* supply, reference and static pins
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vrange range 0 {vdd}
Vaux aux_en 0 {vdd}

* RF source: two tones of tone_dbm each, antiphase halves of 25 ohm
* A tone of P watts has a differential EMF of sqrt(8 x 50 x P) peak, 15.85 mV a side at -26 dBm.
.param tone_dbm=-26
.param emf={sqrt(400*pwr(10, (tone_dbm-30)/10))/2}
.csparam tone_power={tone_dbm}
V1p s1p 0 sin(0 {emf} 865e6)
V2p src_p s1p sin(0 {emf} 875e6)
V1n s1n 0 sin(0 {-emf} 865e6)
V2n src_n s1n sin(0 {-emf} 875e6)
Rsp src_p in_p 25
Rsn src_n in_n 25
Xmp in_p rf_p 0 board_match
Xmn in_n rf_n 0 board_match

* LO: 1230 MHz, 50 ps 10-90% edges, 50 ohm each
* lo_skew delays LO_N for the datasheet's skew tolerance.
.param lo_skew=0
Vlop lsp 0 pulse(0 {vdd} 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})
Vlon lsn 0 pulse({vdd} 0 {lo_skew} {lo_ramp} {lo_ramp} {lo_width} {lo_period})
Rlop lsp lo_p 50
Rlon lsn lo_n 50

* mixer and board parts
Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en tl0 tl1 tl2 tl3 tp0 tp1 tp2 vdd 0 mauve
Xcoil deg_p deg_n 0 board_coil
Xifl if_p if_n 0 board_ifload

.options reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear
.control
set num_threads=1
* record the tone power for the post script
echo "$&tone_power" > tone_dbm.txt
save v(if_p) v(if_n) v(deg_p) v(deg_n) v(xdut.xcore.sum_p) v(xdut.xcore.sum_n)

* output grid of 1/163 LO period
* The grid must be a whole fraction of the LO period. On a 5 ps grid (200 GHz) the tone
* commutated by the 163rd LO harmonic, at 199.625 GHz, folds onto the 375 MHz IM3 bin.
set step = 4.98777993915p

* high range, aux on
tran $step 240n 0 4p
linearize v(if_p) v(if_n) v(deg_p) v(deg_n) v(xdut.xcore.sum_p) v(xdut.xcore.sum_n)
let gate = (time ge 40n) * (time lt 239.9999n)
let vif = v(if_p) - v(if_n)
wrdata if_high_on.txt vif
let sum_low = vecmin(v(xdut.xcore.sum_p)*gate + 10*(1-gate))
let sum_min = vecmin(v(xdut.xcore.sum_n)*gate + 10*(1-gate))
if sum_low < sum_min
  let sum_min = sum_low
end

* margin of each main device's drain over its own source, sample by sample
* DEG carries the RF at tens of mV, so its mean would hide the worst instant.
let margin_p = vecmin((v(xdut.xcore.sum_p) - v(deg_p))*gate + 10*(1-gate))
let sum_margin = vecmin((v(xdut.xcore.sum_n) - v(deg_n))*gate + 10*(1-gate))
if margin_p < sum_margin
  let sum_margin = margin_p
end
let deg = mean(v(deg_p)*gate)/mean(gate)
let cm_high = mean((v(if_p)+v(if_n))*gate)/mean(gate)/2
let drop_high = vddc - cm_high
echo "sum_min_v = $&sum_min"
echo "deg_v = $&deg"
echo "sum_margin_v = $&sum_margin"
echo "if_cm_high_v = $&cm_high"
echo "if_drop_high_v = $&drop_high"
set cmh = "$&cm_high"

* high range, aux off
alter vaux dc = 0
tran $step 240n 0 4p
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
wrdata if_high_off.txt vif
let gate = (time ge 40n) * (time lt 239.9999n)
let cm_off = mean((v(if_p)+v(if_n))*gate)/mean(gate)/2
let drop_off = vddc - cm_off
echo "if_drop_off_v = $&drop_off"

* low range, aux off
alter vrange dc = 0
tran $step 240n 0 4p
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
wrdata if_low_off.txt vif

* low range, aux on
alter vaux dc = $&vddc
tran $step 240n 0 4p
linearize v(if_p) v(if_n)
let gate = (time ge 40n) * (time lt 239.9999n)
let vif = v(if_p) - v(if_n)
wrdata if_low_on.txt vif
let cm_low = mean((v(if_p)+v(if_n))*gate)/mean(gate)/2
let cm_shift = cm_low - $cmh
let drop_low = vddc - cm_low
echo "if_cm_low_v = $&cm_low"
echo "if_drop_low_v = $&drop_low"
echo "if_cm_shift_v = $&cm_shift"

* floor: low range, aux on, the 865 MHz tone alone
alter @v2p[sin] = [ 0 0 875e6 ]
alter @v2n[sin] = [ 0 0 875e6 ]
tran $step 240n 0 4p
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
wrdata if_floor.txt vif
.endc
.end
