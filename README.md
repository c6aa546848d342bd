# Mauve

Mauve is a double-balanced downconversion mixer IP for an 870 MHz receiver on
SKY130 at 1.8 V. A main transconductor with inductive degeneration and a small
auxiliary transconductor both feed one NMOS switching quad. The auxiliary path
makes IM3 of equal amplitude and opposite phase to the main path's, so IM3
cancels at the quad's input while about 0.8 dB of gain is lost. The technique is
the IM3 cancellation of "A +10-dBm IIP3 SiGe Mixer With IM3 Cancellation
Technique" (Otaka et al., IEEE Journal of Solid-State Circuits, 2004, Sections
III and IV), built here in CMOS with an RC lattice as the phase shifter.

```
 RF_P/RF_N --[match]--+----------> gm_main -----+-> SUM_P/SUM_N --> quad --> loads --> IF_P/IF_N
   (board)            |            | DEG_P/DEG_N    (crossed)   ^    | RANGE shunt   --> IF load (board)
                      +--> phase --> gm_aux ----+                |
                           (lag)     (VTA)       coil (board)   lo_buffer <-- LO_P/LO_N
 IREF, AUX_EN --> bias --> VGM, VTM, VTA
```

The blocks are hand-written SPICE subcircuits in `ip/`, one a file. The core
(gm_main, gm_aux, phase and quad) is drawn by one Magic Tcl script,
layout/mauve_core.tcl, from the kit's device generators, and every whole-mixer
figure is taken on its extraction. The LO buffer and the bias stay schematic.
The testbenches are plain ngspice decks in `benches/`. doc/architecture.rst
describes the design and its budgets, doc/design_notes.rst the sizing and the
failures met while building it, and doc/design_review.rst the review findings
with the test that covers each.

## Results

Every whole-mixer figure below comes from the drawn core's extraction (Magic's
capacitances, fingers merged into nf) with the LO buffer and the bias as
schematic, from `signoff run signoff/mauve.toml` in the clean-clone CI run of
commit 724ef89 (run folder build/signoff/mauve), bench named in the last column.
The sign-off command writes "met on the schematic" for these rows because the
LO buffer and the bias have no layout. The noise figure is an estimate from
.noise with the LO frozen. The model rows come from the Verilog-A model fitted
in the same run.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| High-range conversion gain | at least 8 dB | 11.02 dB | 11.48 dB | 10.36 dB | twotone |
| Range step (high minus low) | 5 to 7 dB at tt, 4 to 8 dB | 5.93 dB | 5.91 dB | 5.83 dB | twotone |
| IIP3, low range, -26 dBm per tone | at least 0 dBm | 11.9 dBm | 6.1 dBm | 10.5 dBm | twotone |
| IM3 reduction, worse sideband and range | at least 12 dB at tt, 6 dB | 15.59 dB | 8.88 dB | 15.81 dB | twotone |
| IM3 reduction over 8 mismatch samples at tt | at least 6 dB | 13.63 to 17.20 dB | | | twotone |
| Gain loss from the auxiliary path | at most 1.5 dB at tt | 0.81 dB | | | twotone |
| SSB noise figure, high range, at 85 C | at most 14 dB | 12.63 dB | 13.46 dB | 12.00 dB | noise |
| Supply power | at most 24 mW at tt | 10.13 mW | | | power |
| Auxiliary share of the supply current | at most 20% | 3.8% | 3.8% | 3.8% | power |
| Least input resistance through the match | at least 0 ohm | 10.7 ohm | 11.1 ohm | 10.0 ohm | stability |
| The same through a lossless board (Q 1000) | at least 0 ohm | 2.72 ohm | 3.18 ohm | 1.96 ohm | stability |
| Kick decay, worse mode | | 68.3 dB | 65.0 dB | 70.2 dB | stability |
| P1dB, path on against off (stretch) | at most 1 dB | 1.63 dB | 1.83 dB | 1.56 dB | p1db |
| VDD minus the IF common mode, path on | 0.53 to 0.66 V | 0.599 V | 0.6597 V | 0.5304 V | twotone |
| IF common mode, low minus high range | within 20 mV | under 5 uV | under 5 uV | under 5 uV | twotone |
| Lowest SUM during LO edges, above DEG | at least 0.15 V | 0.38 V | 0.26 V | 0.52 V | twotone |
| Model against transistors, IM3 reduction | at most 2 dB at tt | 0.16 dB | | | model |
| IM3 reduction of the model | at least 12 dB at tt (own row) | 15.76 dB | | | model |
| Least model reduction, 840 to 900 MHz (stretch) | at least 8 dB | 13.80 dB | 8.29 dB | 18.09 dB | model |

The drawn core (signoff/mauve_core.toml) passes DRC in both decks and LVS, and
its own gain row (core_gain_high) gives 11.00 dB at tt, 11.43 dB at ss_cold and
10.35 dB at ff_hot. Every binding row that runs on transistors is met at every
corner on the extracted core, and the model agrees with the transistors within
0.16 dB at tt. Three margins are thin: the IF level has 0.3 mV at ss_cold and at
ff_hot (mismatch moves it by up to 6 mV at tt, and the row is not run over the
samples), the noise figure has 0.54 dB at ss_cold, and the reduction at ss_cold
has 2.9 dB. The stretch row on P1dB is missed, because the auxiliary path raises
the low-range P1dB. At the crossing corners outside CI (`make crossings`), the
cancellation fails at ss with low passives and the IF level leaves its window at
both passives crossings, and signoff/pending lists both with their three
recorded attempts. The corner, crossing and convergence records and the model's
fit are in doc/design_notes.rst, and doc/datasheet.rst gives the part's figures.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF_P, RF_N | in | VGM, set inside | RF input, AC-coupled through the board match |
| LO_P, LO_N | in | 0 to VDD | LO, 1230 MHz, 50% duty |
| IF_P, IF_N | out | VDD - 0.53 to 0.66 V with the auxiliary path on, the same in both ranges | IF output, 345 to 375 MHz |
| DEG_P, DEG_N | inout | 0.32 to 0.35 V | main sources, to the external coil |
| IREF | in | 50 uA into the pin | bias reference |
| RANGE | in | CMOS | 1 selects the high range |
| AUX_EN | in | CMOS | 1 enables the auxiliary path |
| VDD, VSS | supply | 1.7 to 1.9 V | |

## Board parts

Every testbench uses the same board parts, written as lumped models in
benches/application.sp.

| Part | Value |
|---|---|
| RF source | 50 ohm differential, two antiphase halves of 25 ohm to VSS. A tone of P watts has a differential EMF of sqrt(8 x 50 x P) peak. |
| Match, per side | 20 pF DC block (Q 100), 21 nH series inductor (Q 30), 0.2 pF shunt capacitor at the RF pin (Q 100) |
| Degeneration coil | 22 nH between DEG_P and DEG_N, Q 20 at 870 MHz as a series resistance, 0.3 pF pad from each end to VSS |
| LO source | complementary 0 to VDD pulses at exactly 1230 MHz, 50 ps 10 to 90% edges, 50 ohm each |
| IREF | 50 uA from VDD into the pin |
| IF load | 2 kohm differential, 0.5 pF from each pin to VSS |
| Two tones | 865 and 875 MHz, -26 dBm each, 200 ns coherent window after 40 ns |

## Tools

You need ngspice (45 is used here), tclsh 8.6, GNU make, patch, Magic (8.3),
Netgen, KLayout, OpenVAF (for the Verilog-A model), gnuplot (for the plots), the
SKY130 kit under `PDK_ROOT` (sky130A), and `signoff`, the sign-off command that judges the
project's figures against the locked limits. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed is on the pending list in signoff/pending, which CI
prints.

## Commands

```
make          # two-tone testbench at tt, with the results table
make test     # layout, extraction, measurement tests, then signoff run on both configurations, timed by phase
make layout   # draw the core in batch Magic into build/layout
make extract  # extract the core and merge its fingers into build/extracted
make layout-png       # redraw doc/mauve_core_layout.png from the built GDS
make crossings        # short benches and twotone at the four crossing corners, outside CI
make convergence      # two-tone convergence record, outside CI
make model            # compile model/mauve.va with OpenVAF into build/model
make records          # model records outside CI (tone power, band, mismatch), then the plots
make records-gather   # rebuild doc/records and the plots from the last record runs' fragments
make plots            # redraw the datasheet's plots from doc/records
tclsh scripts/datasheet_table.tcl VALUES_CSV RUN  # the datasheet's figures table from a sign-off run
```

`.ci/run` installs what is missing (Debian packages; Magic has none, so it
fails plainly without it) and runs `make test`. signoff/mauve_core.toml (kind
analog) signs off the drawn core: DRC in both decks, LVS, extraction and its
one gain row. signoff/mauve.toml signs off the whole mixer on the extracted
core. Both simulate Magic's extraction with each transistor's fingers merged
back into nf by scripts/merge_fingers.tcl, which keeps every wire capacitance
and runs as fast as the schematic; a transistor per finger ran about five
times slower. Mauve has no logic (RANGE and AUX_EN are static and decoded by
transistor inverters), so it has no OpenROAD flow.
`make convergence` runs the two-tone testbench outside CI with both tones 10 dB
lower and with the time step halved and reltol cut tenfold, and prints how far
each IM3 bin moves. Its last record is in doc/design_notes.rst.
`make crossings` runs each block's short bench and twotone outside CI at the
four corners where process, supply, temperature and passives cross, and prints
every figure with its row's limit. Its last table is in doc/design_notes.rst.

## Model

model/mauve.va is the behavioural model of the core in Verilog-A, without
events: each transconductor side is a full cubic in its own v_gs, v_ds and v_bs
about its operating point, with its charge derivatives as linear elements, and
each switching pair draws its current as two common-gate devices and commutates
it with tanh(v_LO / V_s), each switch conducting with its own V_DS. The core's
passives are the extraction's own elements. The command bench `model`
(model/model.tcl) fits the model at each corner from runs of the extracted core
through the sign-off command's header and netlist, checks each path's complex
a3/a1 at 870 MHz, and compares its two-tone reduction with the transistors'.
doc/design_notes.rst describes the fit, and doc/datasheet.rst gives the part's
figures.

## Open items

signoff/pending lists every row that is not met yet, with its best figure: the
missed stretch row on P1dB, the two crossing rows that three recorded attempts
left, and the convergence record's slope with the auxiliary path on, which
analysis and seven recorded attempts show to be met only by a cancellation
weaker than the specification's 12 dB at typical (design notes, attempts at
the path-on slope).
