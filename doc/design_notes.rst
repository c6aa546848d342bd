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
main_im3_phase_deg         80.6 deg     IM3 at 855 MHz against the pin's 2 x 865 - 875
                                        term, so IM3 sits 170 deg from the fundamental
lattice_lag_deg            90.7 deg     lattice output against its input, loaded
lattice_gain               0.69         the same, magnitude
main_fund_ua               442 uA       differential, per tone, at -26 dBm
main_im3_ua                0.55 uA      differential, at 855 MHz
=========================  ===========  ==============================================

The auxiliary IM3 lands in antiphase with the main IM3 when the lattice lags by
the main IM3's own lead over a compressive stage plus the auxiliary pair's small
lag, about 91 deg in all. The cross-arm capacitors were set to 3.1 x 3.1 um from
a sweep of the pre-quad sum (summing nodes on DC sources): 30 fF left a 9 deg
error and 22 fF about 1 deg.

Cancellation budget at typical
------------------------------

The residual IM3 is abs(1 - a e^(j e)). The amplitude ratio a and phase error
e below come from the twotone run at tt (``signoff sim signoff/mauve.toml
twotone --corner tt``) by dividing the auxiliary path's share of IM3 (IM3 with
the path on minus off) by the IM3 with it off, taken from the IF waveforms that
the bench writes. That division was done outside the project's scripts.

==========  ========  ======  =======  ==============
Range       Sideband  a       e        Reduction
==========  ========  ======  =======  ==============
high        345 MHz   1.03    2.7 deg  24.8 dB
high        375 MHz   1.06    3.1 deg  21.5 dB
low         345 MHz   1.06    2.7 deg  22.7 dB
low         375 MHz   1.09    1.9 deg  20.7 dB
==========  ========  ======  =======  ==============

The terms and their signs at the slow and fast corners (R_A, lattice gain and
lag, mirror ratio and the main path's phase) are not tabulated yet. They come
with the corner issue, from the block runs at each corner. The typical terms are
R_A of 99 ohm (two 198 ohm segments, at 325 ohm/sq nominal), a lattice gain of
0.69 with a 90.7 deg lag, a mirror error of 0.3% on the auxiliary tail (bias
bench at tt) and a main-path fundamental phase of -89.2 deg.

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

Convergence record
------------------

``make convergence`` runs twotone at tt as committed, with both tones 10 dB
lower, and with the maximum step halved and reltol cut tenfold, and prints how
far each IM3 bin moves.

