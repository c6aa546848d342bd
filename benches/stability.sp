Mauve input stability
.include benches/application.sp
.include ip/mauve_core.sp
.include ip/mauve.sp
.csparam vddc={vdd}

* supply, reference and static pins
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vrange range 0 {vdd}
Vaux aux_en 0 {vdd}

* RF source halves and match
* The AC runs shrink the 25 ohm halves to 1 mohm, so the sources drive the match directly.
Vinp src_p 0 dc 0 ac 0.5
Vinn src_n 0 dc 0 ac 0.5 180
Rsp src_p in_p 25
Rsn src_n in_n 25
Xmp in_p rf_p 0 board_match
Xmn in_n rf_n 0 board_match

* LO: 1230 MHz, 50 ps 10-90% edges, 50 ohm each
* The dc values freeze the LO for the AC runs.
Vlop lsp 0 dc 0 pulse(0 {vdd} 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})
Vlon lsn 0 dc {vdd} pulse({vdd} 0 0 {lo_ramp} {lo_ramp} {lo_width} {lo_period})
Rlop lsp lo_p 50
Rlon lsn lo_n 50

* kick: 1 mA for 50 ps into each RF pin, then -1 mA for 50 ps
* The second half cancels the charge, so the DC blocks are left uncharged and the ringing has no
* slow tail to sit on. The control section sets the gains, which are zero in the reference run.
Vkick kick 0 pwl(0 0 4.1n 0 4.11n 1 4.15n 1 4.16n -1 4.2n -1 4.21n 0)
Gkp 0 rf_p kick 0 0
Gkn 0 rf_n kick 0 0

* mixer and board parts
Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en tl0 tl1 tl2 tl3 tp0 tp1 tp2 vdd 0 mauve
Xcoil deg_p deg_n 0 board_coil
Xifl if_p if_n 0 board_ifload

.options reltol=1e-5 abstol=1e-12 vntol=1e-7 method=gear noinit
.control
set num_threads=1
save v(in_p) v(in_n) i(vinp) i(vinn) v(rf_p) v(rf_n)
set failed = 0

* measure the input impedance with the LO frozen
* Both are taken at the match inputs. Differential mode is (V_p - V_n)/((I_p - I_n)/2), the load
* of the 50 ohm differential source. Common mode is V/(I_p + I_n), the load of the two 25 ohm
* halves in parallel. The sweeps run twice: through the stated board, then through a lossless
* one with every board part at Q 1000, so the input must be passive without the board's loss.
foreach lossless 0 1
  set board = lossy
  if $lossless eq 1
    set board = lossless
    alterparam q_block = 1000
    alterparam q_match_l = 1000
    alterparam q_match_c = 1000
    alterparam q_coil = 1000
    reset
  end
  alter rsp = 1m
  alter rsn = 1m
  set rmin_dm = 1e9
  set rmin_cm = 1e9
  set fmin_dm = 0
  set fmin_cm = 0
  set aux_dm = 1
  set aux_cm = 1
  set lo_dm = 1
  set lo_cm = 1
  foreach aux 1 0
    set auxtext = high
    alter vaux dc = $&vddc
    if $aux eq 0
      alter vaux dc = 0
      set auxtext = low
    end
    foreach lo 1 0
      alter vlop dc = $&vddc
      alter vlon dc = 0
      if $lo eq 0
        alter vlop dc = 0
        alter vlon dc = $&vddc
      end
      alter @vinn[acphase] = 180
      foreach mode 1 0
        ac dec 100 10meg 10g
        let ip = -i(vinp)
        let in = -i(vinn)
        if $mode eq 1
          let z = (v(in_p) - v(in_n)) / ((ip - in) / 2)
          set modetext = differential
        else
          let z = (v(in_p) + v(in_n)) / 2 / (ip + in)
          set modetext = common
        end
        let r = real(z)
        let rlow = vecmin(r)
        let flow = vecmax(real(frequency) * (r le rlow))
        if $lo eq 1
          echo "sweep: $board board, AUX_EN $auxtext, LO_P high, $modetext mode, least real part $&rlow ohm at $&flow Hz"
        else
          echo "sweep: $board board, AUX_EN $auxtext, LO_N high, $modetext mode, least real part $&rlow ohm at $&flow Hz"
        end
        if length(r) ne 301
          echo "error: AC sweep incomplete"
          set failed = 1
        end

        * keep the worst sweep per mode
        if $mode eq 1
          if rlow lt $rmin_dm
            set rmin_dm = "$&rlow"
            set fmin_dm = "$&flow"
            set aux_dm = $aux
            set lo_dm = $lo
          end
        else
          if rlow lt $rmin_cm
            set rmin_cm = "$&rlow"
            set fmin_cm = "$&flow"
            set aux_cm = $aux
            set lo_cm = $lo
          end
        end

        * switch the source to common mode for the next sweep
        alter @vinn[acphase] = 0
      end
    end
  end

  * report the least real part
  foreach mode 1 0
    if $mode eq 1
      set modetext = differential
      set rmin = $rmin_dm
      set fmin = $fmin_dm
      set aux = $aux_dm
      set lo = $lo_dm
    else
      set modetext = common
      set rmin = $rmin_cm
      set fmin = $fmin_cm
      set aux = $aux_cm
      set lo = $lo_cm
    end
    set auxtext = low
    if $aux eq 1
      set auxtext = high
    end
    if $lo eq 1
      echo "worst $modetext mode, $board board: $rmin ohm at $fmin Hz, LO_P high, AUX_EN $auxtext"
    else
      echo "worst $modetext mode, $board board: $rmin ohm at $fmin Hz, LO_N high, AUX_EN $auxtext"
    end
  end
  let rmin = $rmin_dm
  if $rmin_cm lt $rmin_dm
    let rmin = $rmin_cm
  end
  if rmin gt -1e6 and rmin lt 1e6
    if $lossless eq 0
      echo "min_rin_dm_ohm = $rmin_dm"
      echo "min_rin_cm_ohm = $rmin_cm"
      echo "min_rin_ohm = $&rmin"
    else
      echo "min_rin_lossless_dm_ohm = $rmin_dm"
      echo "min_rin_lossless_cm_ohm = $rmin_cm"
      echo "min_rin_lossless_ohm = $&rmin"
    end
  else
    echo "error: input real part not computed"
    set failed = 1
  end
end

* return to the stated board for the kick
alterparam q_block = 100
alterparam q_match_l = 30
alterparam q_match_c = 100
alterparam q_coil = 20
reset

* kick the input with the LO running
* Each kick run is subtracted from a run without the kick, which removes the LO-driven part.
* The decay compares half the peak-to-peak deviation of the RF pins in a 1.5 ns window that
* starts as the kick ends with the same window 5 ns later.
alter rsp = 25
alter rsn = 25
alter vaux dc = $&vddc
alter vlop dc = 0
alter vlon dc = $&vddc

* run without the kick
echo "kick: reference run"
tran 4p 10.8n 0 4p
linearize v(rf_p) v(rf_n)
let ref_dm = v(rf_p) - v(rf_n)
let ref_cm = (v(rf_p) + v(rf_n)) / 2
set refplot = $curplot

* kick each mode
set decay_dm = 1e9
set decay_cm = 1e9
foreach mode 1 0
  set modetext = differential
  alter @gkp[gain] = 1m
  alter @gkn[gain] = -1m
  if $mode eq 0
    set modetext = common
    alter @gkn[gain] = 1m
  end
  echo "kick: $modetext mode run"
  tran 4p 10.8n 0 4p
  if vecmax(time) lt 10.79n
    echo "error: kick run stopped early"
    set failed = 1
  end
  linearize v(rf_p) v(rf_n)
  let nref = length({$refplot}.time)
  if length(time) ne nref
    echo "error: kick run and reference differ in length"
    set failed = 1
  end
  if $mode eq 1
    let dev = v(rf_p) - v(rf_n) - {$refplot}.ref_dm
  else
    let dev = (v(rf_p) + v(rf_n)) / 2 - {$refplot}.ref_cm
  end
  let early = (time ge 4.21n) * (time le 5.71n)
  let late = (time ge 9.21n) * (time le 10.71n)
  let amp_early = (vecmax(dev * early - (1 - early)) - vecmin(dev * early + (1 - early))) / 2
  let amp_late = (vecmax(dev * late - (1 - late)) - vecmin(dev * late + (1 - late))) / 2
  let amp_pre = vecmax(abs(dev * (time lt 4.1n)))
  let decay = 20 * log10(amp_early / amp_late)
  echo "kick: $modetext mode ringing $&amp_early V early, $&amp_late V late, $&amp_pre V before the kick"
  if amp_pre gt amp_late
    echo "error: kick run departs from the reference before the kick"
    set failed = 1
  end
  if $mode eq 1
    set decay_dm = "$&decay"
  else
    set decay_cm = "$&decay"
  end
end

* report the decay
let decay_dm = $decay_dm
let decay_cm = $decay_cm
if decay_dm gt -1e3 and decay_dm lt 1e3 and decay_cm gt -1e3 and decay_cm lt 1e3
  let decay = decay_dm
  if decay_cm lt decay_dm
    let decay = decay_cm
  end
  echo "kick_decay_dm_db = $&decay_dm"
  echo "kick_decay_cm_db = $&decay_cm"
  echo "kick_decay_db = $&decay"
else
  echo "error: kick decay not computed"
  set failed = 1
end

if $failed eq 1
  quit 1
end
.endc
.end
