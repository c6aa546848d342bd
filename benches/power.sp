Mauve supply power
.include benches/application.sp
.include ip/mauve_core.sp
.include ip/mauve.sp
.csparam vddc={vdd}

* supply, reference and static pins
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vrange range 0 {vdd}
Vaux aux_en 0 {vdd}

* quiet RF source
Rsp 0 in_p 25
Rsn 0 in_n 25
Xmp in_p rf_p 0 board_match
Xmn in_n rf_n 0 board_match

* LO: 1230 MHz, 50 ps 10-90% edges, 50 ohm each
Vlop lsp 0 pulse(0 {vdd} 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})
Vlon lsn 0 pulse({vdd} 0 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})
Rlop lsp lo_p 50
Rlon lsn lo_n 50

* mixer and board parts
Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en tl0 tl1 tl2 tl3 tp0 tp1 tp2 vdd 0 mauve
Xcoil deg_p deg_n 0 board_coil
Xifl if_p if_n 0 board_ifload

.options reltol=1e-4 method=gear
.control
set num_threads=1
save vdd#branch v(deg_p) v(xdut.xcore.sum_p) v(xdut.xcore.sum_n)

* The average runs over the last 100 of 123 LO periods, an exact number of periods.
* both paths on
tran 10p 100.0010n 0 10p
linearize vdd#branch v(deg_p) v(xdut.xcore.sum_p) v(xdut.xcore.sum_n)
let gate = (time ge 18.7002n) * (time lt 99.9999n)
let idd_on = -mean(vdd#branch*gate)/mean(gate)
let sum_low = vecmin(v(xdut.xcore.sum_p)*gate + 10*(1-gate))
let sum_min = vecmin(v(xdut.xcore.sum_n)*gate + 10*(1-gate))
if sum_low < sum_min
  let sum_min = sum_low
end
let deg = mean(v(deg_p)*gate)/mean(gate)
set ion = "$&idd_on"
set summin = "$&sum_min"
set degv = "$&deg"

* auxiliary path off
alter vaux dc = 0
tran 10p 100.0010n 0 10p
linearize vdd#branch
let gate = (time ge 18.7002n) * (time lt 99.9999n)
let idd_off = -mean(vdd#branch*gate)/mean(gate)

let power = vddc * $ion * 1e3
let share = ($ion - idd_off) / $ion * 100
let idd_ma = $ion * 1e3
if idd_off <= 0
  echo "error: supply current did not come out positive"
  quit 1
end
echo "power_mw = $&power"
echo "aux_share_pct = $&share"
echo "idd_ma = $&idd_ma"
echo "sum_min_v = $summin"
echo "deg_v = $degv"
.endc
.end
