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
of commit 4cc89ba with an empty HOME (run folder build/signoff/mauve), bench
named in the last column; the clean-clone run of 0e46b4a and CI of ee03063
gave the same figures. The sign-off command writes "met on the schematic" for
these rows because the LO buffer and the bias have no layout. The noise figure
is an estimate from .noise with the LO frozen. Rows marked (own) are the
project's own; the rest are the specification's.

| Figure | Limit | tt | ss_cold | ff_hot | cross_ss | cross_ff | Bench |
|---|---|---|---|---|---|---|---|
| High-range conversion gain (voltage, IF over half the source EMF) | at least 8 dB | 10.43 | 11.09 | 9.36 | 10.42 | 9.44 | twotone |
| Range step (dB) | 5 to 7 at tt, 4 to 8 | 5.55 | 5.65 | 5.26 | 5.60 | 5.12 | twotone |
| IIP3, low range, -26 dBm per tone (dBm) | at least 0 | 15.5 | 9.3 | 9.8 | 4.7 | 9.6 | twotone |
| IM3 reduction (dB) | at least 12 at tt, 6 | 13.08 | 9.67 | 12.62 | 6.31 | 9.40 | twotone |
| IM3 reduction over 8 mismatch samples at tt (dB) | at least 6 | 11.71 to 14.71 | | | | | twotone |
| IM3 reduction, -36 dBm per tone (dB, own) | at least 12 at tt | 14.56 | | | | | twotone |
| Trimmed IM3 reduction, -26 dBm, nominal board (dB, own) | at least 15 at tt | 14.04 | | | | | trim |
| Trimmed IM3 reduction, worse of -26 and -36 dBm, nominal board (dB, own) | at least 10 | 14.04 | 10.36 | 14.49 | 9.89 | 15.20 | trim |
| Trimmed IM3 reduction, 23.1 nH, Q 15, 0.5 pF board, worse tone power (dB, own, left CI) | at least 10 | | | | 10.25 | | trim |
| Trimmed IM3 reduction, 20.9 nH, Q 30, 0.1 pF board, worse tone power (dB, own, left CI) | at least 10 | | | | | 8.95 | trim |
| Code set by the trim procedure, level, phase | | 8, 3 | 9, 2 | 6, 5 | 5, 6 | 12, 2 | trim |
| High-range gain with the trimmed code (dB, own) | at least 8 | 10.50 | 11.18 | 9.42 | 10.41 | 9.28 | trim |
| Gain loss with the trimmed code (dB, own) | at most 1.5 at tt | 0.40 | | | | | trim |
| Gain loss from the auxiliary path (dB) | at most 1.5 at tt | 0.37 | | | | | twotone |
| SSB noise figure, high range, at 85 C (dB) | at most 14 | 12.72 | 13.24 | 12.04 | 12.84 | 12.60 | noise |
| Supply power (mW) | at most 24 at tt | 11.19 | | | | | power |
| Auxiliary share of the supply current (%) | at most 20 | 0.55 | 0.99 | 1.12 | 0.62 | 1.53 | power |
| Least input resistance through the match (ohm) | at least 0 | 11.35 | 11.77 | 10.73 | 9.80 | 11.59 | stability |
| The same through a lossless board (ohm, own) | at least 0 | 3.57 | 3.91 | 3.18 | 1.83 | 3.73 | stability |
| VDD minus the IF common mode, AUX_EN high / low (V, own) | 0.53 to 0.66 | 0.600 / 0.599 | 0.580 / 0.575 | 0.622 / 0.618 | 0.555 / 0.554 | 0.621 / 0.612 | twotone |
| IF loop overshoot after a step, worse state (%, own) | at most 10 | 0 | 0.34 | 0.16 | 0.05 | 0.74 | if_cm_loop |
| IF drop after a ramp from zero (V, own) | 0.53 to 0.66 | 0.599 | 0.578 | 0.622 | 0.555 | 0.619 | if_cm_startup |
| Lowest SUM above DEG, sample by sample (V, own) | at least 0.15 | 0.359 | 0.257 | 0.471 | 0.285 | 0.281 | twotone |

The drawn core (signoff/mauve_core.toml) passes DRC in both decks and LVS, its
own gain row holds, and its planted layout fault is caught (SIGNOFF PASS in the
same run). Every locked row is met at the five corners at the nominal code.
The thinnest margins are the reduction at cross_ss (0.31 dB) and the typical
reduction (1.08 dB). The trim raises the worse reduction over both tone powers to
at least 9.89 dB at every corner (6.31 dB untrimmed at cross_ss); only tt with
-36 dBm tones falls, from 14.56 to 14.13 dB. Three trimmed
figures miss and stand in signoff/pending: 14.04 dB at tt against the 15 dB
row, 9.89 dB at cross_ss with -36 dBm tones, and 8.95 dB with the 20.9 nH
board at cross_ff. The two board rows left CI after this run for time. The
design notes ("The IP3 trim") give the drift with temperature, the map, the
attempts, the residual budget term by term and the trimmed figures.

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
Three trimmed rows miss: the typical trimmed reduction at -26 dBm, the
trimmed reduction at cross_ss, where the -36 dBm tones set it, and the
20.9 nH, Q 30, 0.1 pF board at cross_ff. Upward, the level trim reaches only
1.18 times the nominal code's auxiliary IM3 at tt, because the nominal 29.4 uA
that the re-centring set is near the 8/0.15 pair's knee, and that board halves
the share. The untrimmed small-signal and board figures left CI for
`make board-sweep` and stand in the list with their last figures, from before
the trim hardware. `make trim-sweep` has not been run on this design. The LO
buffer and the bias are not drawn yet, so their locked limit files have no
configuration. With the trim hardware a transient costs about twice what it
did, so CI runs past its 45-minute aim: the clean-clone run of 4cc89ba took
107 min, and the cuts made after it were not timed by a whole run. The plot of the reduction
against tone power (`make trim-power`) has not been made. The stretch rows on
P1dB and on the model's band, and the convergence record's slope with the
auxiliary path on, stay open as before (design notes, Convergence record).
