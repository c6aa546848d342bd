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
TRIM_LEVEL*   in      CMOS, static                      IP3 trim level code, TRIM_LEVEL0 (least
                                                        significant) to TRIM_LEVEL3
TRIM_PHASE*   in      CMOS, static                      IP3 trim phase code, TRIM_PHASE0 (least
                                                        significant) to TRIM_PHASE2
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
LO skew                        10    ps     LO_N against LO_P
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
value allows for. The board's stated tolerance is:

=====================  =================================
Part                   Tolerance
=====================  =================================
Degeneration coil      22 nH +-5%, Q 15 to 30
DEG pads               0.1 to 0.5 pF from each end to VSS
=====================  =================================

Within it the input stays passive, through the stated and through a lossless
board, at the two boards that bound the degeneration (23.1 nH, Q 15, 0.5 pF
and 20.9 nH, Q 30, 0.1 pF), at every corner. The IM3 cancellation does not
hold over the tolerance without a trim: the auxiliary path is driven from the
RF pins and does not see the board's DEG node, so you set the IP3 trim on your
board (see IP3 trim below).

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

IP3 trim
--------

The IM3 cancellation depends on your board's degeneration and on the signal
level, so the part has a static IP3 trim. TRIM_LEVEL (4 bits) scales the
auxiliary path's current, and with it the amplitude of its IM3, and
TRIM_PHASE (3 bits) switches capacitance into the lattice, which turns the
phase of its IM3. Both are static CMOS levels decoded by inverters inside the
part. The nominal code is level 8 and phase 4 (TRIM_LEVEL3 high, TRIM_PHASE2
high, every other trim pin low). Every figure in the table below that does not
say trimmed is taken at the nominal code.

You set the code once, in production test, at 27 C and 1.8 V on your board:

#. Drive the two tones and the LO from one reference, so that the IF capture
   is coherent, and hold the nominal code.
#. For each range (RANGE high and low) and each tone power (-26 and -36 dBm
   per tone), capture the IF with AUX_EN low and with AUX_EN high, and take
   the complex IM3 bins at both sidebands (345 and 375 MHz for tones at 865
   and 875 MHz with the 1230 MHz LO). The share of each range, sideband and
   power is s = (IM3_off - IM3_on) / IM3_off, eight values in all.
#. For every code, multiply each share by the complex conjugate of the
   product of the code's level and phase multipliers from the trim map below
   (tt column), and take the worst residual abs(1 - m s). The map is taken at
   RF, and the LO above the RF inverts the IF spectrum, hence the conjugate.
   Set the code whose worst residual is least.

The code then stays fixed over the operating conditions. The trim bench
(benches/trim.tcl) runs exactly this procedure on the extracted core and
judges the chosen code at each corner's own temperature and supply.

The trim map gives each code's multiplier of the auxiliary share against the
nominal code's, as magnitude at phase in degrees, level codes at phase 4 and
phase codes at level 8. It comes from block runs (main transconductor,
lattice and auxiliary pair, schematic, -26 dBm per tone) of ``make trim-map``,
whose record doc/records/trim_map.txt names the commit. The two trims act
apart: at the four corners of the code square the measured multiplier is within
2.9% and 1.3 deg of the product of the two.

.. trim map: generated by scripts/trim_table.tcl from doc/records/trim_map.txt, do not edit

========  ====  ===============  ===============  ===============  ===============  ===============
Trim      Code  tt               ss_cold          ff_hot           cross_ss         cross_ff
========  ====  ===============  ===============  ===============  ===============  ===============
level     0     0.474 at -8.7    0.484 at -8.7    0.468 at -8.1    0.381 at -5.1    0.547 at -8.6
level     1     0.548 at -7.6    0.556 at -7.7    0.540 at -7.0    0.447 at -5.2    0.620 at -7.1
level     2     0.614 at -6.5    0.622 at -6.6    0.605 at -5.9    0.510 at -5.0    0.683 at -5.9
level     3     0.673 at -5.5    0.680 at -5.6    0.663 at -5.0    0.570 at -4.6    0.738 at -4.9
level     4     0.745 at -4.2    0.753 at -4.4    0.735 at -3.8    0.650 at -3.9    0.803 at -3.7
level     5     0.826 at -2.9    0.832 at -3.0    0.815 at -2.6    0.745 at -2.9    0.871 at -2.4
level     6     0.891 at -1.9    0.896 at -1.9    0.882 at -1.7    0.830 at -1.9    0.922 at -1.5
level     7     0.943 at -1.0    0.947 at -1.0    0.936 at -0.9    0.907 at -1.0    0.961 at -0.8
level     8     1.000 at +0.0    1.000 at +0.0    1.000 at +0.0    1.000 at +0.0    1.000 at +0.0
level     9     1.048 at +0.9    1.045 at +1.0    1.056 at +0.8    1.103 at +1.1    1.025 at +0.6
level     10    1.074 at +1.6    1.069 at +1.8    1.090 at +1.3    1.187 at +2.0    1.030 at +1.0
level     11    1.084 at +2.1    1.075 at +2.4    1.107 at +1.7    1.254 at +2.8    1.021 at +1.2
level     12    1.076 at +2.6    1.064 at +3.0    1.107 at +2.0    1.323 at +3.6    0.990 at +1.2
level     13    1.041 at +2.9    1.028 at +3.5    1.080 at +2.2    1.382 at +4.3    0.933 at +1.1
level     14    0.989 at +3.2    0.976 at +3.8    1.036 at +2.5    1.410 at +4.9    0.874 at +0.9
level     15    0.929 at +3.4    0.918 at +4.0    0.988 at +2.8    1.416 at +5.3    0.818 at +0.8
phase     0     1.160 at +29.3   1.143 at +32.9   1.162 at +24.9   1.122 at +23.1   1.145 at +34.2
phase     1     1.090 at +20.7   1.064 at +22.4   1.104 at +18.1   1.079 at +16.9   1.059 at +23.0
phase     2     1.053 at +13.5   1.034 at +14.3   1.065 at +12.0   1.050 at +11.3   1.029 at +14.5
phase     3     1.011 at +6.1    0.996 at +5.9    1.024 at +5.9    1.017 at +5.6    0.993 at +5.9
phase     4     1.000 at +0.0    1.000 at +0.0    1.000 at +0.0    1.000 at +0.0    1.000 at +0.0
phase     5     0.976 at -6.1    0.982 at -6.7    0.972 at -5.3    0.975 at -5.1    0.987 at -6.6
phase     6     0.970 at -11.3   0.986 at -11.8   0.957 at -10.1   0.962 at -9.7    0.995 at -11.6
phase     7     0.957 at -16.3   0.980 at -17.0   0.938 at -14.7   0.944 at -14.2   0.995 at -16.6
========  ====  ===============  ===============  ===============  ===============  ===============

.. end of the trim map

Figures and views
-----------------

Every figure names its view, which is one of these:

- model, the Verilog-A behavioural model of the mixer
- schematic, the hand-written SPICE blocks with estimated wire loads
- extracted, the drawn core from Magic's extraction with each transistor's
  fingers merged back into nf, with the LO buffer and the bias as schematic

Every figure also names the run that produced it. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high), ff_hot
(ff, 1.9 V, 85 C, resistors and capacitors low), cross_ss (ss, 1.7 V, -40 C,
resistors and capacitors low) and cross_ff (ff, 1.7 V, 85 C, resistors and
capacitors high). The last two cross the passives' spread against the
transistors', which the datasheet's operating range allows. Mismatch figures
come from 8 samples at tt.

The two-tone figures use tones at 865 and 875 MHz of -26 dBm each, in a 200 ns
coherent window that starts after 40 ns. The IM3 products then fall at 345 and
375 MHz, and the reduction is taken at the worse of the two sidebands and the
two ranges. Conversion gain is a voltage gain, the differential IF voltage
across the 2 kohm load over half the source EMF, which is the voltage across a
matched input. The cancellation depth is -20 log10(abs(1 - a e^(j e))), where a is
the auxiliary IM3 over the main IM3 in magnitude and e the phase error between
them.

The LO skew tolerance comes from one twotone run at ss_cold with LO_N 10 ps
late (``signoff sim`` with lo_skew=10p on the extracted core, design commit
ca4547e): the IM3 reduction reads 14.33 dB against 13.65 dB without skew, the
low-range IIP3 10.9 dBm against 10.6 dBm, and the least SUM above DEG 0.222 V
against 0.257 V. The IF common mode is held by an internal loop at VDD/3
below VDD, or lower where the loads alone drop more, in both ranges and both
AUX_EN states.

The noise figure is an estimate from .noise with the LO frozen (LO_P high),
because ngspice has no periodic noise analysis. The bands at the odd LO
harmonics are folded onto the IF to give the single-sideband figure.

Electrical characteristics
--------------------------

The figures below are taken at the operating conditions and board parts above.
Min and max run over the five corners (and the mismatch seeds, the two tone
powers or the two boards where the row says so), and typ is the figure at tt
where one run stands alone there. A row held at tt
alone gives only its typical figure. The view says whether a figure comes from
the extracted core (with the LO buffer and the bias as schematic) or from the
model, and the run names the sign-off run that made it. The table is from the
clean-clone run of commit cb56f3b (``.ci/run`` with an empty HOME), at the
nominal code unless the row says trimmed. That run holds the trimmed rows at
tt. The design notes give the trimmed figures at the five corners from the
clean-clone run of c0ba8ef, the same design (at least 10 dB at four corners,
7.53 dB at ss_cold with -36 dBm tones), and those of two worst boards from an
earlier design.

.. figures table: generated by scripts/datasheet_table.tcl, do not edit

============================================  ============================================  =========  =========  =========  ====  =========  ======
Figure                                        Conditions                                    Min        Typ        Max        Unit  View       Run
============================================  ============================================  =========  =========  =========  ====  =========  ======
Conversion gain, high range                   -26 dBm per tone, RANGE 1                     9.23       10.34      10.89      dB    extracted  clean clone of cb56f3b
Range step, high minus low                    -26 dBm per tone                              5.10       5.55       5.64       dB    extracted  clean clone of cb56f3b
Input IP3, low range                          865 and 875 MHz, -26 dBm per tone             5.6        12.1       13.1       dBm   extracted  clean clone of cb56f3b
IM3 reduction, AUX_EN 1 against 0             worse sideband and range                      8.07       17.98      17.98      dB    extracted  clean clone of cb56f3b
IM3 reduction, mismatch                       8 seeds at tt                                 13.90                 17.54      dB    extracted  clean clone of cb56f3b
IM3 reduction, small signal                   -36 dBm per tone                                         12.13                 dB    extracted  clean clone of cb56f3b
IM3 reduction, ss at 85 C                     1.7 V, resistors and capacitors high          7.82                  7.82       dB    extracted  clean clone of cb56f3b
IM3 reduction, ss at 1.9 V                    -40 C, resistors and capacitors low           7.69                  7.69       dB    extracted  clean clone of cb56f3b
Trimmed IM3 reduction                         -26 dBm per tone, nominal board, tt                      15.15                 dB    extracted  clean clone of cb56f3b
Trimmed IM3 reduction, both powers            worse of -26 and -36 dBm, nominal board, tt              15.03                 dB    extracted  clean clone of cb56f3b
Conversion gain, high range, trimmed          -26 and -36 dBm, nominal board, tt                       10.40                 dB    extracted  clean clone of cb56f3b
Gain loss, trimmed                            worse range and tone power, tt                           0.44                  dB    extracted  clean clone of cb56f3b
Gain loss from the auxiliary path             worse range, tt                                          0.47                  dB    extracted  clean clone of cb56f3b
SSB noise figure, estimate                    high range, 85 C, .noise, LO frozen           12.02      12.85      13.47      dB    extracted  clean clone of cb56f3b
Supply power                                  tt, LO running                                           11.20                 mW    extracted  clean clone of cb56f3b
Auxiliary share of supply current             AUX_EN 1 against 0                            0.51       0.74       2.64       %     extracted  clean clone of cb56f3b
Least input resistance                        through the board match, 10 MHz to 10 GHz     9.81       11.35      11.77      ohm   extracted  clean clone of cb56f3b
Least input resistance, lossless board        every board part at Q 1000                    1.83       3.57       3.92       ohm   extracted  clean clone of cb56f3b
VDD minus IF common mode                      AUX_EN 1, low range                           0.5548     0.5997     0.6272     V     extracted  clean clone of cb56f3b
VDD minus IF common mode                      AUX_EN 0, high range                          0.5536     0.5989     0.6175     V     extracted  clean clone of cb56f3b
IF common mode, low minus high range                                                        -0.000006  -0.000005  0.000002   V     extracted  clean clone of cb56f3b
Least SUM above DEG at LO edges                                                             0.256      0.358      0.472      V     extracted  clean clone of cb56f3b
Input P1dB, path on against off               magnitude                                     1.02       1.14       1.24       dB    extracted  clean clone of cb56f3b
Model against transistors, IM3 reduction      worse range against worse range, tt                      1.45                  dB    model      clean clone of cb56f3b
IM3 reduction of the model                    870 MHz, tt                                              16.75                 dB    model      clean clone of cb56f3b
============================================  ============================================  =========  =========  =========  ====  =========  ======

.. end of the figures table

The model bench also gives the least IM3 reduction from 840 to 900 MHz
(stretch target 8 dB). On a 15 MHz grid the clean-clone run of cb56f3b read
14.48 dB at tt, 12.34 dB at ss_cold, 11.05 dB at ff_hot and 9.68 dB at
cross_ff; its quad fit finds no root at cross_ss, so no figure is given there.
The
records and plots below come from ``make records`` on the drawn core before
the cancellation was re-centred over five corners (design notes), and were not
rerun on this design. At tt they gave: with the auxiliary path off, an input IP3 of 0.78 dBm in the high range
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
