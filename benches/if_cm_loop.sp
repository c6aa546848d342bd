Mauve IF common-mode loop step
.include benches/application.sp
.include ip/mauve_core.sp
.include ip/mauve.sp
.csparam vddc={vdd}

* supply, reference and static pins
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vrange range 0 {vdd}
Vaux aux_en 0 {vdd}

* RF source at rest, 25 ohm per side
Rsp in_p 0 25
Rsn in_n 0 25
Xmp in_p rf_p 0 board_match
Xmn in_n rf_n 0 board_match

* LO frozen, 50 ohm each
Vlop lsp 0 {vdd}
Vlon lsn 0 0
Rlop lsp lo_p 50
Rlon lsn lo_n 50

* mixer and board parts
Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en tl0 tl1 tl2 tl3 tp0 tp1 tp2 vdd 0 mauve
Xcoil deg_p deg_n 0 board_coil
Xifl if_p if_n 0 board_ifload

* common-mode current step into both IF pins
* 50 uA a pin moves the common mode about 13 mV with the loop open, so the loop stays linear.
Istp 0 if_p pulse(0 50u 200n 1n 1n 1 2)
Istn 0 if_n pulse(0 50u 200n 1n 1n 1 2)

.control
set num_threads=1

* run the step in the high range with the auxiliary path on, then in the low range with it off
foreach case high_on low_off
  tran 0.2n 600n 0 0.2n
  let cm = (v(if_p) + v(if_n))/2
  let before = -1
  let final = -1
  meas tran before avg cm from=150n to=199n
  meas tran final avg cm from=550n to=600n
  if (before < 0) | (final < 0)
    echo "error: the common-mode measures did not run"
    quit 1
  end

  * peak excursion after the step, which the loop then pulls back
  let window = time ge 200n
  let excursion = cm - before
  let peak = vecmax(excursion*window)
  if peak < 1e-3
    echo "error: the step moved the common mode only $&peak V"
    quit 1
  end
  let residual = (final - before)*1000
  let peak_mv = peak*1000

  * ringing: the swing past the final value once the peak has passed, in percent of the peak
  * The peak comes within 10 ns, set by the IF pole, so the count starts 20 ns after the step.
  let after = time ge 220n
  let ring = 100*vecmax((final - cm)*after)/peak
  if ring < 0
    let ring = 0
  end

  * settling to 2 % of the peak excursion
  let outside = (abs(cm - final) gt 0.02*peak) * window
  let settle = (vecmax(outside*time) - 200n)*1e9
  echo "cm_loop_peak_{$case}_mv = $&peak_mv"
  echo "cm_loop_residual_{$case}_mv = $&residual"
  echo "cm_loop_ringing_{$case}_pct = $&ring"
  echo "cm_loop_settle_{$case}_ns = $&settle"

  * switch to the low range with the auxiliary path off
  alter vrange dc = 0
  alter vaux dc = 0
end
.endc
.end
