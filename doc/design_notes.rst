Design notes
============

These notes record how the first cut was sized, the failures met while building
it, and the cancellation budget as far as the typical runs fill it. Every figure
names the run that made it. All figures come from the schematic with estimated
wire loads; nothing here is extracted or from a model.

Main path and lattice
---------------------

The main pair (160/0.15 at 2.0 mA per side) with 1.8 pF of added gate-source MIM
and the 30 nH coil shows 218 - j145 ohm per side at the gate at 870 MHz, which
the board's L-section (15.6 nH series, 1.59 pF shunt) matches to 25 ohm with a
voltage step-up of about 3.3.

The lattice lag is set from the main-path block run (``signoff sim
signoff/mauve.toml main_phase --corner tt``), which drives the main pair through
the board match with the real bias, the lattice and the auxiliary pair as loads,
and the summing nodes held at 0.75 V:

=========================  ===========  ==============================================
Figure                     tt           Meaning
=========================  ===========  ==============================================
main_fund_phase_deg        -89.2 deg    main drain current against the pin voltage
main_im3_phase_deg         80.2 deg     IM3 at 855 MHz against the pin's 2 x 865 - 875
                                        term, so IM3 sits 169 deg from the fundamental
lattice_lag_deg            89.8 deg     lattice output against its input, loaded
lattice_gain               0.73         the same, magnitude
main_fund_ua               444 uA       differential, per tone, at -26 dBm
main_im3_ua                0.56 uA      differential, at 855 MHz
=========================  ===========  ==============================================

The auxiliary IM3 lands in antiphase with the main IM3 when the lattice lags by
the main IM3's own lead over a compressive stage plus the auxiliary pair's small
lag, about 91 deg in all. The cross-arm capacitors were first set from a sweep
of the pre-quad sum (summing nodes on DC sources), where 30 fF left a 9 deg
error and 22 fF about 1 deg, and then trimmed in the whole mixer to 2.9 x 2.9 um
with the 7 kohm arms.

Cancellation budget
-------------------

The residual IM3 is abs(1 - a e^(j e)). The two-tone script prints the
amplitude ratio a and phase error e of the auxiliary path's share of IM3 (IM3
with the path on minus off, over minus the IM3 with it off) for each range and
sideband. The table below is from the sign-off run of the schematic
(``signoff run signoff/mauve.toml``, twotone at each corner, and ``signoff sim
signoff/mauve.toml main_phase --corner C`` for the block terms).

=====================  ==========  ==========  ==========
Term                   tt          ss_cold     ff_hot
=====================  ==========  ==========  ==========
R_A (two 198 ohm       99 ohm      about +14%  about -15%
segments)                          (res high)  (res low)
Lattice lag            89.8 deg    101.0 deg   77.5 deg
Lattice gain           0.731       0.717       0.756
Main fundamental       -89.2 deg   -91.1 deg   -86.7 deg
phase
Main IM3 phase         80.2 deg    79.6 deg    78.3 deg
Main IM3 at SUM        0.56 uA     0.62 uA     0.57 uA
a, high range          0.82        0.89 to     0.84 to
                                   0.90        0.85
e, high range          +2.7 to     +12.9 to    -7.2 to
                       +4.3 deg    +15.3 deg   -5.7 deg
a, low range           0.92        1.03        0.92 to 0.93
e, low range           -0.1 to     +8.7 to     -9.8 to
                       +0.5 deg    +10.2 deg   -8.9 deg
IM3 reduction (worse)  14.3 dB     11.3 dB     14.2 dB
=====================  ==========  ==========  ==========

The lattice's RC spread dominates. With res and cap both high at ss_cold the lag
grows by 11.2 deg and e follows it, and at ff_hot it shrinks by 12.3 deg. The
amplitude term stays within 0.9 to 1.15 over the corners, so a corner design
that holds the lag (for example a lattice resistor that tracks the auxiliary
bias) would recover most of the corner reduction. The auxiliary mirror's error
is under 3.3% at every corner in the bias bench.

The high range balances at a lower a than the low range (0.82 against 0.92 at
tt) because part of its IM3 arises after the quad, where the IF swing is 6 dB
larger, and the auxiliary path cannot cancel it.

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

Convergence record
------------------

``make convergence`` runs twotone at tt as committed, with both tones 10 dB
lower, and with the maximum step halved and reltol cut tenfold, and prints how
far each IM3 bin moves.

The record below is from ``make convergence`` on the schematic at tt. Each
column is the IM3 bin level in dBV. The quiet run failed the floor check (3.3 dB
of margin, because the floor falls 10 dB while the IM3 falls 30 dB), which the
record reports and reads past.

==========  ====  =========  =========  =======  ==========
Case        Bin   Base dBV   Quiet dBV  Fall dB  Fine move
==========  ====  =========  =========  =======  ==========
high_on     345   -97.56     -128.85    31.29    -0.04 dB
high_on     375   -97.38     -128.69    31.31    -0.09 dB
high_off    345   -83.07     -113.26    30.19    +0.01 dB
high_off    375   -83.06     -113.27    30.21    -0.01 dB
low_on      345   -112.31    -147.91    35.60    +0.46 dB
low_on      375   -112.53    -153.60    41.07    +0.33 dB
low_off     345   -90.83     -120.94    30.11    +0.04 dB
low_off     375   -90.84     -121.07    30.23    +0.01 dB
==========  ====  =========  =========  =======  ==========

Every bin moves less than 0.5 dB with the step halved and reltol cut tenfold,
so the two-tone figures at tt are converged. With the auxiliary path off, IM3
falls 30.1 to 30.2 dB for tones 10 dB lower, as a third-order product should.
With the path on it falls 31.3 dB in the high range and 35.6 to 41.1 dB in the
low range, which misses the 0.5 dB aim. The cancelled residual is not a pure
third-order term: the third-order parts cancel, and what is left carries
fifth-order terms, which fall faster with the tone power. That part of the
record stays open.

Corner crossings
----------------

The locked corners pair slow transistors with high passives and fast
transistors with low ones. ``make crossings`` runs each block's short bench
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
crossings`` on the schematic with estimated wire loads, after the
common-mode damping at the main sources and before any layout. A value marked
(missed) misses its row. Rows marked (own) are the project's own rows of
signoff/mauve.toml, the others are locked.

=================================  =======================  ==============  ==============  ========  ========
Figure                             Row and limit            cross_ss        cross_ff        cross_sf  cross_fs
=================================  =======================  ==============  ==============  ========  ========
twotone.gain_high_db               gain_high, at least 8    8.87            8.90            9.88      9.66
twotone.range_step_db              function_range, 4 to 8   6.26            5.56            6.23      6.29
twotone.gain_loss_db                                        1.02            0.78            0.78      0.80
twotone.im3_reduction_db           im3_reduction,           0.60 (missed)   8.49            15.47     15.38
                                   at least 6
twotone.iip3_low_dbm               iip3_low, at least 0     0.85            9.37            14.69     13.35
twotone.if_drop_low_v              if_level (own),          0.494 (missed)  0.706 (missed)  0.597     0.601
                                   0.53 to 0.66
twotone.if_cm_shift_v              if_range_cm_step (own),  5 uV            -11 uV          -1 uV     -5 uV
                                   within 20 mV
twotone.sum_margin_v               sum_headroom (own),      0.268           0.137 (missed)  0.308     0.245
                                   at least 0.15
twotone.deg_v                                               0.317           0.488           0.423     0.409
twotone.floor_margin_db                                     50.8            46.3            35.5      41.2
a, high and low range                                       1.33 to 1.38    0.70 to 0.88    0.83 to   0.84 to
                                                                                            0.94      0.91
e, high and low range                                       -43 to -30 deg  +12 to +16 deg  0 to +2   -1 to +4
                                                                                            deg       deg
noise.nf_ssb_db, at 85 C           nf_ssb, at most 14       14.20 (missed)  13.27           13.25     13.75
lo_buffer.lo_edge_max_ps                                    33.0            29.6            30.8      27.4
lo_buffer.lo_cross_v                                        1.40            1.30            1.45      1.36
lo_buffer.lo_idd_ma                                         0.94            1.01            1.03      1.04
bias.main_tail_ma                                           1.98            2.02            1.99      2.01
bias.main_ratio_err_pct                                     1.00            1.09            0.28      0.47
bias.aux_tail_ua                                            69.9            70.4            70.4      71.1
bias.aux_ratio_err_pct                                      0.18            0.56            0.51      1.51
bias.deg_v                                                  0.332           0.517           0.434     0.426
bias.vgm_v                                                  1.221           1.299           1.228     1.293
main_phase.lattice_lag_deg                                  71.4            107.5           89.8      89.8
main_phase.lattice_gain                                     0.783           0.696           0.731     0.731
main_phase.main_fund_phase_deg                              -84.6           -91.4           -88.1     -88.4
main_phase.main_im3_phase_deg                               66.0            86.5            82.7      79.3
main_phase.main_im3_ua                                      0.97            0.35            0.55      0.57
power.power_mw                                              8.96            9.23            9.69      9.77
power.aux_share_pct                aux_share, at most 20    3.98            3.91            3.93      3.93
stability.min_rin_ohm              input_passive,           0.85            1.85            1.44      1.05
                                   at least 0
stability.kick_decay_db                                     36.2            41.1            38.0      37.0
=================================  =======================  ==============  ==============  ========  ========

The a and e rows are the cancellation split that the two-tone script prints
for each range and sideband. Every run printed its figures, and sf and fs meet
every row. The block that stops working is the cancellation at cross_ss, where
the reduction falls to 0.6 dB. There the auxiliary IM3 is 1.33 to 1.38 times the
main path's and 30 to 43 deg off antiphase. The lattice lags 18.4 deg less than
at tt because its RC is low, and the main IM3 phase moves 14.2 deg the same
way (tt figures of the cancellation budget), so these two terms nearly offset. The lattice's higher gain (0.783, cubed
about +23%) explains only part of the amplitude. Most of the error was not
traced in this run. The IIP3 there keeps 0.85 dB of margin. At cross_ss DEG
also falls to 0.32 V, under the port table's 0.40 to 0.45 V, because the main
gate bias holds DEG at ss_cold by its resistor rising with res high, and here
the resistor is low. The loads' low resistance puts the IF drop at 0.494 V, and
the noise figure at 85 C with res and cap low is 14.20 dB. At cross_ff the
high-resistance loads drop 0.706 V, and SUM sits only 0.137 V over a DEG of 0.49 V.
