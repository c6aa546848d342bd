# Mauve

Mauve is a double-balanced downconversion mixer IP for an 870 MHz receiver on
SKY130 at 1.8 V. A main transconductor with inductive degeneration and a small
auxiliary transconductor both feed one NMOS switching quad. The auxiliary path
makes IM3 of equal amplitude and opposite phase to the main path's, so IM3
cancels at the quad's input while about 0.4 dB of gain is lost. The technique is
the IM3 cancellation of "A +10-dBm IIP3 SiGe Mixer With IM3 Cancellation
Technique" (Otaka et al., IEEE Journal of Solid-State Circuits, 2004, Sections
III and IV), built here in CMOS with an RC lattice as the phase shifter. A
static IP3 trim, four bits of auxiliary current and three of lattice lag, lets
you centre the cancellation on your board and signal level in production test.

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
schematic, at the nominal trim code (level 8, phase 4) unless the row says
trimmed. They are from `signoff run signoff/mauve.toml` in the clean-clone run
of commit cb56f3b with an empty HOME (run folder build/signoff/mauve), bench
named in the last column. The trimmed rows run at tt in CI; their figures at
the other four corners are from the clean-clone run of c0ba8ef, the same
design, where they ran at five corners, and `make trim-corners` runs them. The
sign-off command writes "met on the schematic" for these rows because the LO
buffer and the bias have no layout. The noise figure is an estimate from
.noise with the LO frozen. Rows marked (own) are the project's own; the rest
are the specification's.

| Figure | Limit | tt | ss_cold | ff_hot | cross_ss | cross_ff | Bench |
|---|---|---|---|---|---|---|---|
| High-range conversion gain (voltage, IF over half the source EMF) | at least 8 dB | 10.34 | 10.89 | 9.37 | 10.48 | 9.23 | twotone |
| Range step (dB) | 5 to 7 at tt, 4 to 8 | 5.55 | 5.64 | 5.26 | 5.60 | 5.10 | twotone |
| IIP3, low range, -26 dBm per tone (dBm) | at least 0 | 12.1 | 10.5 | 10.0 | 5.6 | 13.1 | twotone |
| IM3 reduction (dB) | at least 12 at tt, 6 | 17.98 | 15.27 | 12.88 | 8.07 | 16.27 | twotone |
| IM3 reduction over 8 mismatch samples at tt (dB) | at least 6 | 13.90 to 17.54 | | | | | twotone |
| IM3 reduction, -36 dBm per tone (dB, own) | at least 12 at tt | 12.13 | | | | | twotone |
| IM3 reduction at 85 C, ss_cold otherwise (dB, own) | at least 6 | | 7.82 | | | | twotone |
| IM3 reduction at 1.9 V, cross_ss otherwise (dB, own) | at least 6 | | | | 7.69 | | twotone |
| Trimmed IM3 reduction, -26 dBm, nominal board (dB, own) | at least 15 at tt | 15.15 | | | | | trim |
| Trimmed IM3 reduction, worse of -26 and -36 dBm, nominal board (dB, own; outside CI at four corners, run of c0ba8ef) | at least 10 | 15.03 | 7.53 | 14.49 | 11.30 | 16.36 | trim |
| Trimmed IM3 reduction, 23.1 nH, Q 15, 0.5 pF board, worse tone power (dB, own, left CI, run of 4cc89ba) | at least 10 | | | | 10.25 | | trim |
| Trimmed IM3 reduction, 20.9 nH, Q 30, 0.1 pF board, worse tone power (dB, own, left CI, run of 4cc89ba) | at least 10 | | | | | 8.95 | trim |
| Code set by the trim procedure, level, phase | | 7, 4 | 6, 2 | 6, 6 | 5, 6 | 8, 3 | trim |
| High-range gain with the trimmed code (dB, own; outside CI at four corners, run of c0ba8ef) | at least 8 | 10.40 | 11.12 | 9.37 | 10.46 | 9.27 | trim |
| Gain loss with the trimmed code (dB, own) | at most 1.5 at tt | 0.44 | | | | | trim |
| Gain loss from the auxiliary path (dB) | at most 1.5 at tt | 0.47 | | | | | twotone |
| SSB noise figure, high range, at 85 C (dB) | at most 14 | 12.85 | 13.47 | 12.02 | 12.77 | 12.86 | noise |
| Supply power (mW) | at most 24 at tt | 11.20 | | | | | power |
| Auxiliary share of the supply current (%) | at most 20 | 0.74 | 1.91 | 1.10 | 0.51 | 2.64 | power |
| Least input resistance through the match (ohm) | at least 0 | 11.35 | 11.77 | 10.73 | 9.81 | 11.59 | stability |
| The same through a lossless board (ohm, own) | at least 0 | 3.57 | 3.92 | 3.18 | 1.83 | 3.73 | stability |
| VDD minus the IF common mode, AUX_EN high / low (V, own) | 0.53 to 0.66 | 0.600 / 0.599 | 0.585 / 0.575 | 0.622 / 0.618 | 0.555 / 0.554 | 0.627 / 0.612 | twotone |
| IF loop overshoot after a step, worse state (%, own) | at most 10 | 0 | 0.07 | 0.16 | 0.05 | 0.85 | if_cm_loop |
| IF drop after a ramp from zero (V, own) | 0.53 to 0.66 | 0.600 | 0.583 | 0.622 | 0.555 | 0.625 | if_cm_startup |
| Lowest SUM above DEG, sample by sample (V, own) | at least 0.15 | 0.358 | 0.256 | 0.472 | 0.286 | 0.279 | twotone |

The drawn core (signoff/mauve_core.toml) passes DRC in both decks and LVS, its
own gain row holds, and its planted layout fault is caught (SIGNOFF PASS in the
same run). Every locked row is met at the five corners at the nominal code,
and so are the two rows at ss with 85 C and with 1.9 V.
The thinnest margins are the reduction at 1.9 V with the passives low
(1.69 dB), at 85 C with them high (1.82 dB) and at cross_ss (2.07 dB), and the
-36 dBm reduction at tt (0.13 dB). Trimmed, both tt rows are met (15.15 and
15.03 dB). Two trimmed figures miss and stand in signoff/pending: 7.53 dB at
ss_cold with -36 dBm tones, and 8.95 dB with the 20.9 nH board at cross_ff.
The design notes ("The IP3 trim") give the drift with temperature, the map,
the attempts, the residual budget term by term and the trimmed figures.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF_P, RF_N | in | VGM, set inside | RF input, AC-coupled through the board match |
| LO_P, LO_N | in | 0 to VDD | LO, 1230 MHz, 50% duty |
| IF_P, IF_N | out | VDD - VDD/3, held by an internal loop, or lower where the loads alone drop more (drop 0.53 to 0.66 V in both AUX_EN states and both ranges) | IF output, 345 to 375 MHz |
| DEG_P, DEG_N | inout | 0.30 to 0.39 V | main sources, to the external coil |
| IREF | in | 50 uA into the pin | bias reference |
| RANGE | in | CMOS | 1 selects the high range |
| AUX_EN | in | CMOS | 1 enables the auxiliary path |
| TRIM_LEVEL0 to 3, TRIM_PHASE0 to 2 | in | CMOS, static | IP3 trim of the auxiliary path, set once on the user's board; the nominal code is level 8, phase 4 (doc/datasheet.rst, IP3 trim) |
| VDD, VSS | supply | 1.7 to 1.9 V | |

## Board parts

Every testbench uses the same board parts, written as lumped models in
benches/application.sp.

| Part | Value |
|---|---|
| RF source | 50 ohm differential, two antiphase halves of 25 ohm to VSS. A tone of P watts has a differential EMF of sqrt(8 x 50 x P) peak. |
| Match, per side | 20 pF DC block (Q 100), 21 nH series inductor (Q 30), 0.2 pF shunt capacitor at the RF pin (Q 100) |
| Degeneration coil | 22 nH between DEG_P and DEG_N, Q 20 at 870 MHz as a series resistance, 0.3 pF pad from each end to VSS; tolerance 22 nH +-5%, Q 15 to 30, pads 0.1 to 0.5 pF |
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
make          # draw and extract the core, then the two-tone testbench at tt with the nominal board and tones, with the results table
make test     # layout, extraction, measurement tests, then signoff run on both configurations, timed by phase
make layout   # draw the core in batch Magic into build/layout
make extract  # extract the core and merge its fingers into build/extracted
make layout-png       # redraw doc/mauve_core_layout.png from the built GDS
make crossings        # short benches and twotone at sf and fs, outside CI
make board-sweep      # untrimmed twotone at -36 dBm over the board tolerance's twelve corners, outside CI (CORNERS, JOBS)
make trim-map         # block runs of every trim code and of the share at five corners into doc/records
make trim-sweep       # the trim bench over the board tolerance box at five corners, outside CI
make trim-corners     # the trim bench with the nominal board at ss_cold, ff_hot, cross_ss and cross_ff, outside CI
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
`make crossings` runs each block's short bench and twotone outside CI at sf and
fs, and prints every figure with its row's limit; the passives' crossings,
cross_ss and cross_ff, are locked corners of the sign-off itself.
`make board-sweep` runs twotone with tones of -36 dBm over the twelve corners
of the board's tolerance box (coil 20.9, 22 and 23.1 nH, pads 0.1 and 0.5 pF,
Q 15 and 30) at the corners named in CORNERS, and prints every board's
reduction, worst first.

## Model

model/mauve.va is the behavioural model of the core in Verilog-A, without
events: each transconductor side is a full cubic in its own v_gs, v_ds and v_bs
about its operating point, with its charge derivatives as linear elements, and
each switching pair draws its current as two common-gate devices and commutates
it with tanh(v_LO / V_s), each switch conducting with its own V_DS. The IF
common-mode loop's sinks are their operating currents with their output
conductance, and its amplifier is left out, because the loop crosses over near
10 MHz. The core's passives are the extraction's own elements. The command bench `model`
(model/model.tcl) fits the model at each corner from runs of the extracted core
through the sign-off command's header and netlist, checks each path's complex
a3/a1 at 870 MHz, and compares its two-tone reduction with the transistors'.
doc/design_notes.rst describes the fit, and doc/datasheet.rst gives the part's
figures.

## Open items

signoff/pending lists every row that is not met yet, with its best figure.
Two trimmed figures miss: at ss_cold the -36 dBm tones leave 7.53 dB, because
the share's tone-power ratio grows from about 1.1 at 27 C, where the part is
trimmed, to 1.25 at -40 C, and the 20.9 nH, Q 30, 0.1 pF board at cross_ff
needs more auxiliary IM3 than the level trim reaches (1.08 times the nominal
code's at tt, because the nominal 39 uA is near the 8/0.15 pair's knee). A
trim run takes 18 transients, and at five corners the trimmed rows took CI
past its two hours, so CI holds them at tt and `make trim-corners` runs the
other four corners; on a clean clone of cb56f3b it read the figures above,
the same as the clean-clone run of c0ba8ef. The untrimmed small-signal and board figures left
CI for `make board-sweep` and stand in the list with their last figures, from
before the trim hardware. `make trim-sweep` has not been run on this design.
The LO buffer and the bias are not drawn yet, so their locked limit files have
no configuration. CI runs past its 45-minute aim (design notes, CI time). The
plot of the reduction against tone power (`make trim-power`) has not been
made. The stretch row on P1dB misses at every corner, the model's band is not
measured at cross_ss, and the convergence record's slope with the auxiliary
path on stays open (design notes, Convergence record).
