Mauve noise figure
* The SSB noise figure is an estimate. ngspice has no periodic noise analysis, so .noise runs with
* the LO frozen (LO_P high), and benches/noise_figure.tcl folds the bands at the odd LO harmonics.
.include benches/application.sp
.include ip/mauve_core.sp
.include ip/mauve.sp

* supply, reference and static pins
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vrange range 0 {vdd}
Vaux aux_en 0 {vdd}

* RF source, 25 ohm per side
Vrfp src_p 0 dc 0 ac 1
Vrfn src_n 0 dc 0
Rsp src_p in_p 25
Rsn src_n in_n 25
Xmp in_p rf_p 0 board_match
Xmn in_n rf_n 0 board_match

* LO frozen, 50 ohm each
Vlop lsp 0 {vdd}
Vlon lsn 0 0
Rlop lsp lo_p 50
Rlon lsn lo_n 50

* mixer and board parts
Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en vdd 0 mauve
Xcoil deg_p deg_n 0 board_coil
Xifl if_p if_n 0 board_ifload

* test current into the summing nodes, AC only
Isum xdut.xcore.sum_n xdut.xcore.sum_p dc 0 ac 0

.control
set num_threads=1
option reltol=1e-5
let f_lo = 1230e6
let f_if = 360e6
let boltzmann = 1.380649e-23

* find the circuit temperature
op
let vif = -1
let vif = v(if_p)
if vif <= 0
  echo "error: operating point failed"
  quit 1
end
let t_circuit = @rsp[temp]
echo "circuit at $&t_circuit C, IF common mode $&vif V"

* hold the source resistors at 290 K
* Set dtemp from the circuit temperature instead of giving temp=16.85 on the instance. In this
* ngspice an instance temp makes resistor noise at temp + 300.15 K (317 K) at every corner.
let dtemp_source = 16.85 - t_circuit
alter rsp dtemp = $&dtemp_source
alter rsn dtemp = $&dtemp_source

echo "# freq_hz  n  onoise2_total  onoise2_load  onoise2_source  h2 (V^2/Hz, V^2/Hz, V^2/Hz, ohm^2)" > nf_bands.txt

foreach n 0 1 3 5 7
  foreach side -1 1
    if ($n > 0) | ($side > 0)
      let f = $n*f_lo + $side*f_if
      set freq = "$&f"

      * run the noise analysis
      alter isum acmag = 0
      alter vrfp acmag = 1
      noise v(if_p,if_n) vrfp lin 1 $freq $freq 1

      * square the densities, which ngspice gives in V/sqrt(Hz)
      let total = -1
      let load = -1
      let source = -1
      let total = onoise_spectrum^2
      let load = onoise_r.xdut.xcore.xq.xrlp.rbody^2 + onoise_r.xdut.xcore.xq.xrlp.rhead^2 + onoise_r.xdut.xcore.xq.xrln.rbody^2 + onoise_r.xdut.xcore.xq.xrln.rhead^2 + onoise_r.xdut.xcore.xq.xrsp.rbody^2 + onoise_r.xdut.xcore.xq.xrsp.rhead^2 + onoise_r.xdut.xcore.xq.xrsn.rbody^2 + onoise_r.xdut.xcore.xq.xrsn.rhead^2 + onoise_r.xdut.xcore.xq.xrbp.rbody^2 + onoise_r.xdut.xcore.xq.xrbp.rhead^2 + onoise_r.xdut.xcore.xq.xrbn.rbody^2 + onoise_r.xdut.xcore.xq.xrbn.rhead^2 + onoise_r.xifl.rl^2
      let source = onoise_rsp^2 + onoise_rsn^2
      if (total <= 0) | (load <= 0) | (source <= 0) | (load >= total) | (source >= total)
        echo "error: noise analysis at $freq Hz failed"
        quit 1
      end
      set total_text = "$&total"
      set load_text = "$&load"
      set source_text = "$&source"

      * check that the source resistors sit at 290 K
      let gain2 = (onoise_spectrum/inoise_spectrum)^2
      let t_source = onoise_rsp^2/(4*boltzmann*25*gain2)
      if abs(t_source - 290) > 1
        echo "error: source resistors make noise at $&t_source K, not 290 K"
        quit 1
      end

      if ($n = 1) & ($side < 0)
        echo "source resistors at $&t_source K"

        * check that every poly resistor of the core makes noise
        set failed = 0
        foreach resistor xq.xrlp xq.xrln xq.xrsp xq.xrsn xq.xrbp xq.xrbn xgm.xrbp xgm.xrbn xgm.xrtp1 xgm.xrtp2 xgm.xrtn1 xgm.xrtn2 xga.xra1 xga.xra2 xph.xrp xph.xrn
          foreach part rhead rbody
            let part_noise = -1
            let part_noise = onoise_r.xdut.xcore.{$resistor}.{$part}
            if part_noise <= 0
              echo "error: poly resistor $resistor ($part) makes no noise"
              set failed = 1
            end
          end
        end
        if $failed = 1
          quit 1
        end
        echo "every poly resistor of the core makes noise"

        * group the contributors
        set groups = ( "source resistors" "input match" "degeneration coil" "main pair" "main tail fets" "main tail resistors" "gate bias resistors" "phase arms" "aux pair" "aux tails" "aux degeneration" "switches" "quad loads" "low-range shunt" "board load resistor" "local oscillator buffer and source" "bias and other" )
        let share = vector(17)
        let share[0] = onoise_rsp^2 + onoise_rsn^2
        let share[1] = 0
        foreach side_match xmp xmn
          let share[1] = share[1] + onoise_r.{$side_match}.rcb^2 + onoise_r.{$side_match}.rlm^2 + onoise_r.{$side_match}.rcp^2
        end
        let share[2] = onoise_r.xcoil.rld^2
        let share[3] = onoise.m.xdut.xcore.xgm.xmp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xcore.xgm.xmn.msky130_fd_pr__nfet_01v8^2
        let share[4] = onoise.m.xdut.xcore.xgm.xtp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xcore.xgm.xtn.msky130_fd_pr__nfet_01v8^2
        let share[5] = 0
        foreach resistor xgm.xrtp1 xgm.xrtp2 xgm.xrtn1 xgm.xrtn2
          let share[5] = share[5] + onoise_r.xdut.xcore.{$resistor}.rhead^2 + onoise_r.xdut.xcore.{$resistor}.rbody^2
        end
        let share[6] = 0
        foreach resistor xgm.xrbp xgm.xrbn
          let share[6] = share[6] + onoise_r.xdut.xcore.{$resistor}.rhead^2 + onoise_r.xdut.xcore.{$resistor}.rbody^2
        end
        let share[7] = 0
        foreach resistor xph.xrp xph.xrn
          let share[7] = share[7] + onoise_r.xdut.xcore.{$resistor}.rhead^2 + onoise_r.xdut.xcore.{$resistor}.rbody^2
        end
        let share[8] = onoise.m.xdut.xcore.xga.xm1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xcore.xga.xm2.msky130_fd_pr__nfet_01v8^2
        let share[9] = onoise.m.xdut.xcore.xga.xtp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xcore.xga.xtn.msky130_fd_pr__nfet_01v8^2
        let share[10] = onoise_r.xdut.xcore.xga.xra1.rhead^2 + onoise_r.xdut.xcore.xga.xra1.rbody^2 + onoise_r.xdut.xcore.xga.xra2.rhead^2 + onoise_r.xdut.xcore.xga.xra2.rbody^2
        let share[11] = 0
        foreach switch xs1 xs2 xs3 xs4
          let share[11] = share[11] + onoise.m.xdut.xcore.xq.{$switch}.msky130_fd_pr__nfet_01v8_lvt^2
        end
        let share[12] = 0
        foreach resistor xq.xrlp xq.xrln
          let share[12] = share[12] + onoise_r.xdut.xcore.{$resistor}.rhead^2 + onoise_r.xdut.xcore.{$resistor}.rbody^2
        end
        let share[13] = onoise.m.xdut.xcore.xq.xsw.msky130_fd_pr__nfet_01v8^2
        foreach resistor xq.xrsp xq.xrsn xq.xrbp xq.xrbn
          let share[13] = share[13] + onoise_r.xdut.xcore.{$resistor}.rhead^2 + onoise_r.xdut.xcore.{$resistor}.rbody^2
        end
        let share[14] = onoise_r.xifl.rl^2
        let share[15] = onoise_rlop^2 + onoise_rlon^2
        foreach stage xn1p xn1n xn2p xn2n
          let share[15] = share[15] + onoise.m.xdut.xlo.{$stage}.msky130_fd_pr__nfet_01v8^2
        end
        foreach stage xp1p xp1n xp2p xp2n
          let share[15] = share[15] + onoise.m.xdut.xlo.{$stage}.msky130_fd_pr__pfet_01v8^2
        end
        let share[16] = 0
        let share[16] = total - mean(share)*length(share)
        let share = 100*share/total

        * list the largest contributors
        echo "largest contributors at 870 MHz, percent of the output noise:"
        repeat 17
          let top = vecmax(share)
          if top < 1
            break
          end
          let index = 0
          while share[index] < top
            let index = index + 1
          end
          let label = index + 1
          let percent = floor(10*top + 0.5)/10
          echo "  $&percent  $groups[$&label]"
          let share[index] = -1
        end
      end

      * inject the test current at the summing nodes
      alter isum acmag = 1
      alter vrfp acmag = 0
      ac lin 1 $freq $freq
      let h2 = -1
      let h2 = mag(v(if_p) - v(if_n))^2
      if h2 <= 0
        echo "error: AC analysis at $freq Hz failed"
        quit 1
      end

      echo "band n $n at $freq Hz: total $total_text, load $load_text, source $source_text V^2/Hz, h2 $&h2 ohm^2"
      echo "$freq  $n  $total_text  $load_text  $source_text  $&h2" >> nf_bands.txt
    end
  end
end
echo "wrote nf_bands.txt"
.endc
.end
