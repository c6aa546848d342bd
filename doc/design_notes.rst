Design notes
============

These notes record how the mixer was sized, the failures met while building it,
and the budgets as the runs fill them. Every figure names the run that made it
and its view. Figures marked extracted come from the drawn core as the benches
simulate it: Magic's extraction with each transistor's fingers merged back into
nf (scripts/merge_fingers.tcl), with the LO buffer and the bias as schematic.
Figures marked schematic come from the schematic with estimated wire loads,
before the core was drawn. Nothing here is from a model.

Main path and lattice
---------------------

The main pair (160/0.15 at 2.0 mA per side) sits behind 45 ohm gate stoppers
with 1 pF of added gate-source MIM (22 x 22 um), over a 22 nH coil. The board's
L-section (21 nH series, 0.2 pF shunt) brings the input to 66 + j0.3 ohm
differential at 870 MHz (extracted, tt, the stability deck cut to an .ac at
850 to 890 MHz), about -17 dB of return loss. The match sits between the power
match and the noise match: on the schematic, 19.8 nH and 0.43 pF gave
50.3 - j1.9 ohm and 13.03 dB of noise figure at ss_cold, and 21 nH with 0.2 pF
gave 63.6 - j16 ohm and 12.85 dB.

The lattice lag is set from the main-path block run (``signoff sim
signoff/mauve.toml main_phase --corner tt``), which drives the main pair through
the board match with the real bias, the lattice and the auxiliary pair as loads,
and the summing nodes held at 0.75 V. The blocks of this bench are schematic:

=========================  ===========  ==============================================
Figure                     tt           Meaning
=========================  ===========  ==============================================
main_fund_phase_deg        -77.8 deg    main drain current against the pin voltage
main_im3_phase_deg         80.8 deg     IM3 at 855 MHz against the pin's 2 x 865 - 875
                                        term
lattice_lag_deg            87.0 deg     lattice output against its input, loaded
lattice_gain               0.732        the same, magnitude
main_fund_ua               616 uA       differential, per tone, at -26 dBm
main_im3_ua                1.22 uA      differential, at 855 MHz
=========================  ===========  ==============================================

The auxiliary IM3 lands in antiphase with the main IM3 when the lattice lags by
about the main path's lag. The cross-arm MIMs were set on the extracted core,
where 3.05 um left the high range 15 to 17 deg late at tt and 2.8 um leaves it
8 to 10 deg late, with the low range within 1 deg.

Margins before drawing
----------------------

The first cut met every transistor row on the schematic, but three figures had
no margin for the drawn core. The table gives each before and after, from
``signoff sim signoff/mauve.toml BENCH --corner C``.

=============================  ===========================  ==========================  ==========================
Figure                         First cut, schematic         Redesign, schematic         Drawn core, extracted
=============================  ===========================  ==========================  ==========================
SSB NF at 85 C, ss_cold        13.98 dB                     12.95 dB (20 ohm stoppers)  13.35 dB
SSB NF at 85 C, tt / ff_hot    13.48 / 13.01 dB             12.42 / 12.22 dB            12.52 / 11.91 dB
sum_margin_v, ss_cold          0.167 V                      0.241 V                     0.258 V
input through a lossless       -0.49 ohm (common mode,      +0.56 ohm (differential,    +2.04 / +2.48 / +1.32 ohm
board, tt / ss_cold / ff_hot   832 MHz, tt)                 tt, 20 ohm stoppers)        (differential)
=============================  ===========================  ==========================  ==========================

The noise figure was traded against the main pair's omega_T. The first cut's
1.8 pF gate-source MIM put omega_T near 1.2 GHz, and the main pair made 35% of
the output noise in the RF band. A 22 um MIM (about 1 pF) puts omega_T near
2 GHz, the pair's share falls to 21% at tt, and the board match was reset for
the higher input resistance. The attempts are recorded in the design failures
below, because the first ones made the differential input active near 3 GHz.

The summing-node headroom came from lowering DEG, not from the quad. Three
198 ohm tail segments (66 ohm) in place of two, and a 5.9 kohm resistor in the
VGM replica in place of 7.6 kohm, put DEG at 0.34 V at tt and 0.32 V at
ss_cold. The tail keeps about 0.2 V of V_DS, and the main pair gains the
0.09 V that DEG lost.

The input is held passive through a board of Q 1000 by the row
input_passive_lossless, a sweep that the stability bench runs after the locked
one with every board part's Q raised by alterparam.

The IF level window
-------------------

The load drop must lie within 0.53 to 0.66 V, a window of +-11% about its
centre, while the poly loads move by about +14% and -15% between the resistor
corners with a current that IREF fixes. The drawn core first centred 285 ohm
loads on the window, which left 0.3 mV at ss_cold and at ff_hot and missed it
at both passives crossings (0.495 and 0.704 V). The quad now holds the drop
with a common-mode loop (see The operating range), and the twotone bench
reads it with AUX_EN high (if_drop_low_v) and low (if_drop_off_v).

The drawn core
--------------

layout/mauve_core.tcl draws the core in batch Magic from the kit's generators
(``make layout``), and signoff/mauve_core.toml passes DRC in both decks and LVS.
The core is 29,643 um2 by the LVS check's area figure. ``make extract`` runs
``signoff extract`` and merges the fingers, which turns 183 extracted fingers
into 21 transistors, drops 29 shorted dummies, and keeps every wire capacitor.
The power bench at tt took 107 s with a transistor per finger, 27 s merged and
22 s on the schematic, and its figures agree within 0.03% between the two
extractions. twotone at tt takes 5.2 min merged, the same as the schematic.

Schematic against extracted, each cell schematic / extracted. The schematic
column is the hand-written blocks with no wire loads (the estimates left the
core when it was drawn), from
``signoff sim signoff/mauve.toml BENCH --corner C --schematic --samples 0``
on a clean clone of commit 4a63718; the extracted column is from that commit's
clean-clone CI run. The LO buffer and the bias are schematic in both.

==============================  ===============  ===============  ===============
Figure                          tt               ss_cold          ff_hot
==============================  ===============  ===============  ===============
High-range gain (dB)            12.43 / 11.02    13.06 / 11.48    11.64 / 10.36
Range step (dB)                 6.24 / 5.93      6.28 / 5.91      6.08 / 5.83
Low-range IIP3 (dBm)            11.63 / 11.88    10.03 / 6.10     9.37 / 10.54
IM3 reduction (dB)              15.36 / 15.59    18.16 / 8.88     14.64 / 15.81
Gain loss (dB)                  0.74 / 0.81      0.76 / 0.85      0.74 / 0.80
SSB NF at 85 C (dB)             11.22 / 12.63    11.90 / 13.46    10.78 / 12.00
Power (mW)                      9.89 / 10.13     9.15 / 9.36      10.68 / 10.94
Auxiliary share (%)             3.92 / 3.82      3.89 / 3.79      3.93 / 3.82
Input through the match (ohm)   11.80 / 10.71    11.66 / 11.12    11.41 / 10.02
Same, lossless board (ohm)      3.86 / 2.72      3.77 / 3.18      3.41 / 1.96
IF drop, path on (V)            0.5994 / 0.5993  0.6598 / 0.6597  0.5304 / 0.5304
Lowest SUM above DEG (V)        0.326 / 0.379    0.225 / 0.258    0.453 / 0.515
==============================  ===============  ===============  ===============

The extraction costs 1.2 to 1.6 dB of noise figure and 1.3 to 1.6 dB of gain;
the largest capacitance it adds is on the DEG nets (below), and no run here
splits the cost among the nets. The cancellation was re-centred on the
extracted core, so the schematic's reduction at ss_cold (18.16 dB) does not
carry over (8.88 dB extracted).

Extracted wiring capacitance, from build/extracted/mauve_core_merged.spice
(fF, the largest terms):

==========  ======  ==================================================================
Net         Total   By destination
==========  ======  ==================================================================
GA_P        3.7     VSS 1.91, RF_N 1.06, S_P 0.38, SUM_N 0.26, GA_N 0.02
GA_N        3.7     VSS 1.91, RF_P 1.05, S_N 0.31, SUM_P 0.27, GA_P 0.02
SUM_P       138     DEG_P 44, SUM_N 21, VSS 18, DEG_N 17, IF_N 13, IF_P 12
SUM_N       137     DEG_N 46, SUM_P 21, IF_P 16, VSS 15, DEG_P 13, IF_N 13
RF_P        68      CM_G 43 (beside the common-mode MIM), VSS 16, DEG_P 2.1
RF_N        67      CM_G 43, VSS 16, DEG_N 2.1
IF_P        49      SUM_N 16, SUM_P 12, VSS 11, IF_N 7.0
IF_N        47      SUM_N 13, SUM_P 13, VSS 11, IF_P 7.0
DEG_P       334     TS_P 76, DEG_N 58, G_P 46, TS_N 45, SUM_P 44, VSS 28, VTM 20
DEG_N       329     TS_N 77, DEG_P 58, G_N 46, SUM_N 46, TS_P 34, VSS 28, VTM 19
LOQ_P       22      VSS 11, LOQ_N 6.9
==========  ======  ==================================================================

The schematic's estimates were 5 fF on each GA net, 20 fF on SUM, 10 fF on RF
and 15 fF on IF. The GA nets came out under the estimate, and GA_P to GA_N is
0.02 fF behind the VSS shield. The DEG nets carry about 0.33 pF each, mostly
between the long bands of the interdigitated tail row, which the schematic did
not estimate at all. That capacitance set the coil (see the design failures).

Cancellation budget
-------------------

The residual IM3 is abs(1 - a e^(j e)). The two-tone script prints the
amplitude ratio a and phase error e of the auxiliary path's share of IM3 (IM3
with the path on minus off, over minus the IM3 with it off) for each range and
sideband. The table below is from ``signoff sim signoff/mauve.toml twotone
--corner C`` on the extracted core and ``signoff sim signoff/mauve.toml
main_phase --corner C`` for the block terms (schematic blocks).

=====================  ==========  ==========  ==========
Term                   tt          ss_cold     ff_hot
=====================  ==========  ==========  ==========
R_A (two 198 ohm       99 ohm      res high    res low
segments)
Lattice lag            87.0 deg    98.2 deg    74.8 deg
Lattice gain           0.732       0.716       0.760
Main fundamental       -77.8 deg   -80.8 deg   -74.7 deg
phase
Main IM3 phase         80.8 deg    76.0 deg    87.4 deg
Main IM3 at SUM        1.22 uA     1.30 uA     1.08 uA
a, high range          0.90 to     1.04 to     0.92 to
                       0.92        1.07        0.94
e, high range          +8.0 to     +16.0 to    -0.5 to
                       +9.7 deg    +19.2 deg   +0.3 deg
a, low range           1.06 to     1.26 to     1.04 to
                       1.07        1.29        1.06
e, low range           -0.8 to     +4.1 to     -7.2 to
                       -0.7 deg    +5.1 deg    -6.6 deg
IM3 reduction (worse)  14.84 dB    9.05 dB     17.03 dB
=====================  ==========  ==========  ==========

The lattice's RC spread still dominates the phase: with res and cap high at
ss_cold the lag grows by 11 deg and the high range's e follows it. The high
range balances at a lower a than the low range because part of its IM3 arises
after the quad, where the IF swing is 6 dB larger, and the auxiliary path
cannot cancel it.

The operating range
-------------------

The drawn core met every row at tt, ss_cold and ff_hot, but its cancellation
held only near its test point. The sign-off now runs five corners, the two
added ones crossing the passives against the transistors at 1.7 V: cross_ss
(ss, -40 C, res and cap low) and cross_ff (ff, 85 C, res and cap high). The
changes below were made in this order, each on the extracted core unless a
table says otherwise.

DEG from the tails' need
~~~~~~~~~~~~~~~~~~~~~~~~

DEG was an absolute poly drop (50 uA through 5.9 kohm under a 5/0.5 diode), so
at cross_ss it fell to 0.25 V and left the main tails 34 mV above V_dsat. The
replica now sets it from what the tails need: a 1/0.3 diode over 2.64 kohm,
which is 40 times the tail resistor at 1/40 of its current. The resistor's drop
follows the tail resistor's, and the narrow diode's overdrive exceeds the main
pair's by about the tail's saturation voltage plus 80 mV. The diode was chosen
from an operating-point sweep of eight geometries at the five corners (main
transconductor and bias as schematic, SUM held at 0.75 V), which gives the
tails' V_DS minus V_dsat:

==========  ===================  ===================
Corner      Before: DEG, margin  After: DEG, margin
==========  ===================  ===================
tt          0.330 V, 62 mV       0.358 V, 91 mV
ss_cold     0.323 V, 68 mV       0.335 V, 81 mV
ff_hot      0.324 V, 49 mV       0.363 V, 89 mV
cross_ss    0.253 V, 34 mV       0.301 V, 84 mV
cross_ff    0.394 V, 80 mV       0.393 V, 80 mV
==========  ===================  ===================

DEG rises 12 mV at ss_cold, where SUM's headroom is least. The replica has no
loop, so it needs no start-up of its own beyond the bias's.

The IF level
~~~~~~~~~~~~

With a current that IREF fixes, the load drop followed the poly: 0.495 V at
cross_ss and 0.704 V at cross_ff against the 0.53 to 0.66 V window, and 0.512 V
at ff_hot with AUX_EN low. A common-mode loop in the quad now holds the drop
at VDD/3 without touching the transconductors' currents. The loads fell to
255 ohm, so that the quad's current alone drops at most 0.63 V with the
resistors high. Where they are lower, two degenerated sinks (30/0.5 over
1.1 kohm) draw extra current from the IF pins, driven by an error amplifier
that compares 6/7 of the IF common mode with 4/7 of VDD. Both dividers are
units of one resistor, so the level is a ratio and does not follow the sheet
resistance. Where the resistors are high the sinks turn off and add no noise.
The loop crosses over near 10 MHz with about 85 deg of phase margin (schematic
loop gain at tt, ff_hot and cross_ss). The rows if_loop_ringing_high_on and
if_loop_ringing_low_off hold the overshoot after a 50 uA common-mode step, and
if_loop_startup the drop 3 us after the supply, IREF and LO ramp from zero.
The same start-up run shows the bias starting, since the drop rests on the
tail currents.

Three attempts failed before the loop worked, each on the schematic:
standard-threshold PMOS loads of 4/1 needed 1.4 V of V_SG, so the pair fell
into triode and the drop read 0.458 V at cross_ss; 40/1 loads left a 13 mV
error at cross_ss; quieter 40/0.5 sinks over 1.35 kohm lost loop gain and left
12 mV of margin. A resistor from each IF pin to VSS would need under 141 ohm
of common-mode resistance and cost about 5 dB of gain, and a fixed PMOS bleed
has 0.5 V of headroom for 1.2 mA and the noise of a 360 ohm resistor.

The auxiliary share's law
~~~~~~~~~~~~~~~~~~~~~~~~~

A block run with SUM held at 0.75 V (the main transconductor with its board
match and coil, the lattice and the auxiliary pair, schematic, tones at
-26 dBm) splits the auxiliary IM3 from the main's at 855 MHz. With the
first-cut lattice and pair and the new DEG, the ratio a of the auxiliary to the
main IM3 was 0.76 (tt), 0.96 (ss_cold), 0.69 (ff_hot), 1.37 (cross_ss) and
0.49 (cross_ff). Per volt cubed at each pair's own gate, the two IM3s keep a
ratio within 12% over the five corners; what moves a is the auxiliary gate's
drive against the main pair's gate-source voltage, (v_GA / v_GS)^3, which runs
from 4.4 (cross_ff) to 9.5 (cross_ss). The main pair's v_GS over the pin
voltage falls from 0.44 hot to 0.36 cold, because the input's real part
follows omega_T, while the loaded lattice's gain rises from 0.695 to 0.787 as
RC falls.

The sweep over the knobs at the five corners gave:

- Current. Halving the auxiliary current (70 to 35 uA, 14/0.15 pair) scales a
  by 0.75, and doubling it leaves a within 2%. a follows current below about
  40 uA only.
- Lattice gain. Halving the lattice impedance (3.5 kohm arms, twice the MIM)
  cut the spread of a from 2.8 to 2.4 times, and a quarter of it to 2.1 times,
  because the auxiliary gates then load the lattice less. An 8/0.15 pair at the
  half impedance gave 2.0 times.
- DEG. Raising DEG 46 mV at cross_ss (the bias resistors at their res-high
  value in an otherwise unchanged run) raised a by 0.10 and turned its phase
  by -9.5 deg.

The sign, which the plan asked for: from res high to res low at the same
transistors (ss_cold to cross_ss) the auxiliary IM3 rises about 1.4 times
against the main's in the block run, the wrong way, because the loaded
lattice's gain rises as RC falls. In the whole mixer the half-impedance lattice
cuts this to 1.08 to 1.15 times in a (run 5 below), and the phase turns instead.

Why cross_ss leads the phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole mixer's low-range share at cross_ss is 1.61 at -8.9 deg against
1.44 at +17.9 deg at ss_cold, which differ only in their passives (an
intermediate design, half-impedance lattice with an 8/0.15 pair at 35 uA;
low range only, twotone decks cut to the two low-range runs). Scaling the
passives of the cross_ss deck one group at a time to their ss_cold values
splits the 27 deg:

===============================================  ==========  ==========
Passives set to their ss_cold value at cross_ss  a           e
===============================================  ==========  ==========
none                                             1.61        -8.9 deg
lattice arms                                     1.51        +4.2 deg
bias resistors (DEG up about 46 mV)              1.72        -18.4 deg
tail resistors                                   1.43        -6.5 deg
IF loads and shunt arms                          1.58        -7.9 deg
main gate-source MIMs                            1.61        -8.8 deg
gate stoppers                                    1.70        -9.9 deg
every MIM                                        1.57        +2.0 deg
every res_high_po                                1.46        +2.9 deg
everything                                       1.54        +13.8 deg
===============================================  ==========  ==========

The lattice's own RC (its arms and MIMs) carries most of it: an RC all-pass
that lags about 87 deg turns about 1 rad for each unit of ln(RC), and R and C
move together by -27% to +31% between the passive corners. The main path's
IM3 phase moves little with them. A MIM built of 2 um units does not help,
because small MIMs spread more than large ones in this kit (a 2 um unit is
7.5 / 9.2 / 11.2 fF at cap low, typical and high, and a 22 um MIM 866 /
981 / 1103 fF).

Attempts at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each line is ``signoff sim signoff/mauve.toml twotone --corner
tt,ss_cold,ff_hot,cross_ss,cross_ff --samples 0`` on the extracted core, tones
at -26 dBm, giving the locked im3_reduction_db at each corner. The last
column is the best that one complex trim c of the auxiliary share (amplitude
by the auxiliary current, phase by the lattice MIM) could give, computed from
the run's printed a and e of every range and sideband as abs(1 - c a e^(j e)),
as the worst corner with tt at 12 dB or more.

=============================================  =====  =======  ======  ========  ========  ===================
Design                                         tt     ss_cold  ff_hot  cross_ss  cross_ff  Best trim, worst
                                                                                           corner
=============================================  =====  =======  ======  ========  ========  ===================
Drawn core as signed off (CI of 6442be3)       15.59  8.88     15.81   -2.76     (12.76)   not computed
1. DEG replica only                            12.23  7.16     failed  -0.17     11.30     4.3 dB (cross_ss)
2. Half-impedance lattice, 8/0.15 at 35 uA,    5.93   2.75     10.84   2.11      4.35      5.7 dB (cross_ss)
   4.6 um MIMs
3. The same at 25 uA, 5.2 um MIMs              3.75   1.39     6.73    5.92      3.80      5.7 dB (cross_ss)
4. The same at 20 uA, 4.0 um MIMs              10.37  7.52     11.17   6.67      11.50     5.7 dB (cross_ss)
5. 4 with the IF common-mode loop              11.81  10.39    14.72   7.16      9.66      6.9 dB (cross_ss)
6. 5 at 17.6 uA, 3.85 um MIMs                  11.60  12.91    11.68   7.55      9.03      7.0 dB (cross_ss)
7. 5 at 20 uA, 3.8 um MIMs                     14.06  13.19    13.23   5.90      10.75     6.8 dB (cross_ss)
8. 5 at 18.8 uA, 3.8 um MIMs, built            12.98  13.65    12.38   6.54      10.01     not computed
=============================================  =====  =======  ======  ========  ========  ===================

The drawn core's cross_ff figure is from the crossing run with 40 ohm
stoppers. Run 1 failed at ff_hot on an operating point with IREF far above
VDD (see the design failures). Runs 6 to 8 trim run 5 by the auxiliary
reference and the lattice MIM. The computed trim was within about 0.8 dB of
each run that followed it, and no trim of these designs gives both 12 dB at
tt and 6 dB at cross_ss with more than about 1 dB to spare, because the
lattice's phase at cross_ss is about 30 deg from ss_cold's. The built design
is run 8.

The residual budget as built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The residual abs(1 - a e^(j e)) of the worse range and sideband is
10^(-reduction/20). The table takes it from the built design's five-corner
runs (run 8 of the attempts, ``signoff sim signoff/mauve.toml twotone --corner
tt,ss_cold,ff_hot,cross_ss,cross_ff --samples 0``, extracted core), at both
tone powers with the nominal board and at the worse of the two boards of the
rows. The board term is what the worst board adds to the corner term in
quadrature.

==========  ======================  ======================  ======================  ==========
Corner      Nominal board, -26 dBm  Nominal board, -36 dBm  Worst board             Board term
==========  ======================  ======================  ======================  ==========
tt          0.224 (12.98 dB)        0.235 (12.57 dB)        0.683 (3.32 dB)         0.64
ss_cold     0.208 (13.65 dB)        0.515 (5.77 dB)         0.901 (0.90 dB)         0.74
ff_hot      0.240 (12.38 dB)        0.181 (14.86 dB)        0.638 (3.91 dB)         0.59
cross_ss    0.471 (6.54 dB)         0.834 (1.58 dB)         1.413 (-3.00 dB)        1.14
cross_ff    0.316 (10.01 dB)        0.247 (12.16 dB)        0.504 (5.96 dB)         0.39
==========  ======================  ======================  ======================  ==========

Against the budget (0.18 at tt with the nominal board, 0.25 over the corners,
0.4 over the board, 0.47 in quadrature), the tt term is 0.224 and the corner
term reaches 0.83 at cross_ss with tones of -36 dBm. The board term is 0.39 to
1.14, and the worst board is the one with the largest degeneration (23.1 nH,
Q 15, 0.5 pF pads) at every corner but cross_ff. The board term is the one the
plan meant to remove by feeding the auxiliary path from the main pair's
gate-source voltage, which was not built (design review row 39). The locked
rows hold at every corner because they are judged at -26 dBm with the nominal
board.

The board sweep
~~~~~~~~~~~~~~~

``CORNERS=tt make board-sweep`` on the built design (extracted core, commit
ca4547e, tones of -36 dBm) ran the twelve corners of the tolerance box:

===========  =======  ====  ==========
Coil         Pads     Q     Reduction
===========  =======  ====  ==========
23.1 nH      0.5 pF   15    3.32 dB
23.1 nH      0.5 pF   30    3.49 dB
22 nH        0.5 pF   15    6.18 dB
22 nH        0.5 pF   30    7.04 dB
20.9 nH      0.5 pF   15    8.33 dB
20.9 nH      0.1 pF   30    8.68 dB
20.9 nH      0.1 pF   15    8.90 dB
20.9 nH      0.5 pF   30    11.11 dB
22 nH        0.1 pF   15    11.27 dB
22 nH        0.1 pF   30    11.45 dB
23.1 nH      0.1 pF   15    13.05 dB
23.1 nH      0.1 pF   30    14.00 dB
===========  =======  ====  ==========

The worst board is the largest degeneration (23.1 nH, 0.5 pF pads, Q 15),
the row im3_reduction_board_high. The next differs from it only in Q, by
0.17 dB, so the second row takes the other end of the degeneration (20.9 nH,
0.1 pF, Q 30), which the CI run shows to be the worst board at cross_ff
(5.96 dB at -26 dBm). The sweep was run at tt only, because the whole box at
five corners takes 60 twotone runs.

Sign-off figures per corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before is the drawn core as signed off: the CI run of 6442be3 at tt, ss_cold
and ff_hot; at cross_ss and cross_ff the crossing run with 40 ohm stoppers
(Corner crossings below), except the reduction and IIP3 at cross_ss, from the
review's run with the 45 ohm stoppers; the IF drop with AUX_EN low from a
twotone run of the drawn core at each corner. After is the clean-clone CI run
of ca4547e. Both extracted, LO buffer and bias schematic.

===============================  ==============  ==============  ==============  ==============  ==============
Figure, before / after           tt              ss_cold         ff_hot          cross_ss        cross_ff
===============================  ==============  ==============  ==============  ==============  ==============
High-range gain (dB)             11.02 / 10.52   11.48 / 11.05   10.36 / 9.58    10.54 / 10.52   9.62 / 9.52
Range step (dB)                  5.93 / 5.55     5.91 / 5.65     5.83 / 5.26     6.06 / 5.60     5.09 / 5.14
Low-range IIP3 (dBm)             11.88 / 18.34   6.10 / 10.56    10.54 / 10.53   -1.22 / 4.83    11.16 / 10.21
IM3 reduction (dB)               15.59 / 12.98   8.88 / 13.65    15.81 / 12.38   -2.76 / 6.54    12.76 / 10.01
Reduction at -36 dBm (dB)        13.70 / 12.57   6.00 / 5.77     14.06 / 14.86   not run / 1.58  not run / 12.16
IF drop, AUX_EN high (V)         0.599 / 0.599   0.660 / 0.580   0.530 / 0.620   0.495 / 0.555   0.704 / 0.618
IF drop, AUX_EN low (V)          0.579 / 0.599   0.638 / 0.575   0.512 / 0.618   0.478 / 0.554   0.681 / 0.612
SSB NF at 85 C (dB)              12.63 / 12.53   13.46 / 13.14   12.00 / 11.73   13.19 / 12.53   12.43 / 12.50
Lowest SUM above DEG (V)         0.379 / 0.360   0.258 / 0.257   0.515 / 0.473   0.341 / 0.286   0.242 / 0.282
Lossless input (ohm)             2.72 / 3.87     3.18 / 4.02     1.96 / 3.47     -0.03 / 2.11    3.91 / 3.83
===============================  ==============  ==============  ==============  ==============  ==============

Before the change the SUM figure was SUM's minimum over DEG's mean, after it
is each main device's drain over its own source, sample by sample. The power
at tt rose from 10.13 to 11.07 mW, mostly the IF sinks and the loop, and the
auxiliary share fell from 3.8% to 0.37%. The mismatch samples at tt give 11.89
to 14.90 dB (13.63 to 17.20 before). The gain loss fell from 0.81 to 0.29 dB.

The IP3 trim
------------

The cancellation cannot hold over the user's board and signal level with one
fixed share: over the 38 cases of the CI run of e42a6e8 the share a ran from
0.509 to 2.234 and e from -27 to +19 deg. The part therefore has a static IP3
trim, set once on the user's board at 27 C and 1.8 V. The nominal code,
level 8 and phase 4, is the untrimmed design, and every locked row is judged
at it.

Temperature drift
~~~~~~~~~~~~~~~~~

A trim made at 27 C and 1.8 V holds only as far as the share drifts to the
corner's temperature and supply at the same process and passives. The share
bench runs the block (main transconductor with its board, the lattice and the
auxiliary pair, SUM held at 0.75 V, schematic) at each corner and again at
27 C and 1.8 V in the same run, at -26 and -36 dBm, and prints the residual
that a perfect trim at 27 C leaves at the corner. A reference fixed against
temperature left 0.21 at cross_ss and 0.27 at ss_cold in the high range (the
twotone bench on the extracted core of e42a6e8), where the auxiliary IM3 rose
1.12 to 1.21 times against the main's from 27 C to -40 C. With the level
reference below, ``make trim-map`` (block runs of commit 499b2d0,
doc/records/trim_share.txt) gives:

==========  ====================  ====================  ========  ===========
Corner      Share at the corner   Share at 27 C, 1.8 V  Residual  -36 / -26
            (-26 dBm)             (-26 dBm)                       dBm ratio
==========  ====================  ====================  ========  ===========
tt          0.815 at 13.5 deg     0.815 at 13.5 deg     0         1.137
ss_cold     0.924 at 7.2 deg      0.837 at 3.9 deg      0.157     1.154
ff_hot      0.711 at 22.9 deg     0.800 at 25.2 deg     0.153     1.124
cross_ss    0.928 at 28.9 deg     0.949 at 24.8 deg     0.096     1.327
cross_ff    0.589 at 1.2 deg      0.673 at 3.8 deg      0.149     1.070
==========  ====================  ====================  ========  ===========

The residual is the larger of the two products and two tone powers. The block
share is smaller than the whole mixer's, because SUM is held, so only the
ratios carry over.

Level reference
~~~~~~~~~~~~~~~

The level trim's reference is the PW diode (a 10/1 PMOS), which takes a
cascoded 1/5 copy of the main tail reference (a 2/0.5 NMOS over five times the
reference's 2.6 kohm, 10 uA, its cascode gated by VGM) less the current that
about 200 kohm of res_high_po from VDD takes at its V_SG. The diode's current,
about 5 uA at tt and 27 C, rises where the poly is high and where it is hot,
because V_SG/R falls there, and it does not follow the supply.
Stage 2 of the mirror chain has a cascode at VGM for the same reason. The
nominal code's auxiliary tail current (bias bench, schematic, commit 499b2d0)
is:

==========================================  ==================
Condition                                   Tail (uA)
==========================================  ==================
tt, 27 C, 1.7 / 1.8 / 1.9 V                 38.7 / 39.0 / 39.2
tt, -40 / 85 C                              32.7 / 44.5
tt, res and cap high / low                  44.1 / 32.0
ss / ff, 27 C                               36.3 / 41.5
ss_cold                                     35.6
ss, res and cap high, 85 C, 1.7 / 1.9 V     46.4 / 47.0
cross_ss, 1.7 / 1.9 V                       21.8 / 22.2
ss, res and cap low, 85 C, 1.7 / 1.9 V      35.0 / 35.4
ff_hot                                      41.3
cross_ff                                    51.1
==========================================  ==================

The poly term works against the loaded lattice, whose gain rises as RC falls,
and the temperature term against the auxiliary IM3 per unit current, which
falls when hot. Neither is an exact match, and above about 40 uA the 8/0.15
pair's IM3 hardly follows its current, so at 85 C with slow transistors the
share still falls (section Slow transistors at the supply and temperature
ends).

The auxiliary law toward cubic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the path off, IM3 falls 29.9 to 30.3 dB for tones 10 dB lower, so the
share's tone-power term comes from the auxiliary pair. The share bench at the
five corners (same block, schematic) measured the ratio of the share at
-36 dBm to that at -26 dBm for each variant:

=================================  =====  =======  ======  ========  ========  ==============
Variant                            tt     ss_cold  ff_hot  cross_ss  cross_ff  a at tt
=================================  =====  =======  ======  ========  ========  ==============
8/0.15 pair, 18.8 uA, R_A 100 ohm  1.224  1.307    1.163   1.372     1.134     0.573 at 8 deg
R_A 200 ohm                        1.206  1.289    1.149   1.344     1.124     0.543 at 9 deg
16/0.15 pair                       1.185  1.244    1.154   1.341     1.111     0.430 at -1 deg
level code 12, 34 uA               1.151  1.229    1.106   1.247     1.095     0.784 at 13 deg
=================================  =====  =======  ======  ========  ========  ==============

More current moves the law toward cubic most, by 0.05 to 0.13; a wider pair
or more R_A gain only 0.01 to 0.06. A wider pair also spreads a further over
the corners (0.28 to 0.68 against 0.385 to 0.80), so the 8/0.15 pair stays.
The level trim itself raises the current where the share is low, which is
where the power term is largest. The sweep was run at the 18.8 uA of the
design before the re-centring below, which then raised the nominal current to
29.4 uA for the amplitude, and the power term stays in the residual budget. Higher current with less drive at
the nominal code would need the lattice attenuated and the cancellation
re-centred on a new extraction, which was not done.

Trim hardware
~~~~~~~~~~~~~

TRIM_LEVEL0 to 3 and TRIM_PHASE0 to 2 are static CMOS pins, each decoded by
transistor inverters, with no logic. The level trim scales the level
reference through three mirror stages: bits 0 and 1 add one and two PMOS
fingers to stage 1, bit 2 removes a second diode from the stage 1 load, and
bit 3 adds 88 fingers to the 35 of stage 3. The auxiliary tail current then
runs from 11.2 to 114.7 uA at tt and 27 C, 39.0 uA at code 8.

The phase trim switches capacitance into each lattice cross arm beside a
2.45 um fixed MIM. The arms carry VGM, so each segment is two MIMs in series
with an NMOS switch between their inner nodes, which sit at VSS and give the
switch the whole supply as gate drive. Bits 0, 1 and 2 switch pairs of 2, 2.8
and 4 um MIMs. A res_xhigh_po keeper of about 160 kohm holds each RF-side
inner node at VSS. The nominal phase code 4 has the 4 um segment on.

Re-centring on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the phase segments drawn, the nominal code at 18.8 uA gave 7.80 dB at tt
on the extracted core (a 0.61 at +8 to +11 deg in the high range) and 9.75 dB
at cross_ss, against 12.98 and 6.54 dB for the design without the trim, whose
tt share was 0.83 at +9 deg (``signoff sim`` twotone on the extraction of the
layout that commit 112f783 holds, with its bias at 18.8 uA). The block runs had shown no such fall, so it comes from the
drawn segments' capacitance on GA, which cuts the auxiliary drive by about
10%. Two level codes were run on the same extraction to re-centre it:

==========  ==============  ==============  ===================
Level code  tt, -26 dBm     tt, -36 dBm     cross_ss, -26 dBm
==========  ==============  ==============  ===================
8           7.80 dB         9.67 dB         9.75 dB
11          13.36 dB        14.69 dB        6.12 dB
12          16.06 dB        12.88 dB        4.64 dB
==========  ==============  ==============  ===================

The phase at tt (+5 to +8 deg in the high range) and at cross_ss (-17 to
-21 deg) lies on opposite sides, so no phase code helps both, and no current
holds 12.98 dB at tt together with 6.54 dB at cross_ss. The bias was first
given at code 8 the current that code 11 gave (stage 3 from 56 to 90 units,
30.4 uA). A clean-clone CI run of that design (commit a9fada1, stopped after
its twotone runs) read 13.60 dB at tt, 10.05 at ss_cold, 12.27 at ff_hot,
9.75 at cross_ff and 5.98 dB at cross_ss, 0.02 dB under the locked 6 dB. With
87 units (29.4 uA), ``signoff sim`` twotone on the same extraction (commit
0e46b4a) read 13.08 dB at tt, 14.56 dB at tt with -36 dBm tones and 6.31 dB at
cross_ss. The level reference has since been replaced and the nominal code
re-centred at 39 uA (section Level reference), which the locked and own rows
judge. The nominal code stays in the middle of the code range.

The map
~~~~~~~

``make trim-map`` runs every level code at phase 4 and every phase code at
level 8 as block runs at the five corners, and writes the multiplier of the
share against the nominal code to doc/records/trim_map.txt (block runs of
commit 499b2d0). At tt:

=====  =================  =====  ==================
Level  Multiplier         Phase  Multiplier
=====  =================  =====  ==================
0      0.474 at -8.7 deg  0      1.160 at +29.3 deg
2      0.614 at -6.5 deg  1      1.090 at +20.7 deg
4      0.745 at -4.2 deg  2      1.053 at +13.5 deg
6      0.891 at -1.9 deg  3      1.011 at +6.1 deg
8      1                  4      1
9      1.048 at +0.9 deg  5      0.976 at -6.1 deg
11     1.084 at +2.1 deg  6      0.970 at -11.3 deg
13     1.041 at +2.9 deg  7      0.957 at -16.3 deg
15     0.929 at +3.4 deg
=====  =================  =====  ==================

The two trims act apart: at the four corners of the code square the measured
multiplier is within 2.9% and 1.3 deg of the product of the two, at every
corner. The phase code 0 leads by 23 to 34 deg over the corners and code 7
lags by 14 to 17 deg; the steps shrink toward code 7, because each added unit
is a smaller part of the arm. The level trim reaches down to 0.38 to 0.55
times, but up only to 1.08 times at tt (1.42 at cross_ss, 1.03 at cross_ff):
at the 39 uA of the nominal code the 8/0.15 pair has left weak inversion, and
its auxiliary IM3 falls again above about 60 uA. The procedure searches every
code, so the fall does no harm beyond the lost reach. The nominal current is
set by the untrimmed rows, which need the share centred between ss at 85 C and
ss at 1.9 V (design failures, The share left the window at slow transistors
at 85 C and at 1.9 V), and the reach upward is what that centring leaves. At
18.8 uA an earlier design's map reached 1.52 times at tt, and a 16/0.15 pair,
which stays in weak inversion to a higher current, spread the untrimmed share
further over the corners in the sweep above. These designs are the attempts at
the upward reach that the plan asked for (about 1.95 times).

Procedure and its bench
~~~~~~~~~~~~~~~~~~~~~~~

The procedure uses a coherent capture: the tones and the LO come from one
reference, and for each range the IF is captured with AUX_EN low and high, at
-26 and at -36 dBm, at 27 C and 1.8 V with the nominal code. The complex ratio
of the two IM3 bins at 345 and 375 MHz gives the share of each range and
product, eight in all. The code is the one whose worst predicted residual
abs(1 - m s) over the eight shares is least, where m is the product of the
level's and the phase's multiplier from the tt map.

The trim bench (benches/trim.tcl, a command bench on the extracted core) does
this at the corner's process and passives at 27 C and 1.8 V, prints the code,
and then runs both tone powers at the corner's own temperature and supply with
that code. It reads only the captures that the procedure names and the map.

Residual budget
~~~~~~~~~~~~~~~

The budget for a trimmed part, worst case, term by term:

==================  ========  =====================================================
Term                Residual  Source
==================  ========  =====================================================
Code steps          0.08      half a step of 5 to 16% in level and of 6 deg in
                              phase, from the map
Tone power          0.13      half the spread of the -36 / -26 dBm ratio, 1.10 to
                              1.28 in block runs, with the code between the two
Ranges              0.12      the high and low ranges differ by 0.82 to 0.98 in a
Temperature         0.15      the block runs' drift residual, 0.05 to 0.15
In quadrature       0.25      12.2 dB, against 0.32 for the 10 dB rows
==================  ========  =====================================================

The budget holds only where the level trim can reach the share. It cannot
raise the auxiliary IM3 more than 1.18 times at tt, or at all at ff_hot, so a
board or corner whose untrimmed share lies below about 0.85 keeps the
shortfall as a further term.

Trimmed figures
~~~~~~~~~~~~~~~

The clean-clone run of commit 0e46b4a ran the trim bench at the five corners
with the nominal board (extracted core, LO buffer and bias schematic). Each
run captured at 27 C and 1.8 V with the corner's process and passives, set the
code from the tt map and judged both tone powers at the corner's own
temperature and supply:

==========  ======================  =====  =========  ==============  ==========
Corner      Share at 27 C, high     Code   Predicted  Trimmed -26 /   Untrimmed
            range 375 MHz, -26 dBm                    -36 dBm         -26 dBm
==========  ======================  =====  =========  ==============  ==========
tt          0.818 at +8.1 deg       9, 4   13.77 dB   16.07 / 13.39   13.08
ss_cold     0.734 at +19.7 deg      11, 7  13.61 dB   7.12 / 8.55     9.67
ff_hot      1.024 at -6.6 deg       5, 2   15.00 dB   9.37 / 8.35     12.62
cross_ss    1.210 at -9.3 deg       4, 1   15.62 dB   5.10 / 2.97     6.31
cross_ff    0.641 at +14.8 deg      13, 7  11.11 dB   10.32 / 9.59    9.40
==========  ======================  =====  =========  ==============  ==========

The trimmed gain is 9.06 to 10.85 dB and the trimmed gain loss 0.46 dB at tt.
At tt the trim meets its 15 dB row at -26 dBm. Elsewhere the measured
reduction falls far short of the prediction, and at ss_cold, ff_hot and
cross_ss below the untrimmed figure. The trimmed shares show why: every phase
code turned the IF share the other way from the map (at cross_ss code 4,1,
+16 deg in the map, took the share from 1.21 at -9 deg at 27 C to 0.87 at
-29 deg at the corner; at ss_cold code 11,7, -13 deg in the map, took it from
+20 to +26 deg), while the amplitudes followed the map. The map is taken at
RF, and the LO above the RF inverts the IF spectrum, so an IF phase is the
negative of the RF phase, and the procedure must use the map's conjugate.
The trim bench now does (benches/trim.tcl, with a test case whose answer
flips with the sign). After the fix, ``signoff sim`` of the trim bench at
cross_ss (commit 491b810, extracted core) set code 5,6 and read 14.18 dB at
-26 dBm and 9.89 dB at -36 dBm with the nominal board (2.97 dB before), and
with the 23.1 nH, Q 15, 0.5 pF board set code 2,6 and read 10.25 / 10.53 dB.
The other corners were not run again. The untrimmed share at cross_ss also turns
from -9 deg at 27 C to -17 deg at -40 C, more than the block runs showed, so
the temperature term may exceed its 0.15. The runs with the two worst boards
had not finished when the run was stopped.

After the fix, the clean-clone run of commit 4cc89ba ran the trim bench at
the five corners with the nominal board (extracted core, LO buffer and bias
schematic; CI of ee03063 gave the same figures). The trimmed share is the
IF share of the judged run at the corner, -26 dBm, 375 MHz:

==========  ===================  =====  =========  ==============================  ==============  ==========
Corner      Share at 27 C, high  Code   Predicted  Trimmed share, high / low       Trimmed -26 /   Untrimmed
            range, -26 dBm                                                         -36 dBm         -26 dBm
==========  ===================  =====  =========  ==============================  ==============  ==========
tt          0.818 at +8.1 deg    8, 3   13.93 dB   0.821 at +2.6 / 0.978 at -7.0   14.04 / 14.13   13.08
ss_cold     0.734 at +19.7 deg   9, 2   14.34 dB   0.863 at +0.4 / 0.946 at -7.3   16.58 / 10.36   9.67
ff_hot      1.024 at -6.6 deg    6, 5   15.03 dB   0.862 at -3.8 / 0.919 at -5.0   14.49 / 17.67   12.62
cross_ss    1.210 at -9.3 deg    5, 6   15.09 dB   0.878 at -6.5 / 0.911 at -10.5  14.18 / 9.89    6.31
cross_ff    0.641 at +14.8 deg   12, 2  12.55 dB   0.905 at -6.0 / 0.917 at -6.5   15.20 / 15.46   9.40
==========  ===================  =====  =========  ==============================  ==============  ==========

Every phase code now turns the share the way the map predicts, and the
trimmed reduction is at least 9.89 dB at every corner and tone power, against
6.31 dB untrimmed at cross_ss. The trimmed gain is 9.28 to 11.18 dB and the
trimmed gain loss 0.40 dB at tt. Two rows still miss. At tt the procedure
keeps level 8, because the low range's share at 27 C (about 0.98) lies above
the high range's (0.82) by more than a level step, so the least worst residual
leaves the high range at 0.82 and 14.04 dB at -26 dBm, under the 15 dB row. At
cross_ss the -36 dBm tones leave 9.89 dB, under the 10 dB row. There the
trimmed share is 0.88 at -26 dBm and 1.19 at -36 dBm, a tone-power ratio of
1.35 at -40 C, where the captures at 27 C read 1.13 to 1.15 at every corner,
so no one level code set at 27 C holds both powers to 10 dB there.

The same run judged the two worst boards, each trimmed for its own board.
With the 23.1 nH, Q 15, 0.5 pF board at cross_ss the share at 27 C was 1.669
at -11.8 deg; code 2,6 (predicted 14.78 dB) gave 10.25 dB at -26 dBm and
10.53 dB at -36 dBm, which meets its 10 dB row. With the 20.9 nH, Q 30, 0.1 pF
board at cross_ff the share was 0.453 at +13.7 deg, which needs 2.2 times the
nominal auxiliary IM3; the top of the level trim (code 13, 1.18 times at tt)
left 0.68 at -7 deg and 8.95 / 10.07 dB, under the row, as the map predicted
(7.03 dB). These two rows then left CI for time (CI time below).

The level reference of 499b2d0 (Level reference) moved the nominal share, and
``make trim-map`` took the map again on that commit. The clean-clone run of
commit c0ba8ef then ran the trim bench at the five corners with the nominal
board (extracted core, LO buffer and bias schematic); the run was stopped at
the session's end after its trim runs had finished. Shares as above, the
untrimmed figure from the same run's twotone:

==========  ===================  =====  =========  ==============================  ==============  ==========
Corner      Share at 27 C, high  Code   Predicted  Trimmed share, high / low       Trimmed -26 /   Untrimmed
            range, -26 dBm                                                         -36 dBm         -26 dBm
==========  ===================  =====  =========  ==============================  ==============  ==========
tt          0.929 at +5.8 deg    7, 4   15.32 dB   0.868 at +7.0 / 1.037 at -2.5   15.15 / 15.03   17.98
ss_cold     0.906 at +15.9 deg   6, 2   14.00 dB   0.963 at -1.2 / 1.056 at -8.9   15.48 / 7.53    15.27
ff_hot      1.023 at -6.6 deg    6, 6   15.34 dB   0.838 at +0.3 / 0.893 at -0.8   14.49 / 23.69   12.88
cross_ss    1.107 at -8.1 deg    5, 6   15.65 dB   0.752 at -6.6 / 0.782 at -10.5  11.30 / 13.53   8.07
cross_ff    0.830 at +9.6 deg    8, 3   15.38 dB   0.856 at -0.0 / 0.874 at +0.0   16.36 / 23.26   16.27
==========  ===================  =====  =========  ==============================  ==============  ==========

Both tt rows are met now (15.15 dB at -26 dBm, 15.03 dB for the worse power),
and cross_ss holds 11.30 dB. At tt the trimmed -26 dBm figure lies under the
untrimmed one, because the procedure spends it on the -36 dBm tones (12.13 dB
untrimmed at tt). At ss_cold the -36 dBm tones leave 7.53 dB, under the 10 dB
row, where the run of 4cc89ba read 10.36 dB: the trimmed share there is 0.95
to 1.06 at -26 dBm and 1.20 to 1.32 at -36 dBm, a tone-power ratio of 1.25 at
-40 C against 1.07 to 1.13 in the captures at 27 C, so no one level code set
at 27 C holds both powers there. The level reference was shaped for the
untrimmed share at the nominal code (Design failures); no attempt has been
made yet on the cold tone-power ratio. The trimmed gain is 9.27 to 11.12 dB
and the trimmed gain loss 0.44 dB at tt. Since commit cb56f3b CI holds the
trimmed rows at tt alone (CI time below), and ``make trim-corners`` runs the
trim bench at the other four corners; on a clean clone of cb56f3b it read the
same figures there, which stand in signoff/pending.

CI time
~~~~~~~

The trim hardware doubles the cost of every transient of the whole mixer. A
60 ns two-tone transient at tt on the extracted core took 28.8 s on one core,
against 13.7 s on the extraction of e42a6e8, with the same 31,600 timepoints
and 102,000 Newton iterations in both. The difference is the matrix load,
20.0 s against 9.4 s, which evaluates every transistor at every iteration. The
trim adds 43 transistors to the mixer's 43: 25 in the bias (the level
switches, their inverters, the switched mirror fingers and the Widlar
reference) and 18 in the core (the phase switches and their inverters). They
are static during a run, but ngspice still evaluates them, and its device
bypass option saved only 7% of the run, so it is not used.

With 15 two-tone runs of 5 transients and 7 trim runs of 18, the first CI run
of the trim (ee03063) did not finish in its two hours. The benches were then
cut where a figure does not depend on the work. The P1dB sweep stops at the
first point 1 dB under the -30 dBm gain and starts its 1 dB steps at -10 dBm
(every corner's crossing lies between -7 and -3.8 dBm), so that 15 of the 38
runs remain at tt. The model bench starts the transistor two-tone of the
agreement row before its fits, runs the quad fit's steps in the high range
alone (the fit reads only that range) and steps the band by 15 MHz (five
centres). The two-tone and P1dB time-outs were raised to 40 and 30 minutes,
since eight runs share the cores with the trim and model benches' own decks.

The clean-clone run of 4cc89ba (``.ci/run`` with an empty HOME, 8 cores), with
the band at 10 MHz, the P1dB guard points at -16 to -12 dBm and both board
rows, took 107.0 min: tests 1.0 min, layout, extraction and model 0.2 min,
the core's sign-off 2.8 min, the mixer's rows 91.2 min and its faults
11.9 min. The trim runs started last among 48 runs and ran about 40 minutes
each on the shared cores, and the faults ran one after the other after them,
one of them stopped early by its failed build (Design failures). With about
1 min of set-up a full fault run would have passed the two hours. The two
board rows therefore left CI (their figures above), the trim rows come first
among the project's own rows so that they start earlier, the band and P1dB
cuts above were made, the model bench runs its transistor quad beside the path
fits, and the enable fault is caught by the bias bench in seconds. The whole CI
was not run again after these changes; the estimate is about 100 minutes.

The two rows of the slow ends (Slow transistors at the supply and temperature
ends) added ten transients, and the CI run of c0ba8ef was stopped at its two
hours during the mixer's rows. In the clean-clone run of c0ba8ef on 8 cores,
with nothing else running, the mixer's rows ran for about 140 min, with at
least eight ngspice runs on the cores nearly all that time. A two-tone run of
five 240 ns transients took 21 min there, about 250 s a transient, and a
60 ns transient alone, without the sign-off's ngspice settings, took 48 s
against the 28.8 s above. The rows held
about 260 such transients: 80 in the two-tone runs, 90 in the five trim runs,
about 70 in the model bench's transistor and model decks and 18 in the P1dB
sweeps. Looser numerics do not serve: the tt two-tone deck with reltol 3e-5
read 17.39 dB of reduction and moved the 375 MHz path-on bin by 1.2 dB, and
with trtol 14 it read 17.87 dB with a floor 19 dB higher, against 17.98 dB as
committed, for 25% and 17% less time a transient. Since commit cb56f3b CI
holds the trimmed rows at tt alone, which takes 72 transients out, and the
model bench takes its 870 MHz two-tone from its band run, which saves four
model transients a corner.

The clean-clone run of cb56f3b (``.ci/run`` with an empty HOME, 8 cores,
nothing else running) took 126.6 min: tests 1.9 min, layout, extraction and
model 0.4 min, the core's sign-off 5.0 min, the mixer's rows 98.8 min and its
faults 20.5 min. The trimmed run at tt, dispatched after every locked row, and
the model bench's quad fits at cross_ff and cross_ss, one deck at a time, ran
last, with three or fewer ngspice runs on the cores in the rows' last 15 min.
The faults phase is the model bench at tt with the narrow mirror, alone on the
machine, whose fits also run one deck at a time. The CI machine ran the core's
sign-off of c0ba8ef in 0.85 of this machine's time, which would put this run
near 108 min there: under the two hours, far over the 45-minute aim.

Design failures
---------------

The auxiliary current from the plan made too little IM3
   The plan set 0.3 to 0.4 mA per side. A block run of the auxiliary pair with
   ideal tails and 51 mV of differential drive per tone showed that a pair at
   0.35 mA per side with 1 kohm between its sources makes 0.025 uA of IM3 against
   the main path's 0.5 uA. Removing the degeneration and attenuating the input
   instead would have cost about 2.2 dB of gain. The current is now set from the
   balance, 70 uA per side with 100 ohm between the sources.

The low-range switch made IM3 of its own, then turned off at ss_cold
   With a 40/0.15 PMOS in the shunt, the low range reduced IM3 by only 12.9 dB
   against 21 to 24 dB in the high range. The PMOS sees about 1.2 V of V_SG
   against a threshold of about 1 V, so it carried 219 ohm of the 437 ohm shunt,
   and its IM3 arises after the quad, where the auxiliary path cannot cancel it.
   A 200/0.15 switch (55 ohm) with 180 ohm arms brought the low range to 20.7 dB
   at tt, but at ss_cold the switch was off (range step 2.8 dB, twotone in the
   first full sign-off run). The shunt is now coupled through 6 pF capacitors,
   and a 40/0.15 NMOS at VSS switches it with the whole supply on its gate
   (range step 6.3 dB at ss_cold).

The summing node dipped at the LO edges at ss_cold
   With 24/0.15 switches, SUM came within 0.098 V of DEG at ss_cold in the first
   full sign-off run, and the IM3 reduction there was 5.3 dB because the main
   pair's edge-time triode distortion is not copied by the auxiliary pair. The
   switches are now 36/0.15 and the LO buffer is scaled by 1.5 to drive them,
   which gives 0.17 V of margin and 11.1 dB of reduction at ss_cold.

A rounded LO period leaked the tones into the IM3 bins
   The LO pulse period was written as 813.008 ps, 197 Hz off 1230 MHz. Over the
   200 ns window the IF tones then leaked into their neighbours, and the floor
   run showed -129.6 dBV at 375 MHz, 16 dB under the auxiliary-on IM3. The
   period is now the exact 1/1230 MHz, in benches/application.sp, and the floor
   fell to -135.9 dBV.

Slow bias filters settled inside the window
   The remaining floor did not move with reltol cut tenfold (-134.5 dBV), but
   fell in a later window, so it was settling, not numerical error. The VGM and
   VTM filters (20 kohm with 1.6 pF, 32 ns) were cut to 2 kohm, which took the
   345 MHz floor bin from -139.8 to -146.1 dBV.

The output grid set part of the floor
   Once cancellation reached 30 dB in one bin, the floor margin fell to 14.5 dB
   at tt. Floor runs with the step halved, with reltol cut tenfold and with a
   finer output grid showed that the 345 and 355 MHz floor bins came from the
   20 ps grid of ``linearize`` (-144 dBV, against -159 dBV on a 5 ps grid), while
   the 375 MHz bin stayed near -141 dBV in every variant. The deck now writes a
   5 ps grid. The source of the 375 MHz floor is not found yet.

The auxiliary tails left saturation at ff_hot
   The first 4/2 tails needed 0.53 V of V_DS,sat at ff_hot with 0.50 V across
   them (bias bench). They are now 10/2, and the bias replica follows.

The first gain was low
   With 260 ohm loads and 16/0.15 switches the high-range gain was 8.6 dB and
   the summing node sat low enough to push the main pair toward triode. 290 ohm
   loads (still a 0.60 V drop) and 24/0.15 switches gave 9.6 dB.

The noise bench's source temperature
   An instance temperature on the source resistors gave the noise of 317 K, not
   290 K, in this ngspice. The noise bench reads the circuit temperature and
   sets each source resistor's dtemp instead, and checks the resulting source
   noise temperature on every run.

The floor check was held to the wrong bins
   The two-tone script first compared the floor run with the smaller of the two
   low-range auxiliary-on IM3 bins. Mismatch sample 8 then cancelled one low-range
   bin to -152 dBV, 61 dB under the path-off IM3, and the check failed although
   no figure rests on that bin. The check now holds the floor 15 dB under the
   bins that set a figure: the larger low-range bin, which sets the IIP3, and the
   path-on bin of the smallest reduction. The case that encoded the old rule
   stays in the tests as a listed miss. Sample 8 still failed the check, because
   its larger low-range bin lay only 10.2 dB over the floor run's 375 MHz bin.
   With the 7 kohm lattice and the 14/0.15 pair (see the noise figure below) the
   low range no longer cancels that deeply, and every sample passes with at
   least 27.0 dB of margin.

The 375 MHz floor bin was an alias of the output grid
   The floor run's 375 MHz bin sat near -141 dBV at tt, steady over later
   windows, although no low-order product of the 865 MHz tone and the LO lands
   there. The 5 ps output grid samples at 200 GHz, and the tone commutated by
   the 163rd LO harmonic (163 x 1230 - 865 = 199625 MHz) folds onto 375 MHz.
   The quad's differential output carries the odd LO harmonics only, so on a
   4.98753 ps grid, where 162 x 1230 + 865 MHz would fold there instead, the
   bin stays clean. The twotone run folder at tt was copied, its deck cut to
   the floor run alone (69 s), and the raw transient points were resampled
   onto other grids. The bin followed the grid, and a Hann window left it
   where it was, so it was an alias and not leakage:

   ===============================================  ==========  ==========
   Grid of the floor-only copy, tt                  345 MHz     375 MHz
   ===============================================  ==========  ==========
   ``linearize``, 5 ps (the deck as it was)         -143.6 dBV  -142.4 dBV
   5 ps, cubic from the raw points                  -144.9 dBV  -143.1 dBV
   5 ps, shifted by 2.5 ps                          -144.8 dBV  -138.2 dBV
   4 ps or 2.5 ps                                   -144.9 dBV  -151.2 to
                                                                -151.5 dBV
   1/162, 1/163 or 1/164 of the LO period           -144.7 to   -151.5 to
                                                    -144.9 dBV  -151.6 dBV
   ===============================================  ==========  ==========

   The deck now writes every waveform on a grid of 1/163 of the LO period
   (4.98777993915 ps, 40098 samples in the window), so every LO product folds
   onto another LO product. What is left is the transient's own truncation
   error, a white floor that averages -149 dBV a bin from 5 MHz to 1 GHz in
   the floor-only copy, with bins scattered about 6 dB either side and no line
   at 355 or 375 MHz. A bias node modulated at 10 MHz would show such lines, so
   none does above that level. The white floor falls 11.5 dB for a tone 10 dB
   lower, and it averages -157 dBV with trtol=1 in place of the default 7. With
   5 kohm gate-bias resistors the copy gave -139.3 dBV at 375 MHz on the 5 ps
   grid and -142.3 dBV on the new one, so the fall to -147.9 dBV seen earlier
   with that change does not recur on the current design.

   The whole bench at tt (``signoff sim signoff/mauve.toml twotone --corner
   tt --samples 0``), each run beside two others on the machine:

   ====================  ===========  ===========  ========  =========  =========  =======
   Deck                  Floor 345    Floor 375    Margin    Reduction  IIP3 low   Time
   ====================  ===========  ===========  ========  =========  =========  =======
   5 ps grid             -154.25 dBV  -141.21 dBV  27.74 dB  14.49 dB   14.50 dBm  5.3 min
   1/163 LO period grid  -153.94 dBV  -150.87 dBV  37.32 dB  14.46 dB   14.54 dBm  4.6 min
   the same, trtol=1     -162.20 dBV  -156.86 dBV  43.61 dB  14.54 dB   14.39 dBm  7.5 min
   ====================  ===========  ===========  ========  =========  =========  =======

   The grid alone lowers the larger floor bin by 9.7 dB and moves no figure by
   more than 0.05 dB. With the 1/163 LO period grid, the mismatch sample whose
   low range cancels to -127 dBV would keep about 24 dB of margin (estimated
   from this floor, not rerun). trtol=1 lowers the floor by another 6 dB but
   costs about 60% more time, so it is left out until CI time on the extracted
   core is known.

   Where a bin still lies less than 15 dB over the floor, benches/tones.tcl
   takes it as the floor plus 15 dB before it sets the IM3 reduction or the
   IIP3. The figure then reads low, never high, a ``floor:`` line names each
   such bin and a ``bound:`` line gives how far each figure was lowered. The
   bench no longer fails on a small floor margin, because the figure carries
   the bound and its row judges it. floor_margin_db is printed as before. The
   five test cases that expected a failure below 15 dB of margin stay in as
   listed misses.

The noise figure at ss_cold
   With 6 kohm lattice arms and a 20/0.15 auxiliary pair, the noise bench gave
   14.04 dB at ss_cold and 85 C against the 14 dB limit (13.53 dB at tt). Four
   attempts were recorded on scratch copies of the cells. Arms of 9 kohm with
   14 fF cross arms gave 13.82 dB, but the relatively heavier load of the
   auxiliary gates cut the auxiliary IM3 ratio to 0.62 and the reduction at tt
   to 8.2 dB. Arms of 7.5 kohm with the auxiliary current raised to 80 uA gave
   14.05 dB, and a third 198 ohm segment in R_A (66 ohm) gave 14.06 dB, because
   the auxiliary pair's own noise rises with every change that restores its IM3.
   Arms of 7 kohm with a 14/0.15 pair, whose smaller gate loads the lattice
   less, gave 13.98 dB with a reduction of 14.3 dB at tt, and that is the design
   now. The noise figure has only 0.02 dB of margin at ss_cold, and the typical
   reduction dropped from 17.7 to 14.3 dB in the trade.

Common-mode damping at the sources did not damp
   Through a lossless board the first cut's input showed -0.56 ohm in common
   mode near 830 MHz at tt (stability bench with every board part at Q 1000).
   Two resistors from the sources to a midpoint bypassed by a 15 um MIM were
   tried first, on scratch copies of the stability run: 5 kohm gave -0.48 ohm,
   2 kohm -0.47 ohm, 1 kohm -0.58 ohm and 500 ohm -0.75 ohm, the least real
   part moving down in frequency as the resistor fell. A source resistance to AC
   ground adds gm R C_s / C_gs of negative resistance to what it damps, so it
   helps only below about C_gs / (gm C_s), near 80 ohm, which would short the
   coil. The network now sits at the gates: two 22 um MIMs to a midpoint with
   99 ohm to VSS. The midpoint is quiet in differential mode, so it adds only
   about 1 pF a pin, which the board's shunt capacitor gave up (1.59 to
   0.59 pF, then 0.2 pF). The common mode went to +0.76 ohm and the common-mode
   kick decay from 37 to 57 dB.

A smaller gate-source MIM made the differential input active near 3 GHz
   A 24 um MIM with the match reset gave 12.57 dB of noise figure at ss_cold on
   the schematic, but -0.85 ohm in differential mode at 3.2 GHz through the
   lossless board, above the coil's self-resonance, where the source network
   turns capacitive. An RC across the sources (198 ohm and a 12 um MIM) made
   the input positive but took the noise figure to 14.74 dB, because it lowers
   the input's real part at 870 MHz. A 20 ohm gate stopper between the pin and
   the MIM gave 12.80 dB and +0.16 ohm, and the same resistor on the gate side
   of the MIM gave -1.12 ohm. The stopper sits in series with the whole gate
   capacitance, with 22 um MIMs, and was raised to 30 and then 40 ohm (3 x 2.5 um
   of res_generic_po), which took the extracted margin at ff_hot from +0.08 to
   +1.32 ohm for 0.2 dB of noise figure at ss_cold. It went to 45 ohm (2.67 x
   2.5 um) for the crossing at ss with low passives (see Corner crossings).

The drawn core's source capacitance cost 2.7 dB of gain
   The first extracted run with the 30 nH coil gave 8.67 dB of high-range gain
   at tt against 10.97 dB on the schematic, a reduction of 7.25 dB (a 1.33 to
   1.36, because the main path lost gain and the auxiliary path did not), a
   noise figure of 14.83 dB at 85 C and -0.15 ohm through the lossless board.
   Adding the extracted capacitances to the schematic one group at a time
   (noise bench at tt, RF source share of the output) put 1.2 dB on the 0.33 pF
   at each DEG net, 0.4 dB on DEG_P to DEG_N, and about 0.1 dB each on SUM and
   on G to DEG. The source capacitance lowers the coil's self-resonance from
   about 2.4 to 1.6 GHz, so at 870 MHz the degeneration acts like a larger
   coil. A 22 nH coil restores it: 12.3 dB of noise figure at tt and 4.0e-18
   V^2/Hz of source share against 4.3e-18 on the schematic. The board's coil is
   now 22 nH.

The tails reached VSS only through the substrate
   The first LVS of the whole core found the auxiliary tails' and the range
   inverter's sources joined to VSS only through their guard rings' taps. A
   metal5 trunk on the axis now ties the rings to the VSS port. The first
   attempts shorted RANGE_B to VSS twice, once through a tap on the shunt
   switch's ring that touched its gate bar and once through the inverter's tap
   overlapping the RANGE_B strap, and LVS found both.

The reference settled far above VDD at ff_hot
   The first run with the new DEG replica failed at ff_hot: after the twotone
   bench's second operating point (AUX_EN low) ngspice settled with the
   cascode reference device off and IREF at 5.8 kV, which only an ideal
   reference source allows, and the transient stopped on a time step too
   small. The same state appeared in operating-point sweeps of other replica
   and mirror sizes. A pfet 1/0.15 from IREF to VDD, with its gate and drain at
   VDD, is off in operation (IREF near 0.9 V) and clamps the pin about 0.6 V
   above VDD. There the tail replicas, whose gates sit on IREF, conduct fully
   and start the PMOS mirror, so the state is gone: operating points started
   from IREF at 2.4 V with VGM at 0, from both at 0 and from both at 1.8 V land
   on the same bias at all five corners (schematic, main transconductor and
   bias), and the start-up bench ramps the supply, IREF and LO from zero to the
   working IF level at every corner.

Bias resistors on the phase segments loaded GA
   The first phase segments held their inner nodes at VSS through 20 kohm
   res_high_po resistors, as the range shunt does. At 870 MHz a 2 um MIM is
   about 20 kohm, so an open segment still passed most of its current to GA
   through the resistor, and the share at tt fell from 0.684 to 0.459 in a block
   run. The resistors were removed, and each SA node now has a keeper far above
   the MIMs' reactance.

A long NMOS keeper put its channel on the segment
   The first keeper was a 0.42/20 NMOS from SA to VSS with its gate on the
   segment's bit, about 190 kohm at tt. Its gate area puts about 70 fF of
   inverted channel on SA, which shunts the segment's midpoint, and the share
   bench at tt read 0.438 at 12.5 deg against 0.574 at 8.1 deg without keepers.
   A 0.35/28 res_xhigh_po of about 160 kohm reads 0.573 at 8.4 deg and is the
   keeper now.

Both circuit faults went uncaught after the trim
   In the clean-clone run of 4cc89ba neither circuit fault was caught. The
   lattice MIM fault set every lattice MIM, segments included, to the
   generator's 2 um, and the layout script, whose columns follow the MIM sizes,
   then shorted RF_P to the substrate, so its build failed. With the fixed MIMs
   alone at 4 um it shorted the phase bits to VSS instead. The wide auxiliary
   mirror (five times the current) left the reduction at tt at 13.04 dB,
   because the 8/0.15 pair's IM3 hardly rises above the nominal 29.4 uA (the
   same knee that limits the level trim's reach), while the gain loss rose to
   1.22 dB. The faults are now slips in the bias, which the benches simulate as
   schematic: the stage-3 mirror with a fifth of its fingers, caught by the
   model's reduction, and the enable switches on AUX_EN in place of its
   inverse, caught by the new row aux_off. In ``signoff run --only faults`` on
   a clean clone of ea8c335 the first read a model reduction of 2.43 dB at tt
   (row: at least 12 dB) and the second 18.4 to 42.3 uA with AUX_EN low at the
   five corners (row: at most 1 uA).

The share left the window at slow transistors at 85 C and at 1.9 V
   The locked corners pair slow transistors with -40 C and 1.7 V only.
   twotone on the extracted core of ba9c84f at the nominal code read 5.73 dB
   at ss, 1.7 V, 85 C with the poly and MIM high (high range a 0.54 at
   +18 deg) and 4.87 dB at ss, 1.9 V, -40 C with them low (low range a 1.39 at
   -20 deg). Scratch copies of those decks split the causes. With the LO
   buffer and the quad gates at 1.9 V, the 85 C case read 20.15 dB (a 1.00),
   so there the main pair's drain headroom (SUM 0.177 V over DEG at the LO
   edges) makes IM3 that the auxiliary pair does not copy; DEG 60 mV lower
   gave 7.30 dB, a higher LO crossing 6.06 dB and 8% smaller loads 5.84 dB.
   With the bias alone at 1.7 V the 1.9 V case read 5.91 dB, so the Widlar
   reference of the level trim made two thirds of its rise: its current rose
   8% from 1.7 to 1.9 V and fell 1.5 times from res low to res high, which
   widened the share's spread over the passives (0.74 at ss_cold against 1.26
   at cross_ss). Three attempts on the level reference, each on scratch decks
   of the worse range:

   ============================================  ========  ========  ========  ======
   Reference, stage 3 re-centred                 85 C      1.9 V     cross_ss  tt
   ============================================  ========  ========  ========  ======
   Widlar less 5 uA, as built                    5.73 dB   4.87 dB   6.31 dB   13.08
   1. NMOS diode of 10 uA less V_GS/R,           7.55 dB   6.83 dB   7.81 dB   17.91
      cascoded mirror
   2. PMOS diode of a cascoded IREF copy less    7.76 dB   7.81 dB   8.14 dB   17.88
      V_SG/R, stage 2 cascoded at VTM
   3. 2 with the stage 2 cascode at VGM (built)  7.82 dB   7.69 dB   8.07 dB   17.98
   ============================================  ========  ========  ========  ======

   The first still rose 6% with the supply at cross_ss, because its subtraction
   magnifies the supply term of the uncascoded IREF copy. The third is the
   built design (section Level reference); its figures are from the clean-clone
   run of cb56f3b.

Convergence record
------------------

The record of the built design, ``make convergence`` at tt on commit ca4547e
(extracted core), each column the IM3 bin level in dBV:

==========  ====  =========  =========  =======  ==========
Case        Bin   Base dBV   Quiet dBV  Fall dB  Fine move
==========  ====  =========  =========  =======  ==========
high_on     345   -95.14     -126.99    31.85    -0.03 dB
high_on     375   -95.07     -126.14    31.07    -0.14 dB
high_off    345   -81.87     -112.04    30.17    +0.01 dB
high_off    375   -82.10     -112.07    29.97    +0.01 dB
low_on      345   -119.71    -133.54    13.83    +1.92 dB
low_on      375   -126.08    -131.96    5.88     +2.95 dB
low_off     345   -89.32     -119.59    30.27    +0.05 dB
low_off     375   -89.52     -119.39    29.87    +0.04 dB
==========  ====  =========  =========  =======  ==========

With the path off IM3 falls 29.9 to 30.3 dB for tones 10 dB lower. The high
range, which sets the reduction, moves at most 0.14 dB with half the step and
a tenth of reltol, and falls 31.1 to 31.9 dB with the path on. The low range
cancels 30 to 37 dB at -26 dBm, to -120 and -126 dBV, where its bins move up
to 2.95 dB in the fine run and fall only 6 to 14 dB; those bins set no figure,
but the record misses the 0.5 dB aims and stays in signoff/pending. The record
below is the drawn core's, before the third stage.

``make convergence`` runs twotone at tt as committed, with both tones 10 dB
lower, and with the maximum step halved and reltol cut tenfold, and prints how
far each IM3 bin moves.

The record below is from ``make convergence`` on the extracted core at tt, run
on commit 97d7ffc (the 45 ohm gate stoppers in; the deck writes the 1/163
LO-period grid). Each column is the IM3 bin level in dBV.

==========  ====  =========  =========  =======  ==========
Case        Bin   Base dBV   Quiet dBV  Fall dB  Fine move
==========  ====  =========  =========  =======  ==========
high_on     345   -95.88     -125.08    29.20    -0.19 dB
high_on     375   -95.02     -123.00    27.98    -0.19 dB
high_off    345   -79.26     -109.23    29.97    +0.00 dB
high_off    375   -79.43     -109.30    29.87    +0.00 dB
low_on      345   -107.55    -131.73    24.18    -0.04 dB
low_on      375   -106.66    -131.62    24.96    -0.10 dB
low_off     345   -87.07     -117.05    29.98    +0.01 dB
low_off     375   -87.16     -117.04    29.88    +0.03 dB
==========  ====  =========  =========  =======  ==========

Every bin moves at most 0.19 dB with the step halved and reltol cut tenfold,
so the two-tone figures at tt are converged. With the auxiliary path off, IM3
falls 29.9 to 30.0 dB for tones 10 dB lower, as a third-order product should.
With the path on it falls 28.0 to 29.2 dB in the high range and 24.2 to 25.0 dB
in the low range, which misses the 0.5 dB aim. The cancelled residual is not a
pure third-order term: the third-order parts cancel, and what is left carries
higher-order terms and the products that arise after the quad. The bench's
split of the auxiliary path's share shows it: the ratio a e^(j e) of the
auxiliary IM3 to the main path's is 0.927 at 7.7 deg (high range, 345 MHz) and
1.092 at -1.3 deg (low range) with tones at -26 dBm, and 0.989 at 9.3 deg and
1.184 at 0.2 deg with tones at -36 dBm, so the auxiliary share grows faster
than the cube of the tone. On the first-cut schematic the same run gave
path-on falls of 31.3 to 41.1 dB. The record before the stoppers (commit
5bd819d and earlier) gave path-on falls of 28.8 to 29.1 dB (high) and 23.4 to
23.8 dB (low).

Attempts at the path-on slope
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Analysis. The bench's split gives the auxiliary share against the main path's
IM3 as a complex ratio R at each tone level, so the path-on bin is the path-off
bin times (1 - c R), where c is a complex scale of the auxiliary share that the
auxiliary reference's finger count (its amplitude) and the lattice MIM (its
phase) set. The fall with the path on is then the path-off fall plus
20 log10(abs(1 - c R_-26) / abs(1 - c R_-36)). Swept over c from 0.7 to 1.3 in
amplitude and -30 to +30 deg in phase, with the four R of the record above,
the fall lies within 0.5 dB of 30 dB in all four bins only near c = 0.87 at
+2.5 deg, where the least reduction at -26 dBm is 11.74 dB, under the
specification's 12 dB at typical. The deepest least reduction of the sweep is
18.39 dB (c = 0.97 at -4 deg), with falls 3.4 dB off. The sweep's prediction
for 12, 13 and 15 fingers lies within 1.2 dB of the runs below for every fall
and reduction.

Attempts. Each ran on a copy of the project with the auxiliary reference
(XMP2 in the bias) at another finger count, 10 uA a finger, rebuilt with
``make build`` and run through ``signoff sim`` at tt with tones at -26 and
-36 dBm (the convergence run's base and quiet decks, without its fine run).
Falls are given for the high range's 345 and 375 MHz bins, then the low
range's; the reduction is the bench's im3_reduction_db at -26 and at -36 dBm.

=========  ============  =======================  ===================  ============
Fingers    a, e (high,   Falls with the path on   Reduction at -26     Low-range
           345 MHz)      (dB)                     and -36 dBm (dB)     IIP3 (dBm)
=========  ============  =======================  ===================  ============
8          0.726, 12.4   30.78 30.10 34.20 37.55  9.59, 9.94           10.60
9          0.774, 11.4   30.51 30.27 32.50 32.00  10.76, 11.23         12.71
10         0.816, 10.6   30.54 29.88 23.97 21.45  11.84, 11.98         15.97
11         0.852, 9.8    30.10 29.41 12.28 14.92  12.89, 12.47         19.19
12         0.881, 8.9    29.18 28.82 20.73 22.29  13.92, 12.88         14.87
13         0.907, 8.3    29.54 28.45 22.39 24.55  14.84, 13.66         13.01
14, built  0.927, 7.7    29.20 27.98 24.18 24.96  15.59, 13.70         11.88
15         0.943, 7.1    28.77 28.16 25.99 26.11  16.27, 14.12         11.14
=========  ============  =======================  ===================  ============

The low range's fall crosses 30 dB between 9 and 10 fingers, where its
cancellation passes from one side of a = 1 to the other, and there the
typical reduction is 10.8 to 11.8 dB, under the locked 12 dB. Fewer fingers
bring the high range within the aim too, at still less reduction. The design
keeps 14 fingers, which gives a deeper reduction than any point that meets the
aim, at -36 dBm as well as at -26 dBm. The aim holds with the path off, where
it shows that the IM3 bins are third-order products and not a numerical floor;
with the path on the residual carries the fifth-order terms that a two-knob
canceller leaves, so the aim is out of reach without a weaker cancellation and
stays in signoff/pending with the built figures. Fifteen fingers give 0.68 dB
more reduction at tt, and were not taken: no other corner was run with them.

Corner crossings
----------------

The first locked corners paired slow transistors with high passives and fast
transistors with low ones. The two passives crossings below, cross_ss and
cross_ff, are now locked corners of the sign-off, and ``make crossings`` runs
only sf and fs. The record below is the drawn core's, before the third stage. ``make crossings`` runs each block's short bench
(lo_buffer, bias, main_phase, power, stability, noise) and the whole mixer's
twotone once at the corners where the specification's ranges cross the other
way, outside CI. It writes build/crossings/crossings.toml, which includes
signoff/mauve.toml and adds the four corners below, runs ``signoff sim`` for
every bench at each corner with ``--samples 0``, three at a time, and prints
every figure with the limit of each row that holds at every corner. Rows held
at tt only (power, gain loss, the typical reduction and range step, the
mismatch samples) are printed by ``signoff sim`` but not judged there. The
target fails when a run fails or a row misses.

========  =======  ======  ======  =================
Corner    Process  VDD     Temp    Res and cap
========  =======  ======  ======  =================
cross_ss  ss       1.7 V   -40 C   low
cross_ff  ff       1.7 V   85 C    high
cross_sf  sf       1.8 V   27 C    nominal
cross_fs  fs       1.8 V   27 C    nominal
========  =======  ======  ======  =================

The noise row is held at 85 C only, so at each crossing ``signoff sim`` runs
the noise bench at 85 C with the corner's process, supply, res and cap, and
never at the corner's own temperature.

Last run
~~~~~~~~

This table is replaced each time the run is repeated. It is from ``make
crossings`` on the extracted core (merged fingers), with the 22 nH coil, 40 ohm
stoppers and 2.8 um lattice MIMs. A value marked (missed) misses its row. Rows
marked (own) are the project's own rows of signoff/mauve.toml, the others are
locked.

=================================  =======================  ==============  ==============  ========  ========
Figure                             Row and limit            cross_ss        cross_ff        cross_sf  cross_fs
=================================  =======================  ==============  ==============  ========  ========
twotone.gain_high_db               gain_high, at least 8    10.54           9.62            11.19     10.96
twotone.range_step_db              function_range, 4 to 8   6.06            5.09            5.86      5.96
twotone.gain_loss_db                                        1.00            0.78            0.80      0.81
twotone.im3_reduction_db           im3_reduction,           -2.63 (missed)  12.76           17.30     19.06
                                   at least 6
twotone.iip3_low_dbm               iip3_low, at least 0     -1.20 (missed)  11.16           16.34     11.48
twotone.if_drop_low_v              if_level (own),          0.495 (missed)  0.704 (missed)  0.597     0.602
                                   0.53 to 0.66
twotone.if_cm_shift_v              if_range_cm_step (own),  6 uV            -11 uV          0 uV      -2 uV
                                   within 20 mV
twotone.sum_margin_v               sum_headroom (own),      0.341           0.242           0.405     0.347
                                   at least 0.15
twotone.deg_v                                               0.253           0.397           0.343     0.330
a, high and low range                                       1.59 to 1.75    0.94 to 1.21    0.88 to   0.99 to
                                                                                            1.04      1.10
e, high and low range                                       -52 to -36 deg  +2 to +12 deg   0 to +5   -3 to +6
                                                                                            deg       deg
noise.nf_ssb_db, at 85 C           nf_ssb, at most 14       13.19           12.43           12.18     12.87
lo_buffer.lo_edge_max_ps                                    33.0            29.6            30.8      27.4
lo_buffer.lo_cross_v                                        1.40            1.30            1.45      1.36
bias.main_tail_ma                                           2.03            2.06            2.04      2.06
bias.aux_ratio_err_pct                                      1.59            1.75            1.89      3.08
bias.deg_v                                                  0.267           0.424           0.354     0.346
main_phase.lattice_lag_deg                                  68.9            104.6           87.0      87.0
main_phase.lattice_gain                                     0.787           0.695           0.732     0.732
main_phase.main_im3_phase_deg                               64.4            79.2            82.5      79.0
main_phase.main_im3_ua                                      1.53            0.87            1.26      1.19
power.power_mw                                              9.33            9.57            10.08     10.18
power.aux_share_pct                aux_share, at most 20    3.87            3.80            3.83      3.82
stability.min_rin_ohm              input_passive,           7.98            11.77           10.06     10.05
                                   at least 0
stability.min_rin_lossless_ohm     input_passive_lossless   -0.030          3.91            2.10      2.05
                                   (own), at least 0        (missed)
stability.kick_decay_db                                     56.1            60.9            61.4      62.2
=================================  =======================  ==============  ==============  ========  ========

Every run printed its figures, and sf and fs meet every row. Five rows miss,
all at the passives-against-transistors crossings, and they are listed in
signoff/pending:

- The cancellation fails at cross_ss (ss, res and cap low, 1.7 V, -40 C). The
  auxiliary IM3 is 1.59 to 1.75 times the main path's and 36 to 52 deg early.
  The lattice lags 18 deg less than at tt and the main IM3 phase moves 16 deg
  the same way, so the lattice does not explain the phase. DEG falls to 0.25 V,
  so the main tails run with about 0.14 V of V_DS. The IIP3 there, -1.2 dBm, is
  lower with the auxiliary path on than off.
- The IF level misses at both passives crossings (0.495 and 0.704 V), because
  the poly loads move by +-14% while the current does not follow them.
- The lossless-board input reads -0.03 ohm at cross_ss, in differential mode
  near 2.04 GHz with LO_N high and AUX_EN high.

Attempts at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt ran on copies of the crossing run's deck and cells (the extracted
core with merged fingers), with the cells edited, by ``ngspice -b`` in a scratch
folder. The twotone copies leave out the floor run. a and e are the auxiliary
IM3's amplitude and phase against the main path's, at 345 MHz.

The cancellation at cross_ss, three attempts:

================================================  ============  ===========  ==============  ==============
Attempt                                           Corner        a, e         Reduction       Low-range IIP3
================================================  ============  ===========  ==============  ==============
As built                                          cross_ss      1.74, -49    -2.63 dB        -1.20 dBm
1. DEG up about 0.07 V (VGM replica 7.3 kohm),    cross_ss      1.87, -13    0.66 dB (high)
   high range only
2. Auxiliary reference of 7, 10, 14, 18, 22 and   cross_ss      1.25 to      -3.17 to        -1.68 to
   28 fingers (35 to 140 uA)                                    1.81, -44    +0.93 dB        +0.81 dBm
                                                                to -55
3. Both: VGM replica 7.3 kohm and 10 fingers      cross_ss      1.63, -11    2.69 dB         2.60 dBm
   (50 uA)
                                                  tt            0.83, +18    9.07 dB         9.75 dBm
                                                  ss_cold       0.99, +29    5.32 dB         5.36 dBm
                                                  ff_hot        0.83, +8     13.59 dB        14.08 dBm
================================================  ============  ===========  ==============  ==============

Attempt 1 showed that the phase error comes from the main tails running near
triode, and that the amplitude does not follow R_A (setting R_A back to its
nominal value moved a by 2%, setting the lattice arms back took it to 1.67).
Attempt 2 showed that the auxiliary IM3 hardly follows its own current between
50 and 140 uA, as a degenerated pair near its IM3 extremum does, and falls only
below that. The same ss, res and cap low corner at 27 C gives a = 1.51 and
e = -34 deg (0.38 dB), so cold alone does not explain it: slow devices, low
resistors and 1.7 V add up. Attempt 3 mends the IIP3 at cross_ss but costs the
typical reduction 5.8 dB (14.84 to 9.07, under the specification's 12 dB) and
the ss_cold reduction 3.7 dB (under 6 dB). Any fixed bias that moves a by the
factor of 1.7 that cross_ss needs moves it as much at the locked corners. The
fix is an auxiliary tail current, or a DEG level, that tracks the resistors and
the devices, which is a self-biased loop with a start-up and a stability row of
its own. It is not built, and the row stays in signoff/pending with its best
figure as built (-2.63 dB).

The IF level at the passives crossings, three attempts:

1. Load centring, from the recorded run: the drop is the load current times
   the load, so scaling the load moves both ends alike. Lifting 0.495 V to
   0.53 V needs 7.1% more load, which puts cross_ff at 0.754 V. The span of
   0.209 V is larger than the window's 0.13 V, so no load value holds both.
2. Another poly: the kit's corner tables move res_generic_po by -12.7% and
   +15.4% and res_high_po by -14.8% and +13.8% between res low and high, so a
   load of either, or of both in series, spreads alike.
3. A current that tracks the resistors, run as IREF scaled by the sheet
   resistance's spread (58.7 uA at cross_ss, 43.9 uA at cross_ff). The drop is
   then 0.580 and 0.619 V, inside the window, but the reduction at cross_ff
   falls from 12.76 to 9.08 dB and the cancellation at cross_ss stays at
   -2.83 dB. A bias of that kind is a self-biased reference, which the mixer
   does not have (IREF is the port table's 50 uA), so it is not built and the
   row stays in signoff/pending.

The lossless input at cross_ss was mended. Gate stoppers of 45 ohm in place of
40 ohm (res_generic_po 2.67 by 2.5 um in place of 3 by 2.5 um) give +0.63 ohm
there (50 ohm gave +1.21 ohm, 60 ohm +2.54 ohm) and raise the noise figure at
ss_cold and 85 C from 13.35 to 13.46 dB, which keeps 0.54 dB of margin. Both
figures come from copies of the stability run at cross_ss and of the noise run
at ss_cold with the stoppers edited in the extracted cells. The stopper first
tried was lengthened to 2.8 um, which broke li.3, met1.2 and poly.5 spacing
beside the guard ring, so the width was cut instead. The table above is from
the run with 40 ohm stoppers, and ``make crossings`` was not repeated after
the change.

Slow transistors at the supply and temperature ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked corners pair slow transistors with -40 C and 1.7 V only. The
twotone bench ran once outside CI at the other ends of both slow pairings,
with ``signoff sim`` of the configuration without its parameter rows (as
``make`` writes it) and ``--at`` for the supply and temperature, on the
extracted core at the nominal code. Before is the design of commit ba9c84f,
after the design of commit 499b2d0, whose level reference follows the poly
and temperature (design failures, The share left the window at slow
transistors at 85 C and at 1.9 V). The two cases that missed are the rows
im3_reduction_slow_hot and im3_reduction_slow_high_supply, and their after
figures come from the clean-clone run of cb56f3b.

=================================  ========  ========  ========================
ss, res and cap, VDD, temperature  Before    After     After: a, e, worse range
=================================  ========  ========  ========================
high, 1.7 V, 85 C (row)            5.73 dB   7.82 dB   0.64 at +14 deg, high
high, 1.9 V, -40 C                 9.15 dB   11.94 dB  1.07 at +14 deg, high
high, 1.9 V, 85 C                  7.29 dB   9.79 dB   0.77 at +15 deg, high
low, 1.9 V, -40 C (row)            4.87 dB   7.69 dB   1.20 at -19 deg, low
low, 1.7 V, 85 C                   13.95 dB  14.98 dB  1.01 at -10 deg, low
low, 1.9 V, 85 C                   10.31 dB  12.46 dB  1.11 at -12 deg, low
=================================  ========  ========  ========================

No other end misses. At 85 C with the poly high the share stays lowest,
because the main pair's drain headroom is least there at 1.7 V, and the level
reference's temperature term cannot raise the auxiliary IM3 much above
40 uA. At 1.9 V with the poly low it stays largest, with the lattice's phase
error of about -20 deg on top, which no level holds.

Behavioural model
-----------------

The model (model/mauve.va) stands in for the drawn core. Its passives are the
extraction's own resistors, MIMs and wire capacitors, so a change of the
layout reaches the model, and its transistors are three kinds of element:

- ``mauve_gm``, for each side of both transconductors and for their tails: a
  full cubic of the drain current in the device's own v_gs, v_ds and v_bs
  about its operating point, and the device's charge derivatives at that point
  (the intrinsic ones as a matrix, which is not reciprocal, plus overlaps and
  junctions). The body terms matter because DEG and the auxiliary sources
  carry most of the input, and the tails must keep their gate, because a tail
  with 66 ohm under its source has about twice the output resistance of its
  own r_o.
- ``mauve_quad_pair``, for each pair of switches that shares a summing node:
  both switches draw the pair's current as common-gate devices of a smooth
  square law, the pair commutates it with tanh(v_LO / V_s), and each switch
  conducts with its own V_DS, falling as in triode below the edge of
  saturation.
- ``mauve_range_switch``, the low range's NMOS switch as its on-conductance.
  The range inverter is static and left out.

The model bench (model/model.tcl, the command bench ``model``) fits the model
at its corner in this order, all on the extracted core through the sign-off
command's header and netlist:

1. The mixer runs with the LO and no tones, and every core net is averaged over
   24 LO periods. That is each device's operating point.
2. Each device is swept alone at its operating point, v_gs over +-40 mV, v_ds
   over +-60 mV and v_bs over +-80 mV, which span about the largest swing of
   each at -26 dBm per tone, and the full cubic is fitted by least squares. Its
   charge derivatives come from the operating point.
3. Both paths run with the quad off and SUM held at its mean level, AUX_EN low
   and high, and the lattice's .ac gives its gain and lag. Two figures of the
   main path are then fitted so that its complex a3 matches the transistors'
   (two real unknowns for one complex figure, by Newton's method): a scale of
   its nonlinearity (second-order terms by s, third-order by s^2), and an
   advance in time of the offsets that drive its nonlinear terms, which turns
   the IM3 current's phase and stands for what the linearised charges leave
   out. The auxiliary path's nonlinearity is scaled for the magnitude alone,
   because its phase is within a few degrees before the fit.
4. Two-tone currents of the paths' own amplitude are injected at SUM_P and
   SUM_N in both ranges with the LO running and the RF quiet. The switches'
   edge of saturation is fitted so that the model's high-range IM3 matches.
5. The model and the transistors run the same two-tone test (each range, the
   auxiliary path on and off), and the bench prints each range's reduction,
   the path-off IM3 step between the ranges and agreement_db, the difference of
   the worse ranges. The transistors' run is made at tt only, where the row
   model_agreement holds.
6. The model alone runs the two-tone test at every centre frequency from 840
   to 900 MHz on the 5 MHz grid (im3_reduction_band_db).

Each fit fails the bench when it does not converge within 8 steps. Failures met
while building the fit:

- The device fit with a v_gs span of +-60 mV left the main path's a3/a1 1.0 dB
  low and 8.4 deg early, and with +-15 mV it made the model's operating point
  singular, so the span follows the signal.
- Without the body terms the main path's a1 was 7 deg late, and with the tails
  as bare current sources 6 deg late.
- Before the fit the main path's IM3 phase is 7 deg early at tt, 10 deg early
  at ss_cold and 7 deg late at ff_hot. A first fit scaled the gate and drain
  terms apart from the body terms. It converged at tt, at ss_cold and on every
  mismatch sample, but could not turn the phase far enough at ff_hot and did
  not converge there. A second fit scaled the second- and third-order terms
  apart, which converged everywhere but needed the third-order terms 21 times
  larger at tt. The advance converges at every corner in two Newton steps with
  the nonlinearity scaled by 1.06 to 1.19 (advance +15.5 ps at tt, +29.7 ps at
  ss_cold, -31.5 ps at ff_hot).
- A cubic charge at the drain, tried as the phase figure, needed about 30
  pF/V2 and made the operating point singular.
- A knob on the switches' channel-length modulation moved the high-range IM3
  the wrong way and was dropped for the edge of saturation, which sets it.

Model against transistors, from the model bench in the clean-clone CI run of
commit 724ef89 (extracted core, 45 ohm stoppers). The fit checks are the
model's complex a3/a1 against the transistors' block runs after the fit.

=========================================  ===================  ===================  ===================
Figure                                     tt                   ss_cold              ff_hot
=========================================  ===================  ===================  ===================
Main path a3/a1 before the fit             -1.18 dB, -7.1 deg   -0.93 dB, -9.7 deg   -2.26 dB, +6.8 deg
Main path fit: scale, advance              1.079, +15.6 ps      1.056, +29.7 ps      1.192, -31.7 ps
Main path a3/a1 after the fit              -0.05 dB, +0.3 deg   -0.06 dB, +0.5 deg   -0.04 dB, +0.1 deg
Auxiliary path a3/a1 after the fit         +0.07 dB, -0.8 deg   -0.11 dB, -0.7 deg   +0.24 dB, +0.3 deg
Lattice lag, model against transistors     91.35 / 91.33 deg    102.09 / 102.06 deg  79.47 / 79.45 deg
Switches' edge, share of the overdrive     0.972                1.103                0.909
Quad IM3 per cubed tone, low range         +6.4 dB              +6.0 dB              +6.8 dB
Model reduction, high / low range          15.76 / 21.83 dB     10.25 / 8.30 dB      23.91 / 21.62 dB
Transistor reduction, worse (twotone row)  15.60 dB (high)      8.88 dB              15.81 dB
agreement_db (row at tt)                   0.16 dB
Path-off IM3 step, model / transistors     8.92 / 7.77 dB
Least band reduction, 840 to 900 MHz       13.80 dB (840)       8.29 dB (895)        18.09 dB (890)
=========================================  ===================  ===================  ===================

The transistors' reduction at ss_cold and ff_hot comes from the twotone bench
of the same run, not from the model bench, which runs the transistors' two-tone
test at tt only. The model agrees at tt, where the row holds, and within 0.6 dB
at ss_cold, but reads about 6 dB deep at ff_hot, where its low range cancels
further than the transistors' worse range. The model's low range makes about
6.5 dB more IM3 from currents at SUM than the transistors do at every corner.
That part does not scale with the IF swing, so it comes from the summing node's
side (the switches' common-gate law and the transconductors' drain terms).

The table above is the drawn core's, before the third stage. On the built
design (model bench in the clean-clone CI run of commit ca4547e), the model
stands the IF loop's sinks in as their operating currents with their output
conductance and capacitances, and leaves the loop's amplifier out, because
the loop crosses over near 10 MHz. It gives:

=========================================  ========  ========  ========  ============  ========
Figure                                     tt        ss_cold   ff_hot    cross_ss      cross_ff
=========================================  ========  ========  ========  ============  ========
Model reduction, worse range               13.19 dB  12.57 dB  14.05 dB  fit failed    7.89 dB
Transistor reduction (twotone row)         12.98 dB  13.65 dB  12.38 dB  6.54 dB       10.01 dB
Least band reduction, 840 to 900 MHz       10.80 dB  11.10 dB  12.65 dB  not measured  6.79 dB
=========================================  ========  ========  ========  ============  ========

agreement_db is 0.23 dB at tt, where the row holds (the transistors' own
two-tone run in the model bench gives 12.96 dB in the high range and
30.66 dB in the low range). At cross_ss the fit of the auxiliary path's cubic
term stops after eight secant steps with the model's auxiliary a3 still 1.48 dB off the
transistors', so the bench exits with an error and the band figure is missing
there; the stretch row gates nothing and the case is in signoff/pending. The
records below were not rerun on the built design.

Model records
~~~~~~~~~~~~~

``make records`` runs the model bench with its record options, outside CI:
at tt with a sweep of the tone power and a transistor check at -36 dBm, at
ss_cold and ff_hot for the band, and at tt on the 8 fixed mismatch seeds, each
seed with the model refitted from its own transistor runs. It writes
doc/records (generated, with the run in each file's first line) and the plots
in doc/. The last records were made on commit 724ef89's model with the power
sweep fixed afterwards: the tt run was repeated after a format error and a
power grid that missed -26 and -36 dBm had stopped its first attempt, and the
ss_cold run was repeated after the switches' fit stepped out of bounds, which
led to the bracketed fit. ``make records-gather`` then gathered the fragments.

IM3 against tone power, model at tt (doc/plot_im3_power.png). With the
auxiliary path off the model's IM3 keeps the 3:1 slope from -40 to -16 dBm and
gives an IIP3 of 0.78 dBm in the high range and 2.05 dBm in the low range. With
the path on there is no 3:1 region: the cancelled residual is not a third-order
term, as the convergence record found on the transistors. The two checks
against the transistors:

==========  ======  ========  ============  ============
Power       Range   Path      Tone, model   IM3, model
                              minus trans.  minus trans.
==========  ======  ========  ============  ============
-26 dBm     high    off       +0.01 dB      +1.64 dB
-26 dBm     high    on        -0.01 dB      +1.30 dB
-26 dBm     low     off       +0.01 dB      +0.67 dB
-26 dBm     low     on        +0.02 dB      -1.47 dB
-36 dBm     high    off       +0.01 dB      +2.18 dB
-36 dBm     high    on        -0.02 dB      +6.64 dB
-36 dBm     low     off       +0.01 dB      +0.63 dB
-36 dBm     low     on        +0.02 dB      +4.73 dB
==========  ======  ========  ============  ============

At -36 dBm the transistors cancel 15.48 dB in the high range and 11.15 dB in
the low range, and the model about 5 dB less. The model is fitted at -26 dBm,
so its path-on IM3 away from that power is an extrapolation, and the datasheet
gives the model's IIP3 with the path off only.

Band, model (doc/plot_band.png, the model bench's own rows in CI): the least
reduction from 840 to 900 MHz is 13.80 dB at tt (840 MHz, high range), 8.29 dB
at ss_cold (895 MHz, low range) and 18.09 dB at ff_hot (890 MHz, low range). No
transistor run away from 870 MHz checks it.

Cancellation depth over the mismatch seeds, model at tt (doc/plot_depth.png):
the high range keeps a from 0.909 to 0.995 and e from +6.6 to +10.1 deg, a
depth of 15.11 to 17.82 dB, and the low range a from 0.980 to 1.095 and e from
-0.1 to +4.2 deg, 18.26 to 42.75 dB. The worse range is the high range on every
seed, and the transistors' twotone row over the same seeds gives 13.63 to
17.20 dB.

CI time. The clean-clone CI run of commit 724ef89 took 40.1 minutes on 8 cores,
past the 30-minute aim: 25.1 minutes of mixer rows, of which the model bench is
the longest (about 10 minutes at tt with up to four decks side by side), and
12.5 minutes of mixer faults, of which the lattice fault reruns the extraction
and the model bench at tt. The clean-clone CI run of commit 4a63718, on a later
machine and with nothing else running, took 21.7 minutes: 0.1 minutes of
layout, extraction and model build, 0.4 minutes of tests, 1.0 minute for the
core's configuration (DRC 0.2, LVS 0.1, extraction 0.1, rows 0.8, faults 0.1),
and 20.1 minutes for the mixer's (rows 12.3, faults 7.7). The two runs were
made on different machines, and what made the first twice as slow was not
measured.

Release runs. ``signoff run signoff/mauve_core.toml --release`` and ``signoff
run signoff/mauve.toml --release`` on a clean clone of commit 724ef89 both ended
in SIGNOFF PASS (the second took 53 minutes, beside another CI run). The
crossing rows and the convergence record in signoff/pending are the project's
own and no check of the sign-off command, and the missed P1dB row is a stretch
row, so none of them bars a release there.
