Mauve input 1 dB compression
.include benches/application.sp
.include ip/mauve_core.sp
.include ip/mauve.sp
.csparam vddc={vdd}

* supply, reference and static pins
* RANGE is held low, the range where IIP3 is specified.
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vrange range 0 0
Vaux aux_en 0 {vdd}

* RF source: one 870 MHz tone, antiphase halves of 25 ohm, amplitude set per point
Vsp src_p 0 sin(0 10m 870e6)
Vsn src_n 0 sin(0 -10m 870e6)
Rsp src_p in_p 25
Rsn src_n in_n 25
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
save v(if_p) v(if_n) v(deg_p) v(xdut.xcore.sum_p) v(xdut.xcore.sum_n)

* The window is one 30 MHz period (29 RF, 41 LO and 12 IF periods) after 20 ns of settling.
* The step divides both exactly, so the window holds 8000 linearized samples.
* Keep the times quoted, because set rounds an unquoted number to six digits.
set tstep = "4.16666667e-12"
set tsettle = "20e-9"
set tstop = "53.3333333e-9"
set summin = 10
set first = 1
echo "# aux power_dbm gain_db" > p1db.txt

foreach aux 1 0
  if $aux = 1
    alter vaux dc = $&vddc
  else
    alter vaux dc = 0
  end
  set reference = "none"
  set past = 0

  * Stop at the first point 1 dB under the -30 dBm gain, which is all the crossing needs.
  foreach pdbm -30 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2
    * set the tone, half the EMF per side in antiphase
    let p = $pdbm
    let amp = sqrt(400*10^((p-30)/10))/2
    let ampn = -amp
    alter @vsp[sin] = [ 0 $&amp 870e6 ]
    alter @vsn[sin] = [ 0 $&ampn 870e6 ]
    set tamp = "$&amp"
    tran $tstep $tstop 0 5p

    * gate the window, edges half a step early
    linearize v(if_p) v(if_n) v(deg_p) v(xdut.xcore.sum_p) v(xdut.xcore.sum_n)
    let count = 0
    let ok = 0
    let half = $tstep/2
    let gate = (time gt $tsettle - half) * (time lt $tstop - half)
    let count = mean(gate)*length(gate)
    if abs(count - 8000) > 0.5
      echo "error: window holds $&count samples, 8000 expected"
      quit 1
    end

    * take the 360 MHz bin of the differential IF
    let vif = v(if_p) - v(if_n)
    let re = mean(vif*cos(2*pi*360e6*time)*gate)/mean(gate)
    let im = mean(vif*sin(2*pi*360e6*time)*gate)/mean(gate)
    let aif = 2*sqrt(re^2 + im^2)
    let ok = (aif gt 1e-9) * (aif lt 10)
    if ok < 0.5
      echo "error: IF amplitude $&aif V at $pdbm dBm is not usable"
      quit 1
    end
    let gain = 20*log10(aif/$tamp)
    echo "$aux $pdbm $&gain" >> p1db.txt
    if $pdbm = -30
      set reference = "$&gain"
    else
      let compressed = gain le ($reference - 1.0)
      set past = "$&compressed"
    end
    echo "point aux $aux, $pdbm dBm: IF $&aif V, gain $&gain dB"

    * track the lowest summing node
    let sum_low = vecmin(v(xdut.xcore.sum_p)*gate + 10*(1-gate))
    let sum_min = vecmin(v(xdut.xcore.sum_n)*gate + 10*(1-gate))
    if sum_low < sum_min
      let sum_min = sum_low
    end
    if sum_min < $summin
      set summin = "$&sum_min"
    end
    if $first = 1
      let deg = mean(v(deg_p)*gate)/mean(gate)
      set degv = "$&deg"
      set first = 0
    end
    destroy all
    if $past = 1
      break
    end
  end
end

echo "sum_min_v = $summin"
echo "deg_v = $degv"
.endc
.end
