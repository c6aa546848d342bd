Design review
=============

The plan was reviewed before design work by reading it against the
specification, and each finding was fixed in the plan before circuits were
drawn. Later findings come from the second review of the plan, from the review
of the changed plan in doc/architecture.rst, and from simulation while
building. The last column names the test or run that now covers each case.
Figures are from the schematic at tt unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first phase rule gave no cancellation.
     - With a matched input the main fundamental lags the pin voltage by
       about 75 deg and the main IM3 keeps a compressive stage's relation to
       it. Same-polarity auxiliary drains with a 50 deg lead left the IM3
       phasors 125 deg apart, a 0.7 dB reduction.
     - serious
     - Auxiliary drains crossed onto the summing nodes, and an RC lattice lag
       set from a block run of the main path.
     - main_phase bench (main fundamental -89.2 deg, IM3 80.2 deg against the
       pin's third-order term, lattice lag 89.8 deg) and the twotone rows.
   * - 2
     - The cancellation tolerance was a box and left out the largest term.
     - Inside the old box, a = 1.4 with 25 deg leaves a residual of 0.65
       (3.7 dB). An RC ladder's gain moves the auxiliary IM3 as the cube of
       its gain over corners.
     - serious
     - Residual abs(1 - a e^(j e)) budgeted at 0.18 at typical and 0.35 at
       every corner, term by term. An RC lattice, whose gain does not move
       with RC.
     - Tolerance table in the design notes, filled at tt, ss_cold and
       ff_hot on the extracted core. make crossings shows the residual far
       outside the budget at ss with res and cap low (a 1.59 to 1.75, e -52
       to -36 deg, -2.6 dB of reduction). Three recorded attempts with a fixed
       bias failed (design notes, Attempts at the crossings), and the row is
       listed in signoff/pending.
   * - 3
     - The input shows negative resistance at the pins.
     - In common mode the split tails leave the sources capacitive, and the
       gate conductance goes negative (-0.38 mS per side at 2.2 GHz in the
       stability bench's sweep).
     - serious
     - Row input_passive through the match at the board's RF port, both
       modes, both LO states, AUX_EN high and low, with a kick transient.
     - stability bench, extracted core: min_rin_ohm 10.0 ohm at tt, 10.4 ohm
       at ss_cold and 9.4 ohm at ff_hot, and the project's row
       input_passive_lossless (row 21).
   * - 4
     - The auxiliary current budget was wrong.
     - The plan raised the auxiliary pair to 0.3 to 0.4 mA per side from a
       square-law estimate. Simulated, a 0.35 mA pair with 1 kohm of
       degeneration makes 0.025 uA of IM3 against the main path's 0.5 uA,
       and an undegenerated one with its input attenuated would cost about
       2.2 dB of gain.
     - serious
     - Current set from the simulated IM3 balance: 70 uA per side with
       100 ohm between the sources, fundamental ratio about 0.05.
     - twotone rows (reduction 14.3 dB, gain loss 0.79 dB at tt) and the power
       bench (aux share 3.9%).
   * - 5
     - The planted mirror fault was not caught.
     - Five times the auxiliary current gives a share under 20%, so
       aux_share passes with the fault in.
     - serious
     - The fault is aimed at im3_reduction_typ, held at tt only.
     - The [[fault]] entry in signoff/mauve.toml.
   * - 6
     - The headroom stack did not close with quiet tails.
     - A 2 mA tail no noisier than 150 ohm needs about 0.4 V, and 20 um
       switches need about 1.1 V of V_GS at ss_cold, so the summing node's
       dip at each LO edge eats the main pair's V_DS.
     - serious
     - DEG at 0.40 to 0.45 V from a replica stack, lvt switches 24/0.15, and
       every transient bench prints sum_min_v and DEG.
     - Row sum_headroom (sum_min_v minus DEG at least 0.15 V) at every corner,
       0.28 V at tt and 0.17 V at ss_cold.
   * - 7
     - The noise estimate read low.
     - A source at 85 C scales F - 1 by 290/358, and bands read through the
       output pole at their own frequency put the folded tail noise 1.6 dB
       low.
     - serious
     - Source resistors at 290 K, each band referred to SUM through its own
       frozen transfer, harmonic bands to the 7th.
     - Known-answer tests of benches/noise_figure.tcl, and the noise bench,
       which checks its source temperature on every run.
   * - 8
     - The numerical floor of IM3 was not shown.
     - IM3 at -64 to -75 dBc is close to reltol times the signal, and a linear
       test network cannot show the floor.
     - serious
     - A floor run inside twotone that fails the bench below 15 dB of margin,
       and a recorded convergence run outside CI.
     - floor_margin_db in twotone, and make convergence (design notes).
   * - 9
     - A model fitted to DC transfers could not agree.
     - Without the gate-source, pad and source-node capacitances the model's
       main IM3 moves about 30 deg and 10 dB.
     - serious
     - Per-side polynomials with the capacitances as elements from a block
       .ac, and a check of the complex a3/a1 against a block two-tone run.
     - The model bench: each device's charge derivatives at its operating
       point, and the paths' complex a3/a1 at 870 MHz checked against the
       transistors' block runs (model in CI, tt: main -0.05 dB and +0.3 deg,
       auxiliary +0.07 dB and -0.8 deg after the fit). model_agreement.
   * - 10
     - The CPU budget left out faults and extraction.
     - Schematic rows alone were estimated at 18 minutes on 8 cores.
     - serious
     - CI budgeted by phase, faults aimed at rows held at tt only.
     - CI time by phase, printed by make test.
   * - 11
     - The IF common mode moved by about 0.3 V in the low range.
     - A shunt to VDD that halves the gain carries DC, and lifts the IF level
       from VDD - 0.59 V to VDD - 0.26 V, so a DC-coupled next stage leaves
       its input range.
     - serious
     - The low-range shunt sits across IF_P and IF_N, so it carries no DC.
     - Rows if_range_cm_step and if_level on the twotone bench at every
       corner.
   * - 12
     - The quad's common source fell toward DEG at each LO edge at ss_cold
       (review of the changed plan).
     - At ss_cold a 24/0.15 lvt switch needs about 0.78 V of V_GS at the
       crossing, which leaves SUM about 0.1 V above DEG. The twotone run at
       ss_cold measured sum_margin_v of 0.098 V, under the 0.15 V rule, and an
       IM3 reduction of 5.3 dB there.
     - serious
     - Switches widened to 36/0.15 and the LO buffer scaled by 1.5 to keep its
       edges. The buffer's measured crossing is 1.41 V, so the review's second
       case (a crossing under 0.85 V) did not hold.
     - Row sum_headroom: 0.17 V at ss_cold after the fix. IM3 reduction 11.3 dB
       there.
   * - 13
     - The low-range PMOS switch was off at ss_cold (review of the changed
       plan).
     - The PMOS sits at the IF common mode, about VDD - 0.6 V, so its V_SG is
       1.1 V at ss_cold against a threshold of about 1.2 V. The twotone run at
       ss_cold measured a range step of 2.8 dB against 4 to 8 dB.
     - serious
     - The shunt is now AC-coupled through 6 pF capacitors, and its NMOS
       switch sits at VSS with the whole supply as gate drive.
     - Row function_range: 6.3 dB at ss_cold after the fix.
   * - 14
     - The LO buffer's current was understated (review of the changed plan).
     - Charging the quad and output-stage gates alone takes about 0.74 mA at
       1230 MHz, over the 0.7 mA budget.
     - minor
     - The budget is restated from the power bench, and the power row has
       about 14 mW of margin.
     - power bench: 9.7 mW in all at tt.
   * - 15
     - The LO buffer was said to be unable to cross near 1.4 V, so SUM would
       fall to DEG at every edge at ss_cold (second review of the changed
       plan).
     - A hand estimate of the inverter's P/N strength put the crossing at 0.35
       to 0.85 V at ss_cold and SUM at 0.36 to 0.56 V during the edges.
     - serious as claimed, did not hold
     - None. The buffer's inputs are complementary, and the skewed last stage
       crosses high in simulation.
     - lo_buffer bench at ss_cold: crossing 1.40 V, worst edge 33 ps. twotone
       at ss_cold: sum_margin_v 0.17 V.
   * - 16
     - The 6 kohm lattice makes the cancellation depend on a few fF at the
       auxiliary gates (second review of the changed plan).
     - The lattice's output impedance is near 10 kohm, and the auxiliary IM3
       scales as the cube of its gain, so 8 fF of extracted wiring per gate
       would cut the reduction at tt to about 10 dB.
     - moderate
     - Not yet. Lower lattice arms lower the sensitivity but raise the noise
       figure, which has 0.02 dB of margin at ss_cold. The arms went from 6 to
       7 kohm with a smaller auxiliary pair, whose lighter gate keeps more of
       the lattice's gain. The estimated 5 fF wire load per auxiliary gate is in
       mauve_core.
     - The extracted core: each GA net carries 3.7 fF of wiring (1.9 fF to
       VSS, 0.02 fF to the other GA net), and the lattice MIMs were re-centred
       to 2.8 um on it. im3_reduction_typ: 14.84 dB at tt, extracted.
   * - 17
     - The LO buffer budget left out its first stages (second review).
     - C V f over all its gates gives about 1.6 mA.
     - minor
     - The budget is taken from simulation.
     - lo_buffer bench: 1.04 mA at tt with the LO running. power bench.
   * - 18
     - The two-tone load of CI would not fit 30 minutes once the core is
       extracted (second review).
     - With 1 ps steps and 250 ns runs, an extracted corner set and 8 seeds
       were estimated at 2.4 hours of CPU.
     - moderate
     - The decks use a 4 ps maximum step. CI time is printed by phase.
     - CI time by phase in make test, with layout and extraction. Magic's
       extraction with a transistor per finger ran about five times slower
       (power bench 107 s against 22 s), so the benches simulate it with the
       fingers merged into nf (27 s).
   * - 19
     - The floor check would fail a better circuit.
     - Twotone over 24 mismatch samples at tt gave a floor margin down to
       15.6 dB, in the sample whose low range cancels to -127 dBV, against the
       floor run's 375 MHz bin near -142.6 dBV. A slightly deeper cancellation
       failed the bench.
     - serious
     - The 375 MHz bin was the tone commutated by the 163rd LO harmonic,
       folded by the 5 ps output grid. The grid is now 1/163 of the LO period,
       and the larger floor bin fell from -141.2 to -150.9 dBV at tt. A path-on
       bin less than 15 dB over the floor is taken as the floor plus 15 dB, so
       the reduction and the IIP3 read low and the bench does not fail.
     - twotone at tt (floor_margin_db 37.3 dB) and the bound cases of the
       two-tone script's tests.
   * - 20
     - The noise figure had no margin, and the main pair's f_T was too low
       (review of the first cut).
     - 13.98 dB at ss_cold and 85 C against 14 dB on the schematic. The 1.8 pF
       added gate-source MIM put f_T near 1.2 GHz, and the main pair made 35%
       of the output noise.
     - serious
     - A 1 pF MIM, the board match reset, 40 ohm gate stoppers, and a 22 nH
       coil for the drawn core's source capacitance.
     - nf_ssb, extracted: 12.52 dB at tt, 13.35 dB at ss_cold, 11.91 dB at
       ff_hot.
   * - 21
     - The input was passive only through the board's loss (review of the
       first cut).
     - Through a board of Q 1000 the stability bench gave -0.49 ohm in common
       mode near 830 MHz at tt. Damping at the sources made it worse (design
       notes), and a smaller gate MIM made the differential mode active near
       3 GHz (-0.85 ohm).
     - serious
     - Common-mode damping at the gates (1 pF MIMs to a midpoint, 99 ohm to
       VSS), and 40 ohm gate stoppers in series with the whole gate
       capacitance, raised to 45 ohm for the crossing at ss with low passives.
     - The project's row input_passive_lossless, extracted, at tt, ss_cold and
       ff_hot; the crossing at ss with low passives gave -0.03 ohm with 40 ohm
       stoppers and +0.63 ohm with 45 ohm (design notes, Corner crossings).
   * - 22
     - The summing-node headroom had no margin for the drawn SUM nets (review
       of the first cut).
     - sum_margin_v 0.167 V against 0.15 V at ss_cold on the schematic.
     - serious
     - DEG lowered from about 0.42 to 0.32 to 0.35 V with 66 ohm tail resistors
       and a matching VGM replica.
     - Row sum_headroom, extracted: 0.258 V at ss_cold with 138 fF on each SUM
       net.
   * - 23
     - The noise bench named devices that extraction renumbers (review of the
       second-stage plan).
     - The bench read the load resistors' noise by instance name, so on the
       extracted core every corner would end in an error.
     - serious
     - The IF-side noise is 4kT Re Z at the IF pins, and the contributions go
       to a raw file that the post script groups. The per-resistor check runs
       on the schematic only, in a test.
     - nf_ssb on the extracted core, and the noise bench test on the
       schematic in tests/run.tcl.
   * - 24
     - The drawn core's source capacitance cost 2.7 dB of gain (first
       extracted run).
     - With the 30 nH coil the extracted core gave 8.67 dB of gain at tt, a
       reduction of 7.25 dB and a noise figure of 14.83 dB, because each DEG
       net carries 0.33 pF of wiring, mostly in the tail row.
     - serious
     - The board's coil is 22 nH, which restores the effective degeneration
       at 870 MHz.
     - gain_high, extracted: 11.11 dB at tt, 11.57 dB at ss_cold, 10.45 dB at
       ff_hot.
   * - 25
     - The 40 ohm gate stoppers were said to leave the differential input
       active above the coil's self-resonance (review of the changed plan).
     - A hand model of one half-circuit with the coil at Q 1000 put the gate's
       real part at -160 to -450 ohm near 2.2 to 2.5 GHz, and asked for 85 to
       305 ohm of stopper.
     - serious as claimed, did not hold at the locked corners
     - None at the locked corners. The stability bench's sweep through the
       lossless board, on the extracted core, stays positive. At the crossing
       with ss transistors and low passives it read -0.03 ohm near 2.04 GHz,
       so the stoppers went to 45 ohm (+0.63 ohm there, on copies of the
       crossing run).
     - input_passive_lossless, extracted: +2.04, +2.48 and +1.32 ohm at tt,
       ss_cold and ff_hot (10 MHz to 10 GHz); make crossings.
   * - 26
     - The slow corner's noise figure was said to be taken at -40 C (review of
       the changed plan).
     - The budget's 13.4 dB at ss_cold, scaled from -40 C to 85 C, would give
       15.2 dB.
     - moderate as claimed, did not hold
     - None. The row nf_ssb runs the noise bench at 85 C at every corner (ss,
       1.7 V and 85 C for ss_cold), and the budget now says so. The stoppers'
       loss is inside the simulated figure.
     - nf_ssb, extracted, 85 C: 13.35 dB with ss_cold's process and supply.
   * - 27
     - The IF level moves when the auxiliary path is disabled (review of the
       changed plan).
     - With AUX_EN low each load loses 70 uA, so the drop falls by about 20 mV
       and leaves the 0.53 V floor at ff_hot, where it is 0.5304 V with the
       path on.
     - moderate
     - The port table's window is stated with the auxiliary path on, its
       normal state. twotone prints if_drop_off_v, the drop with the path off
       in the high range, so the datasheet can give both levels.
     - twotone at every corner (if_drop_off_v, printed, no row).
   * - 28
     - The benches simulate a merged netlist that nothing was said to check
       (review of the changed plan).
     - A merge that dropped one of six quad-switch fingers would change the
       switch by 17% and pass every check.
     - minor as claimed, did not hold
     - None. The sign-off command's pex check matches a netlist given by
       ``extracted`` against the schematic and requires at least half of
       Magic's capacitance, and the merge script has known-answer tests.
     - pex in signoff/mauve_core.toml and signoff/mauve.toml; the finger
       merge tests.
   * - 29
     - The planned model could not agree on the worse range (review of the
       second-stage plan).
     - Part of the high range's IM3 arises after the quad: the path-off IM3
       steps 7.8 dB between the ranges against a 6.3 dB gain step, so a model
       with linear loads would cancel both ranges alike and read about 7 dB
       off.
     - serious
     - Switches that conduct with their own V_DS, fitted with two-tone
       currents at SUM in both ranges, and SUM kept as a node. The bench
       prints each range's reduction and the path-off step.
     - model bench at tt in CI, extracted: the high range is the worse range
       in both (transistors 15.60 dB, model 15.76 dB, agreement 0.16 dB), and
       the path-off step is 7.77 dB against the model's 8.92 dB.
   * - 30
     - The phase-capacitor fault could not be drawn or reach the extraction
       (review of the second-stage plan).
     - A tenth of the lattice MIM is under the generator's least size, and a
       patch to the schematic alone only breaks LVS.
     - serious
     - The slip is the lattice MIMs left at the generator's default 2 x 2 um,
       patched in the layout script and the schematic together, rebuilt with
       make extract so that the merged extraction the benches simulate
       carries it, and caught by the model's own reduction row.
     - tests/faults/lattice_mim_default.patch on model_reduction_typ caught
       it in the CI run of 724ef89 (lattice lag 69.2 deg against 91.3 deg,
       model reduction 8.73 dB). With the trim segments the patched layout
       shorted RF_P to the substrate (clean-clone run of 4cc89ba), so the
       fault was replaced by tests/faults/aux_mirror_narrow.patch on the same
       row, which read a model reduction of 2.43 dB in a faults-only run of
       ea8c335 (design notes, Design failures).
   * - 31
     - The model's cubic holds near -26 dBm only, so IM3 against tone power is
       an extrapolation (review of the model plan).
     - The device fit spans about the swing at -26 dBm per tone, and the fit's
       scale and advance are taken there. At -16 dBm the gate swing is about
       three times the span.
     - serious
     - None in the model. The record of IM3 against tone power checks the
       model against the transistors at -26 and -36 dBm, and the datasheet
       gives the model's IIP3 from the 3:1 region with that check beside it.
     - make records (the check lines of the model bench at tt, design notes).
   * - 32
     - The mismatch sweep of cancellation depth was not in the plan's steps
       (review of the model plan).
     - Refitting the model per seed needs the seed's transistor runs, and a
       fit that does not converge on a seed fails the bench.
     - serious as claimed, did not hold
     - None. make records runs the model bench on each of the 8 fixed seeds at
       tt on the extracted core, which refits the model per seed; every seed
       converged.
     - make records (doc/records/depth.txt and its plot).
   * - 33
     - agreement_db compares the worse ranges only, so two wrong ranges that
       swap can agree (review of the model plan).
     - Transistors at 20 and 14 dB with a model at 14 and 20 dB read 0 dB.
     - moderate
     - Not changed, because the row is the specification's worse range
       against worse range. The bench prints each range's reduction from both,
       and at tt the high range is the worse in both (15.60 against 15.76 dB)
       while the low ranges differ by 1.8 dB (20.05 against 21.83 dB). At
       ff_hot, where no row holds the model, it reads about 6 dB deeper than
       the transistors' twotone row (design notes). No transistor run away
       from 870 MHz checks the model's band.
     - model bench at tt, printed per range.
   * - 34
     - The lattice fault could not move the model (review of the model plan).
     - A schematic-only patch leaves the extraction as it is, and a
       layout-only patch breaks LVS.
     - serious as claimed, did not hold
     - None. The patch changes the layout script and the schematic together,
       so LVS matches, and the fault is rebuilt with make extract, which
       writes the merged extraction the model is fitted from.
     - The row 30 entry: the model's reduction falls to 8.73 dB at tt.
   * - 35
     - The phase figure is an advance, which no causal element gives, and it
       acts on all of the offsets' content (review of the model plan).
     - The advance is realised as v + tau dv/dt, whose gain is
       sqrt(1 + (omega tau)^2): 1.1 at 2.46 GHz with the 30 ps fitted at
       ss_cold, and more at the LO edges' harmonics, which the summing node
       carries.
     - moderate
     - Not changed. The advance is fitted at 870 MHz, where the fit checks
       the complex a3 of the main path, and the agreement row checks the whole
       mixer at tt with the LO running. The band's edges rest on the model
       alone.
     - model_agreement at tt; the band record is labelled as the model's.
   * - 36
     - The plan's convergence record asks IM3 to fall 30 dB within 0.5 dB for
       tones 10 dB lower with the auxiliary path on as well as off.
     - On the extracted core at tt the path-on falls are 28.0 to 29.2 dB
       (high range) and 24.2 to 25.0 dB (low range): the auxiliary share
       against the main IM3 grows from 0.927 to 0.989 in the high range, and
       from 1.092 to 1.184 in the low, when the tones fall 10 dB, so the
       cancelled residual carries fifth-order terms.
     - moderate
     - Not changed. Analysis and seven recorded attempts at the auxiliary
       amplitude (design notes, attempts at the path-on slope) show the aim
       met only below the specification's 12 dB reduction at typical. The aim
       is held with the path off, where it shows that the bins are
       third-order products and not a numerical floor.
     - make convergence, outside CI; signoff/pending row convergence_record.
   * - 37
     - The invariant failed inside the stated operating conditions (review of
       the drawn core).
     - At ss, 1.7 V, -40 C with resistors and capacitors low (cross_ss), the
       extracted core reduced IM3 by -2.76 dB with a low-range IIP3 of
       -1.22 dBm. DEG fell to 0.253 V and left the main tails about 0.14 V
       of V_DS.
     - serious
     - cross_ss and cross_ff are locked corners. DEG comes from a replica of
       the tails' need, the lattice runs at half impedance with an 8/0.15
       auxiliary pair, and the auxiliary share was re-centred at the five
       corners (design notes, The operating range).
     - Every row at the five corners; the reduction at cross_ss is 6.54 dB
       in the design's last five-corner run.
   * - 38
     - The cancellation was centred on one tone power.
     - With tones of -36 dBm the drawn core reduced IM3 by 13.70 dB at tt,
       6.00 dB at ss_cold and 14.06 dB at ff_hot.
     - serious
     - Rows of the project's own at -36 dBm (12 dB at tt, 6 dB at every
       corner). No trim of the built design centres both tone powers at every
       corner, because at -36 dBm the auxiliary share is 5 to 15% larger
       against the main IM3 than at -26 dBm.
     - Row im3_reduction_small_typ; the five-corner -36 dBm figures left CI
       for make board-sweep and stand in signoff/pending
       (untrimmed_small_signal). The IP3 trim (rows 55 to 61) takes the
       tone power into its code.
   * - 39
     - The cancellation hangs on the board's DEG node, which the auxiliary
       path does not see.
     - DEG pads of 0.5 pF gave 11.27 dB at tt and 5.81 dB at ss_cold; the
       coil at +5% gave 13.52 and 7.15 dB.
     - serious
     - A stated board tolerance (22 nH +-5%, Q 15 to 30, pads 0.1 to
       0.5 pF) and rows at its two worst boards at both tone powers. Feeding
       the auxiliary path from the main pair's gate-source voltage was not
       built: a passive network gives at most half of v_GS (about 12 mV a
       tone at tt) against the 45 mV the auxiliary pair's gate takes today, so
       the pair would need about 50 times its IM3 per volt cubed.
     - make board-sweep, with the untrimmed figures in signoff/pending
       (untrimmed_board_high, untrimmed_board_low); the trimmed rows
       trim_reduction_board_high and trim_reduction_board_low, which ran in
       the clean-clone run of 4cc89ba and then left CI for time (signoff/pending
       row trim_board_rows, make trim-sweep).
   * - 40
     - The IF level hung on the load poly's sheet resistance.
     - The IF drop read 0.495 V at cross_ss and 0.704 V at cross_ff against
       0.53 to 0.66 V, and 0.512 V at ff_hot with AUX_EN low.
     - serious
     - A common-mode loop in the quad holds the drop at VDD/3 with sinks that
       add current where the loads are low, without moving the
       transconductors' currents.
     - Rows if_level and if_level_aux_off at five corners; if_cm_loop and
       if_cm_startup with rows if_loop_ringing_high_on,
       if_loop_ringing_low_off and if_loop_startup.
   * - 41
     - The README's main command failed on a fresh clone.
     - make in a new clone stopped on the missing merged extraction.
     - serious
     - make draws and extracts the core before the two-tone run.
     - make in a fresh clone with an empty HOME.
   * - 42
     - The datasheet's minima left out conditions inside its own range.
     - It gave a minimum reduction of 8.88 dB for 1.7 to 1.9 V and -40 to
       85 C, while cross_ss gave -2.8 dB.
     - serious
     - The datasheet's table comes from the five-corner sign-off run and
       states the board and LO skew tolerances with their runs.
     - scripts/datasheet_table.tcl on the sign-off run, with a test of rows
       set at a parameter.
   * - 43
     - The headroom row read SUM against DEG's mean.
     - DEG carries the RF at tens of mV.
     - minor
     - The twotone deck takes each main device's drain over its own source,
       sample by sample.
     - Row sum_headroom.
   * - 44
     - The model serves only its own bench.
     - Its modules default to zero and it is checked only at its fit point.
     - serious
     - Next stage: a mixer-level model with RANGE and AUX_EN pins and
       parameter sets per corner, checked at two tone powers. The model bench
       now treats the IF loop's sinks as their operating currents and leaves
       its amplifier out, because the loop crosses over near 10 MHz.
     - The model bench at two powers, in the next stage.
   * - 45
     - A current that holds I x R_A moves the share the wrong way at cross_ss
       (review of the third-stage plan).
     - cross_ss and ss_cold differ only in their passives, and the lattice's
       gain, not R_A, moved the share.
     - serious
     - No I x R_A rule. The share's law was taken from block sweeps at the
       five corners (design notes, The auxiliary share's law).
     - The block sweep in the design notes; im3_reduction at five corners.
   * - 46
     - Holding the IF window through the transconductors' current breaks the
       cancellation (review of the third-stage plan).
     - IREF scaled to follow the load cost 3.7 dB at cross_ff.
     - serious
     - The loop holds the level at the IF side; the sinks add about 0.3 dB of
       noise figure where they conduct and none where the resistors are high.
     - if_level in both states; nf_ssb at five corners.
   * - 47
     - The lattice's RC spread was left out, and the DEG change turns the
       phase (review of the third-stage plan).
     - The lattice's lag runs 69 to 105 deg over the corners.
     - serious
     - Measured as its own term: setting the cross_ss passives to their
       ss_cold values one group at a time gives +13 deg from the lattice arms
       and +11 deg from the MIMs, -9.5 deg from DEG's rise (design notes, Why
       cross_ss leads the phase). The share was re-centred after the DEG
       change.
     - The sensitivity table in the design notes; im3_reduction at five
       corners.
   * - 48
     - Raising the DEG tank's resonance cannot make the main path insensitive
       to the board (review of the third-stage plan).
     - The coil's +-5% and the pads still move the effective coil by about
       +14% / -12%.
     - serious
     - Not changed: the tank was left where the input's real part needs it,
       and the board rows hold the spread.
     - Rows im3_reduction_board_high and im3_reduction_board_low.
   * - 49
     - Board runs at -26 dBm alone would miss the worse tone level (review of
       the third-stage plan).
     - At every corner -36 dBm was worse on the drawn core.
     - serious
     - The board rows run at both tone powers, and the stability rows at the
       same two boards.
     - Rows im3_reduction_board_high and _low; input_passive_board_high and
       _low and their lossless rows.
   * - 50
     - The main pair may leave saturation at each LO crossing, which SUM above
       DEG would not show (review of the third stage as built, estimate).
     - With a crossing at VDD/2, SUM would sit about 0.10 V at ss_cold.
     - serious as claimed, did not hold
     - None. The LO buffer's last stage is skewed for a crossing of 1.30 to
       1.45 V (lo_buffer bench at the corners), and the row holds each main
       device's drain 0.15 V over its own source sample by sample, above the
       pair's V_dsat.
     - Row sum_headroom at five corners.
   * - 51
     - The auxiliary pair's IM3 follows temperature more than the main's
       (review of the third stage as built, EKV estimate of +5.6 dB at -40 C).
     - Balanced at tt, the estimate gives a ratio of 1.91 at -40 C and no
       reduction at ss_cold.
     - serious as claimed, held in part
     - The runs show a smaller effect: the share rises about 15% from tt to
       ss_cold (run 8 of the design notes' attempts), and the reduction at
       ss_cold is 13.65 dB. A strongly degenerated auxiliary pair, which the
       review proposed, was not tried.
     - im3_reduction at ss_cold and cross_ss.
   * - 52
     - CI's run count was understated (review of the third stage as built).
     - The review counted an auxiliary-off run per reduction, 76 runs.
     - moderate as claimed, did not hold
     - None. One twotone run makes the four transients of both states and
       ranges, so the sign-off makes 38 twotone runs; CI's time by phase is
       printed and recorded.
     - The CI time by phase in the closing note.
   * - 53
     - The IREF clamp could hide a dead bias state (review of the third stage
       as built).
     - With the reference off, IREF would settle 0.6 V above VDD through the
       clamp.
     - moderate as claimed, did not hold
     - None. The tail replicas' gates sit on IREF, so a high IREF turns them
       fully on and starts the PMOS mirror; operating points started from
       three states land on the working bias at five corners.
     - Operating points in the design notes; row if_loop_startup, whose ramp
       starts the bias from zero.
   * - 54
     - The half-impedance lattice misses its own 2 kohm input budget (review
       of the third stage as built).
     - The lattice with the auxiliary pair loads each RF pin with 1.72 to
       1.92 kohm in magnitude (schematic .ac at 870 MHz, five corners).
     - minor
     - As a parallel resistance it is 2.43 to 3.60 kohm, which meets the
       budget; its capacitance is part of the match that the input rows
       hold.
     - Rows input_passive and input_passive_lossless, with their board rows.
   * - 55
     - The trim's range was sized from part of the spread, and 3 bits could
       not hold it (review of the operating range).
     - The CI run of e42a6e8 gave a from 0.509 (cross_ff, 20.9 nH, Q 30,
       0.1 pF board, -26 dBm, high range) to 2.234 (cross_ss, 23.1 nH, Q 15,
       0.5 pF board, -36 dBm) and e from -27.0 to +19.1 deg, against a
       planned trim of 0.72 to 1.90 and -22 to +13 deg.
     - serious
     - A 4-bit level trim in the auxiliary reference and a 3-bit phase trim
       in the lattice's cross arms, with a named nominal code (level 8,
       phase 4). As built the level spans 0.43 to 1.18 times the nominal
       code's auxiliary IM3 and the phase +29 to -16 deg at tt, far short of
       the planned 1.95 times at the top, because the re-centring on the
       extraction raised the nominal current to 29.4 uA, near the 8/0.15 pair's
       knee (design notes, The IP3 trim).
     - The board rows of the clean-clone run of 4cc89ba (signoff/pending row
       trim_board_rows); the map in doc/records/trim_map.txt; signoff/pending
       row trim_level_reach.
   * - 56
     - A switch on the lattice gets no gate drive (review of the operating
       range).
     - The arms carry VGM, 1.150 to 1.244 V, to GA, so an NMOS there gets
       about 0.5 V of V_GS and a PMOS sits with its well above its source.
     - serious
     - Each phase segment is two MIMs in series with an NMOS between their
       inner nodes, which sit at VSS and see the whole supply on the gate.
       The segments' parasitics belong to the nominal code: the fixed arm MIM
       went from 2.8 to 2.45 um when the nominal code took the 4-unit
       segment.
     - Rows im3_reduction_typ and im3_reduction at the nominal code; the
       phase codes of the trim map.
   * - 57
     - A trim at one tone power fails the other (review of the operating
       range).
     - The share grows 1.14 to 1.36 times from -26 to -36 dBm with the
       nominal board, so a code centred at -26 dBm leaves about 0.34 at
       -36 dBm at ss_cold.
     - serious
     - The procedure captures both tone powers and both ranges and sets the
       one code whose worst residual over all eight shares is least; each
       trim run judges both powers with that code. No RANGE-dependent level
       step was built, so the code takes the worse range.
     - Rows trim_reduction and trim_reduction_typ at tt, make trim-corners
       at the other corners; tests/test_trim.tcl (the worst share decides,
       in both orders).
   * - 58
     - Two magnitude readings do not give the share (review of the operating
       range).
     - At tt, high range, 375 MHz, an IM3 ratio of 0.224 fits 0.83 at
       +9 deg, 1.20 at +5 deg and 0.83 at -9 deg.
     - serious
     - The procedure states a coherent capture: tones and LO from one
       reference, and the complex ratio of the AUX_EN-low and AUX_EN-high
       IM3 bins. The trim bench reads only those captures, at 27 C and
       1.8 V, and the map.
     - The trim bench (benches/trim.tcl) and tests/test_tones.tcl's capture
       cases.
   * - 59
     - The CI budget does not hold with every trimmed case in CI (review of
       the operating range).
     - Thirty trimmed cases of about 11 transients each add about 280 CPU
       minutes.
     - serious
     - One trim run per corner and board; CI holds the nominal board at five
       corners and each worst board at its worst corner. The untrimmed
       -36 dBm and board rows left CI for make board-sweep. A trim run's two
       tone powers run side by side.
     - The CI time by phase in the closing record; signoff/pending rows
       untrimmed_small_signal, untrimmed_board_high and untrimmed_board_low.
   * - 60
     - The share's tone-power term comes from the auxiliary path (review of
       the operating range).
     - With the path off, IM3 falls 29.9 to 30.3 dB for tones 10 dB lower,
       while the share rises 1.14 to 1.48 times at -36 dBm.
     - serious
     - Swept in block runs at five corners (design notes, The auxiliary law
       toward cubic). No knob within the gain-loss and share budgets moved
       the tone-power ratio enough to pay for its cost in the nominal spread,
       so the 8/0.15 pair at 18.8 uA stays and the power term stays in the
       residual budget.
     - The share bench's power_ratio at five corners (doc/records/
       trim_share.txt); rows trim_reduction at both tone powers.
   * - 61
     - A trim at 27 C does not hold to the cold corners (review of the
       operating range).
     - A perfect 27 C trim left 0.21 at cross_ss and 0.27 at ss_cold in the
       high range (twotone on the extracted core of e42a6e8).
     - serious
     - The level trim's reference is a Widlar current less a fixed one,
       about 5 uA at 27 C and nearly proportional to absolute temperature.
       The block runs' drift residual is now 0.08 to 0.15 (doc/records/
       trim_share.txt).
     - The share bench's drift_residual; rows trim_reduction at ss_cold and
       cross_ss.
   * - 62
     - The phase segments' inner nodes had no DC path (review of the trim
       plan as built).
     - Between two MIMs and an NMOS channel only junction leakage, of
       femtoamperes, sets SA and SB, so the VGM ramp at power-up leaves them
       charged for seconds and the on switches' gate drive uncertain.
     - serious
     - A res_xhigh_po keeper (0.35/28 um, about 160 kohm) from each SA to
       VSS. A long NMOS keeper of the same resistance, tried first, put 70 fF
       of channel on SA and cut the share by 24% (design notes, Design
       failures).
     - LVS of the drawn core; the share bench at the nominal code. A
       start-up transient was not added, because ngspice's gmin ties every
       node to ground and a floating node would settle in it regardless.
   * - 63
     - The level trim reaches 1.51 times, short of the 1.96 that the
       low-degeneration board at cross_ff asks for (review of the trim plan
       as built).
     - a = 0.509 at cross_ff with the 20.9 nH, Q 30, 0.1 pF board leaves at
       least 0.23 at the top code.
     - moderate
     - Not fixed. A 16/0.15 pair that reaches further spread the untrimmed
       share over the corners in the block sweep, and the re-centring on the
       extraction then took the nominal current to 29.4 uA, where the top code
       reaches only 1.18 times at tt. The phase code range was centred by
       taking the 4-unit segment as nominal.
     - The 20.9 nH board's trimmed row at cross_ff, 8.95 dB in the clean-clone
       run of 4cc89ba before it left CI (signoff/pending row trim_board_rows);
       signoff/pending row trim_level_reach.
   * - 64
     - The gain and the gain loss were not judged at the trimmed code
       (review of the trim plan as built).
     - A top level code raises the auxiliary current three times, which
       costs fundamental.
     - moderate
     - The trim bench prints the high-range gain and the gain loss at the
       trimmed code; rows trim_gain_high (8 dB, five corners) and
       trim_gain_loss (1.5 dB at tt).
     - Rows trim_gain_high and trim_gain_loss.
   * - 65
     - CI time with the trim hardware (review of the trim plan as built).
     - The trim hardware adds about 40 transistors to the mixer's 80 or so
       in a transient, and a trim run makes 18 transients in series.
     - moderate
     - The trim bench runs its two tone powers side by side, so its longest
       path is nine transients. That is not enough: a transient costs about
       115 s against 41 to 64 s before, and CI runs well past 45 minutes.
     - signoff/pending row ci_time.
   * - 66
     - The plan kept im3_reduction_small_typ in CI and also moved the -36 dBm
       rows out of it (review of the trim plan as built).
     - Read: the two statements disagree for the -36 dBm row at tt.
     - minor
     - im3_reduction_small_typ stays in CI at the nominal code; the
       five-corner -36 dBm row left it.
     - Row im3_reduction_small_typ.
   * - 67
     - The trim procedure turned the IF share the wrong way (found in the
       clean-clone run of 0e46b4a).
     - At cross_ss the procedure set code 4,1 for a predicted 15.62 dB and
       the corner read 5.10 dB at -26 dBm and 2.97 dB at -36 dBm, against
       6.31 dB at the nominal code; ss_cold and ff_hot also fell below the
       nominal code.
     - serious
     - The map is taken at RF and the LO above the RF inverts the IF phase,
       so the procedure now applies the map's conjugate. The trimmed rows
       were not run again after the fix.
     - tests/test_trim.tcl (a share at -14 deg needs phase code 6, at
       +14 deg code 2); row trim_reduction at tt and make trim-corners
       (signoff/pending row trim_corners).
   * - 68
     - Nominal share outside the 6 dB window at ss, 85 C, poly high and ss,
       1.9 V, poly low.
     - 5.73 and 4.87 dB, extracted, ba9c84f.
     - serious
     - Level reference follows poly and temperature, not VDD.
     - Rows im3_reduction_slow_hot, im3_reduction_slow_high_supply.
