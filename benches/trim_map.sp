Mauve trim map, block run
.include benches/application.sp

* supply, reference and enable
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vaux aux_en 0 {vdd}
Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xbias iref aux_en tl0 tl1 tl2 tl3 vtm vta vgm vdd 0 mauve_bias

* summing nodes held at their level with the quad running, each path on its own sources
Vsp sum_p 0 0.75
Vsn sum_n 0 0.75
Vap aux_p 0 0.75
Van aux_n 0 0.75

* two tones of tone_dbm each, antiphase halves of 25 ohm
.param tone_dbm=-26
.param emf={sqrt(400*pwr(10, (tone_dbm-30)/10))/2}
V1p s1p 0 sin(0 {emf} 865e6)
V2p src_p s1p sin(0 {emf} 875e6)
V1n s1n 0 sin(0 {-emf} 865e6)
V2n src_n s1n sin(0 {-emf} 875e6)
Rsp src_p in_p 25
Rsn src_n in_n 25

* main path with its board, the lattice and the auxiliary pair
Xmp in_p rf_p 0 board_match
Xmn in_n rf_n 0 board_match
Xg rf_p rf_n deg_p deg_n sum_p sum_n vgm vtm 0 mauve_gm_main
Xc deg_p deg_n 0 board_coil
Xph rf_p rf_n ga_p ga_n tp0 tp1 tp2 vdd 0 mauve_phase
Xa ga_p ga_n aux_p aux_n vta 0 mauve_gm_aux

.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear
.control
set num_threads=1
save i(vsp) i(vsn) i(vap) i(van) v(rf_p) v(rf_n)
set step = 5p

* each level code at the nominal phase code, 4
foreach level 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam level_code = $level
  alterparam phase_code = 4
  reset
  tran $step 240n 0 $step
  linearize i(vsp) i(vsn) i(vap) i(van) v(rf_p) v(rf_n)
  let main = i(vsn) - i(vsp)
  let aux = i(van) - i(vap)
  let pin = v(rf_p) - v(rf_n)
  set file = map_{$level}_4.txt
  wrdata $file main aux pin
end

* each phase code at the nominal level code, 8
foreach phase 0 1 2 3 5 6 7
  alterparam level_code = 8
  alterparam phase_code = $phase
  reset
  tran $step 240n 0 $step
  linearize i(vsp) i(vsn) i(vap) i(van) v(rf_p) v(rf_n)
  let main = i(vsn) - i(vsp)
  let aux = i(van) - i(vap)
  let pin = v(rf_p) - v(rf_n)
  set file = map_8_{$phase}.txt
  wrdata $file main aux pin
end

* corners of the code square, to show that the two trims act apart
foreach level 0 15
  foreach phase 0 7
    alterparam level_code = $level
    alterparam phase_code = $phase
    reset
    tran $step 240n 0 $step
    linearize i(vsp) i(vsn) i(vap) i(van) v(rf_p) v(rf_n)
    let main = i(vsn) - i(vsp)
    let aux = i(van) - i(vap)
    let pin = v(rf_p) - v(rf_n)
    set file = map_{$level}_{$phase}.txt
    wrdata $file main aux pin
  end
end
.endc
.end
