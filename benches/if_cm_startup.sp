Mauve IF common-mode loop start-up
.include benches/application.sp
.include ip/mauve_core.sp
.include ip/mauve.sp
.csparam vddc={vdd}

* supply and reference ramp up together over 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd iref pwl(0 0 1u 50u)
Vrange range 0 pwl(0 0 1u {vdd})
Vaux aux_en 0 pwl(0 0 1u {vdd})

* RF source at rest, 25 ohm per side
Rsp in_p 0 25
Rsn in_n 0 25
Xmp in_p rf_p 0 board_match
Xmn in_n rf_n 0 board_match

* LO frozen, 50 ohm each
Vlop lsp 0 pwl(0 0 1u {vdd})
Vlon lsn 0 0
Rlop lsp lo_p 50
Rlon lsn lo_n 50

* mixer and board parts
Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en tl0 tl1 tl2 tl3 tp0 tp1 tp2 vdd 0 mauve
Xcoil deg_p deg_n 0 board_coil
Xifl if_p if_n 0 board_ifload

.control
set num_threads=1

* ramp from zero, every node discharged
tran 1n 4u 0 1n uic
let drop = v(vdd) - (v(if_p) + v(if_n))/2
let final = -1
meas tran final avg drop from=3.5u to=4u
if final < 0
  echo "error: the drop measure did not run"
  quit 1
end

* last time the drop was outside 1 % of its final value
let outside = (abs(drop - final) gt 0.01*final) * (time ge 1u)
let settle = (vecmax(outside*time) - 1u)*1e9
if settle < 0
  let settle = 0
end
echo "startup_drop_v = $&final"
echo "startup_settle_ns = $&settle"
.endc
.end
