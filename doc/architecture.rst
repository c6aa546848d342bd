Mauve architecture
==================

Mauve is a double-balanced active downconversion mixer for an 870 MHz receiver
on SKY130 at 1.8 V. A main transconductor with inductive degeneration and a
small auxiliary transconductor both feed one NMOS switching quad. The auxiliary
path makes IM3 of equal amplitude and opposite phase to the main path's, so IM3
cancels at the quad's input while most of the fundamental survives. The
technique is the IM3 cancellation of "A +10-dBm IIP3 SiGe Mixer With IM3
Cancellation Technique" (Otaka et al., IEEE Journal of Solid-State Circuits,
2004, Sections III and IV), rebuilt here in CMOS with an RC lattice as the
phase shifter.

With the input matched, the main path's IM3 keeps about the phase relation to
its own fundamental that a memoryless compressive stage has (the main-path
block run at typical puts the main IM3 81 deg ahead of the pin's third-order
term while the fundamental lags 78 deg). The auxiliary drains are therefore
crossed onto the summing nodes, and an RC lattice at the auxiliary input lags
its signal by about the main path's own lag (87 deg in that run). A CMOS inverter
buffer drives the quad from a 1230 MHz LO, and a switched shunt, AC-coupled
across the IF pins, gives a low range about 6 dB below the high range.

::

   RF_P/RF_N --[match]--+----------> gm_main -----+-> SUM_P/SUM_N --> quad --> loads --> IF_P/IF_N
    (board)             |            | DEG_P/DEG_N    (crossed)   ^    | RANGE shunt   --> IF load (board)
                        +--> phase --> gm_aux ----+                |
                             (lag)     (VTA)       coil (board)   lo_buffer <-- LO_P/LO_N
   IREF, AUX_EN --> bias --> VGM, VTM, VTA

The core (gm_main, gm_aux, phase and quad) is drawn by layout/mauve_core.tcl
and signed off on its extraction. The LO buffer and the bias stay schematic.
The match, the coil and the IF load are board parts, written as lumped models
with their stated losses in benches/application.sp.

Ports
-----

============  ======  ==========================  ==========================================
Pin           Dir     Level                       Function
============  ======  ==========================  ==========================================
RF_P, RF_N    in      VGM, set inside             RF input, AC-coupled through the match
LO_P, LO_N    in      0 to VDD                    LO, 1230 MHz, 50% duty
IF_P, IF_N    out     VDD - 0.53 to 0.66 V        IF output, 345 to 375 MHz, the same level
                                                  in both ranges, auxiliary path on
DEG_P, DEG_N  inout   0.30 to 0.39 V              main sources, to the external coil
IREF          in      50 uA into the pin          bias reference
RANGE         in      CMOS                        1 selects the high range
AUX_EN        in      CMOS                        1 enables the auxiliary path
TRIM_LEVEL*   in      CMOS, 4 bits, static        IP3 trim, auxiliary current
TRIM_PHASE*   in      CMOS, 3 bits, static        IP3 trim, lattice lag
VDD, VSS      supply  1.7 to 1.9 V
============  ======  ==========================  ==========================================

Blocks
------

===============  =============================================================  ====================
Block            Devices                                                        Budget at typical
===============  =============================================================  ====================
mauve_gm_main    NMOS pair 160/0.15 behind 45 ohm gate stoppers, 1 pF           2.0 mA per side
                 gate-source MIM, 20 kohm gate bias from VGM, split tails
                 400/0.5 over 66 ohm poly, common-mode damping at the gates
                 (1 pF MIMs to a midpoint, 99 ohm to VSS)
mauve_phase      lattice: 3.5 kohm res_high_po series arms, 2.45 um MIM cross   lag set on the
                 arms with three switched MIM segments each (phase trim),       extracted core
                 aux gate DC through the series arms
mauve_gm_aux     NMOS pair 8/0.15, R_A 100 ohm between the sources, split       39 uA per side
                 tails 10/2 gated by VTA, drains crossed onto SUM
mauve_quad       four nfet_01v8_lvt 36/0.15 switches, 255 ohm res_high_po       load drop VDD/3
                 loads, low-range shunt of 2 x 165 ohm and 2 x 6 pF with a      or the loads' own
                 40/0.15 NMOS switch at VSS, RANGE inverter, IF common-mode     drop, whichever is
                 loop (sinks 30/0.5 from the IF pins, lvt error amplifier)      larger
mauve_lo_buffer  two inverters per phase, last stage 54/18 for a crossing       1.0 mA, edges under
                 near 1.4 V                                                     40 ps at ss_cold
mauve_bias       cascoded 1/40 tail replica on IREF for VTM, PMOS mirror for    0.2 mA
                 the VGM replica (1/0.3 over 40 times the tail resistor) and
                 the aux tail replica, AUX_EN inverter, IREF clamp, level
                 trim of three mirror stages from a cascoded IREF copy less
                 V_SG/R
===============  =============================================================  ====================

The auxiliary current is set from the IM3 balance, not from a share of the main
current. An 8/0.15 pair at 39 uA per side at the nominal trim code sits at
the edge of weak inversion, where its IM3 per unit fundamental is large, so the
gain loss stays under 1 dB. The IP3 trim scales that current from 11 to 115 uA
and switches the lattice's cross-arm capacitance, so that the cancellation can
be centred for the user's board and signal level (design notes, The IP3
trim). Its gate capacitance is the largest load
on the lattice, and the lattice's gain moves with RC in proportion to that
load, so the pair is small and the lattice runs at half the first cut's
impedance. A pair at 0.3 to 0.4 mA per side with 1 kohm between its sources
made about 20 times too little IM3.

DEG follows what the main tails need. VGM is the top of a replica: a 1/0.3
diode at 50 uA over 40 times the tail resistor, so the resistor's drop follows
the tail resistor's and the diode's overdrive, about the tail's saturation
voltage plus 80 mV above the main pair's, follows process and temperature.
The tails keep 80 to 91 mV over V_dsat at the five corners.

The IF common mode is held by a loop in the quad. The 255 ohm loads alone drop
at most 0.63 V where the resistors are high. Where they are lower, two sinks
(30/0.5 over 1.1 kohm) draw extra current from the IF pins until 6/7 of the IF
common mode equals 4/7 of VDD, so the drop is VDD/3, a ratio of like resistors
that does not follow the sheet resistance. The loop crosses over near 10 MHz,
far below the IF, and the sinks are off where the loads' own drop exceeds
VDD/3.

The low-range shunt is coupled to IF_P and IF_N through 6 pF capacitors, so it
carries no DC and the IF common mode is the same in both ranges. Its NMOS switch
sits at VSS behind the capacitors, so it has the whole supply as gate drive at
every corner. A switch at the IF common mode would have under 0.1 V of overdrive
at typical and none at ss_cold, and a switch that carries much of the shunt's
resistance makes IM3 of its own after the quad, which the auxiliary path cannot
cancel.

Budgets
-------

===================  ====================================  ==============================
Item                 Typical design                        Limit
===================  ====================================  ==============================
Supply current       main 4.1, aux 0.08, LO buffer 1.1,    24 mW at typical
                     bias 0.24; the power bench reads
                     6.22 mA in all at tt
Auxiliary share      about 1% (0.51 to 2.64% over the      20% at every corner
                     corners, power bench)
High-range gain      about 11 dB                           8 dB at every corner
Range step           about 6 dB                            5 to 7 dB at typical,
                                                           4 to 8 dB at every corner
IM3 reduction        about 15 dB at typical                12 dB at typical, 6 dB at
                                                           every corner and over mismatch
Gain loss            about 0.8 dB (lattice loading and     1.5 dB at typical
                     r of about 0.05)
SSB NF, 85 C         about 12.5 dB at tt, 13.4 dB with     14 dB at every corner, with
                     ss_cold's process and supply          0.5 dB kept for margin
===================  ====================================  ==============================

Headroom is set at ss_cold (1.7 V, -40 C). DEG sits at 0.30 to 0.39 V over the
five corners, set by the bias's replica of the tails' need. SUM must stay at least 0.15 V
above DEG during LO edges, which the 36/0.15 lvt switches and an LO crossing
near 1.4 V provide, taken sample by sample against each main device's own
source. The IF common mode sits VDD/3 below VDD, or lower where the loads'
own drop is larger.

Cancellation must track over corners without trimming. The residual IM3 is
abs(1 - a e^(j e)), where a is the amplitude ratio of the two IM3 products and
e their phase error. The budget is a residual of at most 0.18 at typical with
the nominal board, 0.25 over the five corners and 0.4 over the board's stated
tolerance, the last two combined in quadrature (0.47, 6.5 dB). The lattice's
lag is an RC all-pass near 90 deg, which turns about 1 rad for each unit of
ln(RC), and R and C move together by -27% to +31% between the passive corners,
so the corners' phase term is the lattice's own. The design notes give the
terms as measured.

The auxiliary current comes from a cascoded copy of IREF less the V_SG of a
PMOS diode over a poly resistor. It rises where the poly is high, against the
loaded lattice's gain, which rises as RC falls, and it rises where it is hot,
where the auxiliary IM3 per unit current falls. Neither term follows the
supply. The nominal share is centred between slow transistors at 85 C with
the poly high, where the main pair has least drain headroom and makes most IM3
of its own, and slow transistors at 1.9 V with the poly low, where the share is
largest. Both are rows of the project's own.

Benches
-------

Each bench is a plain ngspice deck in benches/ that includes the top netlist and
the board parts. twotone runs four transients (both ranges, auxiliary path on
and off) and a floor run with the 865 MHz tone alone, and benches/tones.tcl
prints the figures. noise runs .noise and .ac with the LO frozen, and
benches/noise_figure.tcl refers each band to the IF. power, stability, p1db,
main_phase, lo_buffer, bias, if_cm_loop and if_cm_startup complete the set.
twotone takes the tone power (tone_dbm) and the board's coil (coil_l, coil_q,
coil_pad) as parameters, so rows hold it with tones of -36 dBm and at the
board spread's two worst boards. CI runs signoff/mauve.toml at five corners,
tt, ss_cold, ff_hot, cross_ss (ss, 1.7 V, -40 C, res and cap low) and cross_ff
(ff, 1.7 V, 85 C, res and cap high), with 8 mismatch samples of twotone at tt,
on the extracted core, and signoff/mauve_core.toml (kind analog) for the core's DRC,
LVS, extraction and its one gain row.

Input network and stability
---------------------------

The input's real part comes from the degeneration (omega_T L). The 1 pF added
gate-source MIM puts omega_T near 2 GHz, and the 22 nH coil, with the drawn
core's source capacitance of about 0.33 pF a side in wiring, gives a gate
impedance that the board's L-section (21 nH series, 0.2 pF shunt) brings to
66 + j0.3 ohm differential at 870 MHz on the extracted core at typical. The
match sits between the power match and the noise match, so S11 is about
-17 dB.

Two networks keep the input passive without the board's loss. In common mode
the coil carries no current and the gates show a negative resistance, so two
1 pF MIMs couple the RF pins to a midpoint with 99 ohm to VSS. In differential
mode the midpoint is quiet, so the network loads each pin with about 1 pF and
adds no noise. In differential mode the source network turns capacitive above
the coil's self-resonance (about 2 to 2.2 GHz with the drawn core), so a 45 ohm
gate stopper sits in series with each gate and its MIM. The project's own row
input_passive_lossless holds the stability sweep through a board with every
part at Q 1000 to at least 0 ohm at every corner.

Layout
------

layout/mauve_core.tcl places the kit's device generators and wires them by
explicit paint. The main pair is an ABBA row with end dummies, the tails and
tail resistors are interdigitated, the lattice sits on the axis at the
auxiliary gates with a VSS shield between GA_P and GA_N, the quad is a
common-centroid row of 24 fingers, and the shunt MIMs are two 2 x 2 arrays
mirrored about the axis. In the IF common-mode loop the two sinks and their
resistors are mirrored beside the quad, the error amplifier's NMOS and PMOS
pairs are ABBA rows with end dummies, and the twelve divider units form one
row with XRCP and XRCN on either side of the axis. A metal5 trunk on the axis
ties the guard rings to VSS. The benches simulate Magic's extraction with each transistor's fingers
merged back into nf (scripts/merge_fingers.tcl), which keeps every wire
capacitance and runs as fast as the schematic. A netlist with a transistor per
finger took about five times as long.

Model
-----

model/mauve.va models the core in Verilog-A without events, and the mixer
around it (board, LO at the quad gates, VGM, VTM and VTA) is plain SPICE in the
model bench's decks. The core's passives are the extraction's own elements.
Each transistor of gm_main and gm_aux, tails included, is a full cubic in its
own v_gs, v_ds and v_bs about its operating point with its charge derivatives
as linear elements. Each switching pair draws its current as two common-gate
devices and commutates it with tanh(v_LO / V_s), each switch conducting with
its own V_DS. The command bench ``model`` fits the model at each corner from
runs of the extracted core and prints model.agreement_db at tt and
model.im3_reduction_band_db. The project's row model_reduction_typ holds the
model's own reduction at tt to at least 12 dB, and the fault of the auxiliary
mirror drawn with a fifth of its fingers must fail it. The design notes give the fit.
