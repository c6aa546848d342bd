Mauve main path phases at the pins
.include benches/application.sp

* supplies and bias
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vaux aux_en 0 {vdd}
Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xbias iref aux_en tl0 tl1 tl2 tl3 vtm vta vgm vdd 0 mauve_bias

* summing nodes held at their average level with the quad running
Vsp sum_p 0 0.75
Vsn sum_n 0 0.75
Vap aux_p 0 0.75
Van aux_n 0 0.75

* two tones of -26 dBm, 15.85 mV EMF per side, antiphase halves of 25 ohm
V1p s1p 0 dc 0 sin(0 15.85m 865e6) ac 0.5
V2p src_p s1p dc 0 sin(0 15.85m 875e6)
V1n s1n 0 dc 0 sin(0 -15.85m 865e6) ac -0.5
V2n src_n s1n dc 0 sin(0 -15.85m 875e6)
Rsp src_p in_p 25
Rsn src_n in_n 25

* main path, with the lattice and the aux pair as its load
Xmp in_p rf_p 0 board_match
Xmn in_n rf_n 0 board_match
Xg rf_p rf_n deg_p deg_n sum_p sum_n vgm vtm 0 mauve_gm_main
Xc deg_p deg_n 0 board_coil
Xph rf_p rf_n ga_p ga_n tp0 tp1 tp2 vdd 0 mauve_phase
Xa ga_p ga_n aux_p aux_n vta 0 mauve_gm_aux

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.control
set num_threads=1
save v(rf_p) v(rf_n) v(ga_p) v(ga_n) i(vsp) i(vsn)

* small-signal phases at 870 MHz
ac lin 1 870e6 870e6
let y = (i(vsn)-i(vsp))/(v(rf_p)-v(rf_n))
let h = (v(ga_p)-v(ga_n))/(v(rf_p)-v(rf_n))
let fund_ac = cph(y)*180/pi
let lag = -cph(h)*180/pi
let hmag = mag(h)
echo "main_fund_phase_deg = $&fund_ac"
echo "lattice_lag_deg = $&lag"
echo "lattice_gain = $&hmag"

* two-tone window 40 to 240 ns
tran 5p 240n 0 5p
linearize v(rf_p) v(rf_n) i(vsp) i(vsn)
let gate = (time ge 40n) * (time lt 239.9999n)
let vin = (v(rf_p)-v(rf_n)) * gate
let isum = (i(vsn)-i(vsp)) * gate
let k = 2/mean(gate)
let w = 2*pi*time
let v865 = k*(mean(vin*cos(w*865e6)) - j(1)*mean(vin*sin(w*865e6)))
let v875 = k*(mean(vin*cos(w*875e6)) - j(1)*mean(vin*sin(w*875e6)))
let i865 = k*(mean(isum*cos(w*865e6)) - j(1)*mean(isum*sin(w*865e6)))
let i855 = k*(mean(isum*cos(w*855e6)) - j(1)*mean(isum*sin(w*855e6)))

* IM3 phase against the pin voltage's own 2 x 865 - 875 term
let fund = (cph(i865) - cph(v865))*180/pi
let im3 = (cph(i855) - 2*cph(v865) + cph(v875))*180/pi
let fund_ua = mag(i865)*1e6
let im3_ua = mag(i855)*1e6
let vpin_mv = mag(v865)*1e3
echo "main_fund_tone_phase_deg = $&fund"
echo "main_im3_phase_deg = $&im3"
echo "main_fund_ua = $&fund_ua"
echo "main_im3_ua = $&im3_ua"
echo "pin_mv = $&vpin_mv"
.endc
.end
