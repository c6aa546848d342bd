Mauve core two-tone gain
.include benches/application.sp
.include ip/mauve_lo_buffer.sp
.include ip/mauve_bias.sp
.include ip/mauve_core.sp
.csparam vddc={vdd}

* supply, reference and static pins
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vrange range 0 {vdd}
Vaux aux_en 0 {vdd}

* RF source: two tones of -26 dBm, 15.85 mV EMF per side, antiphase halves of 25 ohm
V1p s1p 0 sin(0 15.85m 865e6)
V2p src_p s1p sin(0 15.85m 875e6)
V1n s1n 0 sin(0 -15.85m 865e6)
V2n src_n s1n sin(0 -15.85m 875e6)
Rsp src_p in_p 25
Rsn src_n in_n 25
Xmp in_p rf_p 0 board_match
Xmn in_n rf_n 0 board_match

* LO: 1230 MHz, 50 ps 10-90% edges, 50 ohm each
Vlop lsp 0 pulse(0 {vdd} 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})
Vlon lsn 0 pulse({vdd} 0 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})
Rlop lsp lo_p 50
Rlon lsn lo_n 50

* core, LO buffer, bias and board parts, trim pins at the nominal code
Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xcore rf_p rf_n deg_p deg_n loq_p loq_n if_p if_n range tp0 tp1 tp2 vgm vtm vta vdd 0 mauve_core
Xlo lo_p lo_n loq_p loq_n vdd 0 mauve_lo_buffer
Xbias iref aux_en tl0 tl1 tl2 tl3 vtm vta vgm vdd 0 mauve_bias
Xcoil deg_p deg_n 0 board_coil
Xifl if_p if_n 0 board_ifload

.options reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear
.control
set num_threads=1
save v(if_p) v(if_n)

* high range, aux on
tran 5p 240n 0 4p
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
wrdata if_high_on.txt vif
.endc
.end
