Mauve bias: tail currents, bias levels and supply current
.include benches/application.sp

.param half=200n
.csparam halftime={half}

* supply and reference
Vdd vdd 0 {vdd}
Vidd vdd vdd_bias 0
Iref vdd_bias iref 50u

* enable high for the first half, low for the second
Ven aux_en 0 pwl(0 {vdd} {half} {vdd} {half+1n} 0)

Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xbias iref aux_en tl0 tl1 tl2 tl3 vtm vta vgm vdd_bias 0 mauve_bias

* main transconductor, drains held at 1.1 V
Xmain rf_p rf_n deg_p deg_n sum_p sum_n vgm vtm 0 mauve_gm_main
Vsump sum_p 0 1.1
Vsumn sum_n 0 1.1
CRFP rf_p 0 10p
CRFN rf_n 0 10p

* degeneration coil and pads
Lcoil deg_p coil 30n
Rcoil coil deg_n 8
CDP deg_p 0 0.3p
CDN deg_n 0 0.3p

* auxiliary transconductor, gates fed from VGM as by the phase network
Xaux in_p in_n out_p out_n vta 0 mauve_gm_aux
Voutp out_p 0 1.1
Voutn out_n 0 1.1
RINP vgm in_p 6k
RINN vgm in_n 6k

.options reltol=1e-4

.control
set num_threads=1
save vsump#branch vsumn#branch voutp#branch voutn#branch vidd#branch lcoil#branch deg_p deg_n vgm vtm vta
tran 0.1n 400n 0 0.5n

* average over the last 50 ns of each half
let t_on1 = halftime - 50e-9
let t_on2 = halftime
let t_off1 = 2*halftime - 50e-9
let t_off2 = 2*halftime

* mark every figure unmeasured, because a failed meas keeps the old value
let unset = -1e30
let pair_p = unset
let pair_n = unset
let coil = unset
let aux_p = unset
let aux_n = unset
let aux_off_p = unset
let aux_off_n = unset
let deg_p_v = unset
let deg_n_v = unset
let vgm_v = unset
let vtm_v = unset
let vta_v = unset
let idd = unset
let idd_off = unset

* measure with the auxiliary path on
meas tran pair_p avg vsump#branch from=$&t_on1 to=$&t_on2 > /dev/null
meas tran pair_n avg vsumn#branch from=$&t_on1 to=$&t_on2 > /dev/null
meas tran coil avg lcoil#branch from=$&t_on1 to=$&t_on2 > /dev/null
meas tran aux_p avg voutn#branch from=$&t_on1 to=$&t_on2 > /dev/null
meas tran aux_n avg voutp#branch from=$&t_on1 to=$&t_on2 > /dev/null
meas tran deg_p_v avg v(deg_p) from=$&t_on1 to=$&t_on2 > /dev/null
meas tran deg_n_v avg v(deg_n) from=$&t_on1 to=$&t_on2 > /dev/null
meas tran vgm_v avg v(vgm) from=$&t_on1 to=$&t_on2 > /dev/null
meas tran vtm_v avg v(vtm) from=$&t_on1 to=$&t_on2 > /dev/null
meas tran vta_v avg v(vta) from=$&t_on1 to=$&t_on2 > /dev/null
meas tran idd avg vidd#branch from=$&t_on1 to=$&t_on2 > /dev/null

* measure with the auxiliary path off
meas tran aux_off_p avg voutn#branch from=$&t_off1 to=$&t_off2 > /dev/null
meas tran aux_off_n avg voutp#branch from=$&t_off1 to=$&t_off2 > /dev/null
meas tran idd_off avg vidd#branch from=$&t_off1 to=$&t_off2 > /dev/null

* report each figure that was measured
let failed = 0
if pair_p > unset & pair_n > unset & coil > unset
  let tail_p = (-pair_p - coil)*1e3
  let tail_n = (-pair_n + coil)*1e3
  let err_p = abs(tail_p - 2)/2*100
  let err_n = abs(tail_n - 2)/2*100
  echo "main_tail_ma = $&tail_p"
  echo "main_tail_ma = $&tail_n"
  echo "main_ratio_err_pct = $&err_p"
  echo "main_ratio_err_pct = $&err_n"
else
  let failed = failed + 1
end
if aux_p > unset & aux_n > unset
  let aux_tail_p = -aux_p*1e6
  let aux_tail_n = -aux_n*1e6
  let aux_err_p = abs(aux_tail_p - 39)/39*100
  let aux_err_n = abs(aux_tail_n - 39)/39*100
  echo "aux_tail_ua = $&aux_tail_p"
  echo "aux_tail_ua = $&aux_tail_n"
  echo "aux_ratio_err_pct = $&aux_err_p"
  echo "aux_ratio_err_pct = $&aux_err_n"
else
  let failed = failed + 1
end
if aux_off_p > unset & aux_off_n > unset
  let off_p = abs(aux_off_p)*1e6
  let off_n = abs(aux_off_n)*1e6
  echo "aux_off_ua = $&off_p"
  echo "aux_off_ua = $&off_n"
else
  let failed = failed + 1
end
if deg_p_v > unset & deg_n_v > unset
  echo "deg_v = $&deg_p_v"
  echo "deg_v = $&deg_n_v"
else
  let failed = failed + 1
end
if vgm_v > unset
  echo "vgm_v = $&vgm_v"
else
  let failed = failed + 1
end
if vtm_v > unset
  echo "vtm_v = $&vtm_v"
else
  let failed = failed + 1
end
if vta_v > unset
  echo "vta_v = $&vta_v"
else
  let failed = failed + 1
end
if idd > unset
  let bias_idd = idd*1e6
  echo "bias_idd_ua = $&bias_idd"
else
  let failed = failed + 1
end
if idd_off > unset
  let bias_idd_off = idd_off*1e6
  echo "bias_idd_off_ua = $&bias_idd_off"
else
  let failed = failed + 1
end
if failed > 0
  echo "bias: $&failed measurement groups failed"
end
.endc
.end
