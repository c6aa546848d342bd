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
Xtrim tl0 tl1 tl2 tl3 tp0 tp1 tp2 0 board_trim
Xdut rf_p rf_n lo_p lo_n if_p if_n deg_p deg_n iref range aux_en tl0 tl1 tl2 tl3 tp0 tp1 tp2 vdd 0 mauve
Xcoil deg_p deg_n 0 board_coil
Xifl if_p if_n 0 board_ifload

* test currents into the summing nodes and the IF pins, AC only
Isum xdut.xcore.sum_n xdut.xcore.sum_p dc 0 ac 0
Iif if_n if_p dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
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
set t_kelvin = "$&t_circuit"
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
      alter iif acmag = 0
      alter vrfp acmag = 1
      noise v(if_p,if_n) vrfp lin 1 $freq $freq 1

      * square the densities, which ngspice gives in V/sqrt(Hz)
      let total = -1
      let source = -1
      let total = onoise_spectrum^2
      let source = onoise_rsp^2 + onoise_rsn^2
      if (total <= 0) | (source <= 0) | (source >= total)
        echo "error: noise analysis at $freq Hz failed"
        quit 1
      end
      set total_text = "$&total"
      set source_text = "$&source"

      * check that the source resistors sit at 290 K
      let gain2 = (onoise_spectrum/inoise_spectrum)^2
      let t_source = onoise_rsp^2/(4*boltzmann*25*gain2)
      if abs(t_source - 290) > 1
        echo "error: source resistors make noise at $&t_source K, not 290 K"
        quit 1
      end

      * keep every contribution of the RF band for the post script
      * The core's devices are renumbered once it is extracted, so the deck names none of them.
      if ($n = 1) & ($side < 0)
        echo "source resistors at $&t_source K"
        write nf_contributions.raw
      end

      * take the IF-side noise from the output impedance
      * The loads, the shunt and the board load are passive, so their noise at the IF pins is
      * 4kT Re Z at the circuit temperature.
      alter vrfp acmag = 0
      alter iif acmag = 1
      ac lin 1 $freq $freq
      let load = -1
      let load = 4*boltzmann*($t_kelvin + 273.15)*real(v(if_p) - v(if_n))
      if (load <= 0) | (load >= $total_text)
        echo "error: IF-side noise at $freq Hz is $&load V^2/Hz, outside zero to the total"
        quit 1
      end
      set load_text = "$&load"

      * inject the test current at the summing nodes
      alter iif acmag = 0
      alter isum acmag = 1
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
