Mauve datasheet
===============

Mauve is a double-balanced active downconversion mixer IP for an 870 MHz
receiver on SKY130 at 1.8 V. It converts the RF input to an IF of 345 to
375 MHz with a 1230 MHz LO above the RF, so the IF spectrum is inverted. A main
transconductor with inductive degeneration and a small auxiliary transconductor
both feed one NMOS switching quad. The auxiliary path is driven through an RC
lattice that lags the RF input, and it makes IM3 of equal amplitude and
opposite phase to the main path's, so IM3 cancels at the quad's input while
most of the fundamental survives. The technique is the IM3 cancellation of "A
+10-dBm IIP3 SiGe Mixer With IM3 Cancellation Technique" (Otaka et al., IEEE
Journal of Solid-State Circuits, 2004, Sections III and IV), built here in CMOS
with an RC lattice as the phase shifter.

The part has two gain ranges about 6 dB apart, selected by RANGE, and the
auxiliary path is enabled by AUX_EN. The input match, the degeneration coil and
the IF load are board parts. An on-chip CMOS buffer drives the quad from the LO
pins, and a bias block sets every internal level from the IREF current.

Block diagram
-------------

::

   RF_P/RF_N --[match]--+----------> gm_main -----+-> SUM_P/SUM_N --> quad --> loads --> IF_P/IF_N
    (board)             |            | DEG_P/DEG_N    (crossed)   ^    | RANGE shunt   --> IF load (board)
                        +--> phase --> gm_aux ----+                |
                             (lag)     (VTA)       coil (board)   lo_buffer <-- LO_P/LO_N
   IREF, AUX_EN --> bias --> VGM, VTM, VTA

The core (gm_main, phase, gm_aux and quad) is drawn, and every transistor-level
figure of the whole mixer is taken on its extraction. The LO buffer and the bias have no layout and are simulated
as schematic.

Pins
----

============  ======  ================================  ============================================
Pin           Dir     Level                             Function
============  ======  ================================  ============================================
RF_P, RF_N    in      VGM, set inside                   RF input, AC-coupled through the board match
LO_P, LO_N    in      0 to VDD                          LO, complementary, 50% duty
IF_P, IF_N    out     set inside, the same in           IF output to the next stage
                      both ranges
DEG_P, DEG_N  inout   set inside by the bias            main transconductor sources, to the
                                                        external degeneration coil
IREF          in      current into the pin              bias reference
RANGE         in      CMOS, static                      1 selects the high range, 0 the low range
AUX_EN        in      CMOS, static                      1 enables the auxiliary path
VDD           supply                                    positive supply
VSS           supply                                    ground
============  ======  ================================  ============================================

Operating conditions
--------------------

The figures in this datasheet are taken within these conditions.

=================  ====  ====  ====  =====  ==============================================
Parameter          Min   Typ   Max   Unit   Conditions
=================  ====  ====  ====  =====  ==============================================
Supply, VDD        1.7   1.8   1.9   V
Temperature        -40   27    85    C
IREF                     50          uA     from VDD into the pin
LO frequency             1230        MHz    exactly, complementary 0 to VDD pulses at
                                            50% duty, 50 ohm source on each pin
LO edges                 50          ps     10 to 90%
IF band            345         375   MHz
IF load                  2           kohm   differential, with 0.5 pF from each pin to VSS
=================  ====  ====  ====  =====  ==============================================

Board parts
-----------

Every figure assumes the board parts below, which the testbenches model as
lumped parts with the stated losses (benches/application.sp). Each quality
factor is taken at 870 MHz and modelled as a series resistance.

===================  ==================================================================
Part                 Value
===================  ==================================================================
RF source            50 ohm differential, as two antiphase halves of 25 ohm to VSS
DC block, per side   20 pF, Q 100
Series inductor,     21 nH, Q 30
per side
Shunt capacitor,     0.2 pF at the RF pin, Q 100
per side
Degeneration coil    22 nH between DEG_P and DEG_N, Q 20, with a 0.3 pF pad from each
                     end to VSS
===================  ==================================================================

The input's real part comes mainly from the degeneration. The source
capacitance at the DEG pins lowers the coil's self-resonance, which the 22 nH
value allows for. A board with more pad capacitance than 0.3 pF a side, or a coil of
another value or Q, therefore moves the input match, the gain and the noise
figure away from the figures given here.

Range and auxiliary path
------------------------

RANGE and AUX_EN are static CMOS levels referred to VDD and VSS, and each is
decoded by a transistor inverter inside the part. Mauve contains no logic and
has no digital flow. You set the pins from a static control level or tie them
to a rail, and they are not meant to switch while the receiver takes data.

======  ======  ==============================================================
RANGE   AUX_EN  Mode
======  ======  ==============================================================
1       1       high range, IM3 cancellation on
0       1       low range, about 6 dB below the high range, cancellation on
1       0       high range, auxiliary path off
0       0       low range, auxiliary path off
======  ======  ==============================================================

In the low range a shunt of two resistors and two 6 pF capacitors, switched by
an NMOS at VSS, loads the IF pins. The shunt carries no DC, so the IF common
mode is the same in both ranges, and a DC-coupled next stage sees one level.
The noise figure is given in the high range and the IIP3 in the low range.

In normal operation you hold AUX_EN high. With AUX_EN low, the bias pulls VTA to
VSS and the auxiliary tails carry no current, so the IM3 cancellation is lost.
The path-off state is used to measure the IM3 reduction (the IM3 with the path
off over the IM3 with it on) and the gain loss from the auxiliary path.

Figures and views
-----------------

Every figure names its view, which is one of these:

- model, the Verilog-A behavioural model of the mixer
- schematic, the hand-written SPICE blocks with estimated wire loads
- extracted, the drawn core from Magic's extraction with each transistor's
  fingers merged back into nf, with the LO buffer and the bias as schematic

Every figure also names the run that produced it. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.9 V, 85 C, resistors and capacitors low). Mismatch figures come from 8
samples at tt.

The two-tone figures use tones at 865 and 875 MHz of -26 dBm each, in a 200 ns
coherent window that starts after 40 ns. The IM3 products then fall at 345 and
375 MHz, and the reduction is taken at the worse of the two sidebands and the
two ranges. The cancellation depth is -20 log10(abs(1 - a e^(j e))), where a is
the auxiliary IM3 over the main IM3 in magnitude and e the phase error between
them.

The noise figure is an estimate from .noise with the LO frozen (LO_P high),
because ngspice has no periodic noise analysis. The bands at the odd LO
harmonics are folded onto the IF to give the single-sideband figure.

Electrical characteristics
--------------------------

The figures below are taken at the operating conditions and board parts above.
Min and max run over the corners tt, ss_cold and ff_hot (and the mismatch
seeds where the row says so), and typ is the figure at tt. A row held at tt
alone gives only its typical figure. The view says whether a figure comes from
the extracted core (with the LO buffer and the bias as schematic) or from the
model, and the run names the sign-off run that made it.

.. figures table: generated by scripts/datasheet_table.tcl, do not edit

============================================  ============================================  =========  =========  =========  ====  =========  ======
Figure                                        Conditions                                    Min        Typ        Max        Unit  View       Run
============================================  ============================================  =========  =========  =========  ====  =========  ======
Conversion gain, high range                   -26 dBm per tone, RANGE 1                     10.36      11.02      11.48      dB    extracted  CI, clean clone of 724ef89
Range step, high minus low                    -26 dBm per tone                              5.83       5.93       5.93       dB    extracted  CI, clean clone of 724ef89
Input IP3, low range                          865 and 875 MHz, -26 dBm per tone             6.1        11.9       11.9       dBm   extracted  CI, clean clone of 724ef89
IM3 reduction, AUX_EN 1 against 0             worse sideband and range                      8.88       15.59      15.81      dB    extracted  CI, clean clone of 724ef89
IM3 reduction, mismatch                       8 seeds at tt                                 13.63                 17.20      dB    extracted  CI, clean clone of 724ef89
Gain loss from the auxiliary path             worse range, tt                                          0.81                  dB    extracted  CI, clean clone of 724ef89
SSB noise figure, estimate                    high range, 85 C, .noise, LO frozen           12.00      12.63      13.46      dB    extracted  CI, clean clone of 724ef89
Supply power                                  tt, LO running                                           10.13                 mW    extracted  CI, clean clone of 724ef89
Auxiliary share of supply current             AUX_EN 1 against 0                            3.79       3.82       3.82       %     extracted  CI, clean clone of 724ef89
Least input resistance                        through the board match, 10 MHz to 10 GHz     10.02      10.71      11.12      ohm   extracted  CI, clean clone of 724ef89
Least input resistance, lossless board        every board part at Q 1000                    1.96       2.72       3.18       ohm   extracted  CI, clean clone of 724ef89
VDD minus IF common mode                      AUX_EN 1, low range                           0.5304     0.5993     0.6597     V     extracted  CI, clean clone of 724ef89
IF common mode, low minus high range                                                        -0.000002  0.000001   0.000005   V     extracted  CI, clean clone of 724ef89
Least SUM above DEG at LO edges                                                             0.258      0.379      0.515      V     extracted  CI, clean clone of 724ef89
Input P1dB, path on against off               magnitude                                     1.56       1.63       1.83       dB    extracted  CI, clean clone of 724ef89
Model against transistors, IM3 reduction      worse range against worse range, tt                      0.16                  dB    model      CI, clean clone of 724ef89
IM3 reduction of the model                    870 MHz, tt                                              15.76                 dB    model      CI, clean clone of 724ef89
Least IM3 reduction, 840 to 900 MHz           5 MHz grid                                    8.29       13.80      18.09      dB    model      CI, clean clone of 724ef89
============================================  ============================================  =========  =========  =========  ====  =========  ======

.. end of the figures table

The model also gives these figures at tt, from ``make records`` (see the design
notes): with the auxiliary path off, an input IP3 of 0.78 dBm in the high range
and 2.05 dBm in the low range, taken from the 3:1 region from -40 to -16 dBm.
With the path on, the residual IM3 does not follow a 3:1 slope, so no IIP3 is
given from the model. Over the 8 mismatch seeds at tt the model's cancellation
depth is 15.11 to 17.82 dB in the high range, the worse one.

Plots
-----

.. figure:: plot_im3_power.png

   IF fundamental and IM3 against the power per tone, in both ranges with the
   auxiliary path on and off, generated by scripts/plots.tcl from
   doc/records/im3_power.txt.

.. figure:: plot_band.png

   IM3 reduction against the two-tone centre frequency for each corner and
   range, with the 8 dB stretch target, generated by scripts/plots.tcl from
   doc/records/band.txt.

.. figure:: plot_depth.png

   Contours of the cancellation depth over a and e, with each recorded range
   and mismatch sample as a point, generated by scripts/plots.tcl from
   doc/records/depth.txt.

.. figure:: mauve_core_layout.png

   Layout of the drawn core, generated by scripts/layout_png.py from the GDS
   that layout/mauve_core.tcl writes.
