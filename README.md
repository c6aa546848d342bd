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

The blocks are hand-written SPICE subcircuits in `ip/`, one a file. The
testbenches are plain ngspice decks in `benches/`. doc/architecture.rst
describes the design and its budgets, doc/design_notes.rst the sizing and the
failures met while building it, and doc/design_review.rst the review findings
with the test that covers each.

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF_P, RF_N | in | VGM, set inside | RF input, AC-coupled through the board match |
| LO_P, LO_N | in | 0 to VDD | LO, 1230 MHz, 50% duty |
| IF_P, IF_N | out | VDD - 0.53 to 0.66 V, the same in both ranges | IF output, 345 to 375 MHz |
| DEG_P, DEG_N | inout | 0.40 to 0.45 V | main sources, to the external coil |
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
| Match, per side | 20 pF DC block (Q 100), 15.6 nH series inductor (Q 30), 1.59 pF shunt capacitor at the RF pin (Q 100) |
| Degeneration coil | 30 nH between DEG_P and DEG_N, Q 20 at 870 MHz as a series resistance, 0.3 pF pad from each end to VSS |
| LO source | complementary 0 to VDD pulses at exactly 1230 MHz, 50 ps 10 to 90% edges, 50 ohm each |
| IREF | 50 uA from VDD into the pin |
| IF load | 2 kohm differential, 0.5 pF from each pin to VSS |
| Two tones | 865 and 875 MHz, -26 dBm each, 200 ns coherent window after 40 ns |

## Tools

You need ngspice (45 is used here), tclsh 8.6, GNU make, patch, the SKY130 kit
under `PDK_ROOT` (sky130A), and `signoff`, the sign-off command that judges the
project's figures against the locked limits. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed is on the pending list in signoff/pending, which CI
prints.

## Commands

```
make          # two-tone testbench at tt, with the results table
make test     # measurement tests, then signoff run on signoff/mauve.toml, timed by phase
```

`.ci/run` installs what is missing (Debian packages) and runs `make test`.
`make convergence` records, outside CI, that IM3 falls 30 dB for tones 10 dB
lower and stays put with the time step halved and reltol cut tenfold.

## Open items

signoff/pending lists every row that is not met yet, with its best figure, and
every part of the specification that is not built yet: the Verilog-A model and
its rows, the drawn core and its faults, and the corner crossing runs.
