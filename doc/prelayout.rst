Schematic results before layout
===============================

The schematics in cells/ are simulated here before any of the mixer is laid out. Every figure
names the command that made it. The commands run ngspice-45 through signoff on the schematic
(``--schematic``), at the corners of signoff/qmix.limits.toml or, where all ten corners are
named, of signoff/qmix_crossings.limits.toml through signoff/qmix_crossings.toml. That
configuration also holds the project's own rows (signoff/qmix_rows.toml): M1 within 5 % of
design (bias_m1_current), VAUX within 1 % of its drawn fraction of VGM (bias_vaux_law) and
Ic/Ie of 0.99 or more for every switch (switch_current_gain). They are judged there, outside CI, because signoff/pending may hold no
row of the project's own while the mixer has no layout.

The circuit
-----------

qmix is the top cell. It holds qmix_core and qmix_bias, and labels the drains (DP, DN) and the
four base nets (BIP, BQP, BIN, BQN) so that the benches can probe them.

qmix_core holds the MGTR transconductor, the two switch_quad cells, the loads and the LO
ladder, with the sizes of cells/qmix_sizes.spice from ``make analysis``.

=====================  =====================================================================
element                value
=====================  =====================================================================
M1, each side          sg13_lv_nmos, 24 um in 12 fingers, L 0.13 um
M3, each side          sg13_lv_nmos, 16 um in 8 fingers, L 0.13 um
gate coupling          cap_cmim 1 pF to M1, 0.5 pF to M3, each gate 20 kohm rhigh to VGM or VAUX
switch                 four npn13G2 of Nx = 2 (switch_quad)
load                   rppd w 2 um, l 6.1 um, to VDD, one per IF output
IF capacitor           cap_cmim 2.0 pF (36.5 um square) from each IF output to VSS
LO coupling            cap_cmim 3.0 pF (44.7 um square) from each LO pin to its base net
base bias              20 kohm rhigh from VLOCM to each base net
bias replica           a sixth of M1, two of its 2 um fingers, on one drain (RD), under a quad of
                       four npn13G2 of Nx = 2 on the four base nets, collectors joined (RC)
drain clamps           sg13_lv_nmos 2 um, L 0.13 um, from DP and from DN to VSS, gate on PD: in
                       power-down they hold M1's drains at VSS, so the LO cannot pump them below
                       it and Vce stays at VDD (doc/crossings.rst, power-down from operation)
=====================  =====================================================================

The nine bases on each LO net (eight of the core and one of the replica) present 78 fF at
915 MHz at the operating point at tt, from an .ac run of the whole mixer through the LOIP pin
with ngspice outside signoff (the copy is not kept). The 3.0 pF coupling capacitor is about 40
times that, so the bases see 97 % of the LO at the pin. A capacitor of ten times the bases
would lose 9 %, and the area is left to the layout to trade.

The replica is a sixth of M1 in two of M1's fingers, so its current density equals M1's and its
two fingers match each other and the core's better than the single finger of the first block. M3
is left out of it, because M3 carries only 0.1 to 3 % of M1's current at the CI corners (Bias
operating point) and its share would follow VAUX, not the reference. Its quad carries 1/6 of a
core side on 1/4 of the emitter area, so its switches run at 2/3 of the core's emitter density
and its drain sits about 10 mV above the core's. It shares the LO ladder, so its drain follows
the core's drain through the LO cycle, which a switch under a static base at VLOCM does not.

qmix_bias holds the parts below, 28 MOS instances (38 in the first block of commit 1aac01e),
one npn13G2, six resistors and five capacitors. Every PMOS mirror has L 0.5 um and 4 um
fingers at one current density, and the unit finger pair carries 1/7 of the reference current.

=====================  =====================================================================
part                   circuit
=====================  =====================================================================
reference              constant-gm reference. Two sg13_lv_nmos diodes at M1's length, 1 um and
                       4 × 1 um, the wide one on an rppd source resistor (w 2 um, l 22.5 um), fed
                       by equal PMOS mirrors (56 um in 14 fingers). A five-transistor amplifier
                       holds both diodes at one voltage through the PMOS gate line (PG), so both
                       run at Vds = Vgs, as the analysis solved them, and it holds the two mirror
                       drains together, so the mirrors need no cascode.
start-up               node K has a weak pull-up (0.15 um by 4 um PMOS, open in power-down) and
                       two pull-downs, one driven by the narrow diode's node NA and one by PD.
                       While PD is low and NA has not risen, K is high and an nmos injector pulls
                       PG down into NA, which starts the mirrors; once NA rises, K falls.
VGM                    a PMOS mirror of four times the reference current (224 um in 56 fingers)
                       into the replica's collectors (RC). RC drives the replica's M1 gate, so
                       the replica is a diode through its quad, and RC reaches VGM through a
                       40 kohm rhigh onto C_WAKE (cap_cmim 31 um square). The core's M1 then runs
                       at the replica's density at the core's own drain voltage, six times the
                       replica's current.
VAUX                   a fixed fraction of VGM from an rhigh divider of about 960 kohm on RC, which
                       carries VGM's DC level. The divider takes under 1 % of the replica's
                       current. VAUX has 1 pF to VSS.
VLOCM                  an npn13G2 of Nx = 1 as a diode at the reference current (N1), and an rppd
                       (w 2 um, l 34.5 um) from VLOCM to a node F sunk by a copy of the reference
                       current. An amplifier holds F at N1 and drives a PMOS pass device
                       (40 um, L 0.3 um) from VDD, so VLOCM is Vbe plus the rppd drop. The pass
                       device may run in triode, so VLOCM can sit within 60 mV of VDD. 0.5 pF from
                       the pass gate to VDD through an rhigh of l 4 um sets the loop's dominant
                       pole and a zero near its unity gain (Loops of the bias block), and VLOCM
                       has 2 pF to VSS.
power-down             one inverter. PD high pulls PG and the pass gate to VDD, which turns off
                       every mirror and the pass device, and RC and VLOCM to VSS. VGM and VAUX
                       follow RC down through the wake filter and the divider. PD also drives
                       the drain clamps of qmix_core.
operating point        .nodeset lines in qmix_bias and qmix_core start Newton from the tt levels
                       with the LO off (Operating point under mismatch, below).
=====================  =====================================================================

The diode at N1 runs at about a quarter of the core's emitter density, so its Vbe is lower than
the budget's by VT ln 3 (29 mV at tt). The rppd drop carries that too, 0.177 V at tt against the
0.148 V drop of the budget, and it scales with the reference current and the rppd as the budget
assumed.

gilbert_ref holds two Gilbert cells with M1 and M3 at half width (their coupling capacitors at
half area), each side under a pair of switches of four npn13G2 of Nx = 2, with qmix's loads, IF
capacitors, LO ladder and bias block. Its replica is qmix's replica devices under a pair on the
I base nets, two npn13G2 of Nx = 2 on each of BIP and BIN (Gilbert comparison, below), and it carries
the same .nodeset lines as qmix_core on the nets it shares with it.

Runs
----

The sections on conversion, power-down, the bias operating point, wake at the corners and I/Q
imbalance give the runs of commit dd5c789, with the present MGTR. Those on the third-order
intercept, the Gilbert comparison, compression and noise give the runs made when each bench was
built, on the first MGTR, and the present figures of those benches at the CI corners are in the
table of the mixer before and after the change, under Transconductor in place.

The second bias block came after all of those. ``signoff run signoff/qmix.toml --only spec`` on
its work tree (the cells of this change, run on eight cores beside other runs: 22 min 12 s, 6,838
CPU-s of user time) gives the rows below at the CI corners, beside the first block's figures of
commit dd5c789 where the sections below give them. The sections on conversion, power-down, wake
and imbalance keep the first block's tables.

=====================  ========================  =============  =============  ==============
row                    limit                     second block   first block    worst at
=====================  ========================  =============  =============  ==============
conversion_gain        6 dB or more              7.155          7.10           ss_cold
iip3                   2 dBm or more             15.01          15.24          ss_cold
supply_current         3 mA or less              2.847          2.73           ff_hot
iq_amplitude_mismatch  within ±0.5 dB, 3 sigma   ±0.203         ±0.20          tt, 40 samples
iq_amplitude_corners   within ±0.5 dB            −0.0156        −0.016         ss_cold
wake_time              2 us or less              0.742          0.77           ss_cold
wake_final_gain        6 dB or more              7.134          7.07           ss_cold
powerdown_current      2 uA or less              0.360          0.12           ff_hot
hbt_vce                1.5 V or less             1.321          1.32           ff_hot
iip2 (stretch)         45 dBm or more            43.22          42.76          tt, sample 2
p1db (stretch)         −5 dBm or more            −1.81          —              ss_cold
nf_ssb (stretch)       18 dB or less             17.50          —              ff_hot
gilbert_advantage      2.5 to 3.5 dB             2.66           —              ff_hot
=====================  ========================  =============  =============  ==============

The wake at tt, ss_cold and ff_hot takes 0.346, 0.742 and 0.258 us, its final gain is 7.165,
7.134 and 7.238 dB, and the supply at the three corners is 2.278, 1.831 and 2.847 mA. The
in-place transconductor check (``signoff sim signoff/qmix.toml gm_iip3 --schematic`` and
benches/gm_check.py, as ``make gm-check`` runs them) gives 22.26, 20.52 and 20.10 dBm at tt,
ss_cold and ff_hot, against +20 dBm, where the first block gave 21.03, 21.45 and 20.97 dBm.

Conversion and supply current
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml conversion --schematic`` runs benches/conversion.sp at the three CI
corners. The RF tone is −30 dBm at 915.5 MHz, the IF 500 kHz, and the window one IF period after
0.5 us. The figures below are those of ``.ci/run`` on a clean clone of commit dd5c789, and the
runs' cost is under Run cost, below.

=======  =======  =======  =====  ======  ========  =========  ========
corner   cg_i_db  cg_q_db  cg_db  idd_ma  vd_min_v  vbc_max_v  icie_min
=======  =======  =======  =====  ======  ========  =========  ========
tt       7.12     7.12     7.12   2.18    0.300     0.350      0.99875
ss_cold  7.10     7.11     7.10   1.76    0.277     0.471      0.99882
ff_hot   7.17     7.17     7.17   2.73    0.324     0.247      0.99905
=======  =======  =======  =====  ======  ========  =========  ========

conversion_gain (6 dB or more) and supply_current (3 mA or less) are met on the schematic at the
three corners, the least gain at ss_cold with 1.10 dB to spare and the most current at ff_hot with
0.27 mA. Ic/Ie stays above the 0.99 of the project's row switch_current_gain.

The budget of doc/analysis.rst gives 7.30, 7.14 and 7.50 dB and 2.23, 1.79 and 2.75 mA at tt,
ss_cold and ff_hot, so the bench's gain lies 0.18, 0.04 and 0.33 dB below the budget, within the
1 dB asked of it. The budget leaves out the switches' emitter resistance, the drain capacitance
and the LO coupling capacitors, which the bench holds, and M1 runs 0.8 to 2.0 % under design (Bias
operating point).

The lowest drain voltage and the largest Vbc lie 27 to 31 mV and 36 to 43 mV above the budget's
(0.270, 0.250 and 0.293 V, and 0.314, 0.428 and 0.209 V at tt, ss_cold and ff_hot), because VLOCM
comes out 6 to 10 mV above the budget and the budget takes the base at 0.19 V peak, not the
bench's drive. The lowest Ic/Ie equals β/(β + 1) for the β of the device sweeps of the analysis
(800, 848 and 1048 give 0.99875, 0.99882 and 0.99905), which checks that measure by a second
computation.

Power-down current
^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml powerdown --schematic`` runs benches/powerdown.sp with PD high and
the LO on, and averages the VDD current over 100 LO periods from 0.1 us. The figures are those of
``.ci/run`` on commit dd5c789.

=======  ======
corner   ipd_ua
=======  ======
tt       0.0032
ss_cold  0.0004
ff_hot   0.1183
=======  ======

powerdown_current (2 uA or less) is met with more than 1.8 uA to spare. The start-up injector is
disarmed by its PD switch (XMSI1) in these runs. A copy of the cells with XMSI1 deleted and the
injector's source tied to VDD (``sed -e '/^XMSI1 /d' -e 's/^XMSI2 NA K KI VDD/XMSI2 NA K VDD VDD/'``
on cells/qmix_bias.spice) was run with the same deck through ngspice outside signoff, with the
kit's corner libraries. It draws 22.8 uA at ss_cold and 39.8 uA at ff_hot, because the detector
holds the injector on while the PD pulls hold NA at VSS. The startup_ungated fault, planted with
the bias layout, will therefore fail powerdown_current by more than ten times at both corners.

Bias operating point
^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix_crossings.toml bias_op --schematic`` runs benches/bias_op.sp at all ten
corners, here on the second bias block (28 MOS, the work tree of this change). The LO is on and
the RF off, and the currents are averaged over 0.8 to 1.0 us, after the DC operating point has
moved to the LO's drain voltage. The design current of M1 is the reference diode's current times
m1_w/ref_w (24), because the reference runs at M1's density, and VAUX is to be 0.5625 of VGM.

================  ========  =======  ============  =======  ==================  =======  ============  ======
corner            i_ref_ua  i_m1_ua  m1_error_pct  i_m3_ua  vaux_law_error_pct  vlocm_v  vlocm_room_v  idd_ma
================  ========  =======  ============  =======  ==================  =======  ============  ======
tt                40.6      963      −1.20         8.02     +0.49               0.952    0.248         2.28
ss_cold           32.7      780      −0.61         0.51     +0.76               0.999    0.081         1.83
ff_hot            49.9      1180     −1.51         36.83    +0.18               0.909    0.411         2.85
ss_hot            37.6      890      −1.28         7.48     +0.73               0.893    0.187         2.10
ff_hot_low        49.8      1176     −1.57         36.61    +0.18               0.908    0.172         2.84
ff_cold_high      44.2      1051     −1.06         7.24     +0.30               1.019    0.301         2.49
ss_low_passives   44.3      1050     −1.20         0.99     +0.27               1.020    0.060         2.47
ff_high_passives  37.2      881      −1.28         25.03    +0.74               0.884    0.436         2.12
sf                40.4      959      −1.21         5.17     +0.46               0.949    0.251         2.26
fs                40.3      955      −1.19         10.78    +0.50               0.953    0.247         2.27
================  ========  =======  ============  =======  ==================  =======  ============  ======

M1 runs 0.6 to 1.6 % under design and VAUX within 0.76 % of its law at every corner, against 5 %
and 1 %, so the project's rows bias_m1_current and bias_vaux_law hold. The first block, at commit
dd5c789, gave −0.8 to −2.0 % and +0.10 to +0.75 % on the same bench. M3 carries 0.5 uA at ss_cold
and 37 uA at ff_hot, deep in weak inversion at the cold corners as the law intends. M3 is set by
its gate, VAUX at 0.5625 of VGM, not by a replica of its own, and its current follows that gate
exponentially: 8.02 uA at tt with the LO on against the 7.41 uA of the analysis at a held drain
(+8 %). The reference gives 40.6 uA at tt, 2.8 % above the 39.5 uA of the analysis, and follows
its corner ratios within 0.6 % (1.230 at ff_hot against 1.237, 0.806 at ss_cold against 0.802).

================  =====  ======  =======  ===============  ===================  ==================  ==================
corner            vgm_v  vaux_v  drain_v  replica_drain_v  vlocm_feed_margin_v  rc_mirror_margin_v  n1_mirror_margin_v
================  =====  ======  =======  ===============  ===================  ==================  ==================
tt                0.690  0.390   0.319    0.331            0.062                0.371               0.299
ss_cold           0.747  0.423   0.300    0.310            0.057                0.224               0.137
ff_hot            0.635  0.358   0.341    0.356            0.033                0.522               0.458
ss_hot            0.719  0.407   0.291    0.306            0.013                0.204               0.216
ff_hot_low        0.635  0.358   0.339    0.354            0.020                0.281               0.217
ff_cold_high      0.670  0.378   0.336    0.346            0.113                0.534               0.376
ss_low_passives   0.781  0.440   0.315    0.325            0.028                0.182               0.123
ff_high_passives  0.596  0.338   0.326    0.340            0.057                0.569               0.475
sf                0.718  0.406   0.317    0.328            0.055                0.344               0.299
fs                0.660  0.373   0.320    0.333            0.071                0.402               0.300
================  =====  ======  =======  ===============  ===================  ==================  ==================

The drain columns are means over the LO cycle, and the replica's drain lies 10 to 15 mV above the
core's, as its lower emitter density predicts. A margin is the least of Vds less the kit's
saturation voltage (PSP's vdss) over the window: vlocm_feed_margin_v for the devices that feed
VLOCM (XMV1, the mirror into the Vbe diode at N1, and the output device and tail of VLOCM's
amplifier), rc_mirror_margin_v for the uncascoded mirror XMRC that feeds RC, and
n1_mirror_margin_v for XMV1 alone. VLOCM sits 60 mV under VDD at ss_low_passives with its loop
still in control. The least margin is 13 mV, for VLOCM's amplifier at ss_hot; XMRC keeps 0.18 V or
more and XMV1 0.12 V or more.

Mismatch of the bias
^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix_crossings.toml bias_op --schematic --samples 20 --corner tt`` draws
twenty fixed-seed mismatch samples of the whole mixer with the kit's mismatch models, on the
second bias block. Every sample found its operating point. The first block's ten samples (drawn
on the first MGTR, whose VAUX came from an M3 copy) are beside them.

==================  ================  ===============  ================  =====
figure              second, range     second, sigma    first, range      first, sigma
==================  ================  ===============  ================  =====
i_ref_ua            27.9 to 47.2      5.89 (15.2 %)    36.9 to 49.0      4.3 (10.6 %)
i_m1_ua             632 to 1131       148 (16.1 %)     —                 —
m1_error_pct        −14.5 to +14.2    6.95             −11.4 to +6.8     5.8
i_m3_ua             4.13 to 11.08     2.16 (28.8 %)    —                 —
vaux_law_error_pct  −0.26 to +1.40    0.39             —                 —
idd_ma              1.47 to 2.66      0.346            2.03 to 2.73      0.24
vlocm_v             0.857 to 1.003    0.047            0.917 to 1.023    0.035
drain_v             0.243 to 0.367    0.041            —                 —
==================  ================  ===============  ================  =====

The reference's sigma is 15 % with the 1 um and 4 × 1 um diodes, and every current of the mixer
mirrors it, so M1 and the supply carry the same 16 %. The twenty samples are more than the ten
of the first block, whose 10.6 % was drawn on other sizes, so the two sigmas are not a measured
change of the circuit. M1 against its design (the reference scaled to M1's width) spreads by 6.95 %
sigma: the replica's two fingers, its quad and the mirror into RC add that on top of the
reference. VLOCM follows the reference through the rppd drop and through XMVS, one 1 um copy of the
narrow diode, and its sigma of 47 mV moves the core's drain by 41 mV sigma. The reference's sigma
misses the 3 % of the issue (Reference accuracy, below), and VLOCM is not servoed on the drain;
both stay in signoff/pending (miss:bias_reference_sigma, miss:bias_vlocm_mismatch).

Reference accuracy
^^^^^^^^^^^^^^^^^^

The specification's rows need the reference to follow M1 over the corners: the gain at ss_cold
needs enough current there, and the supply at ff_hot must stay under 3.0 mA. Diodes at M1's
length (L 0.13 um) give the ratios of 0.81 at ss_cold and 1.27 at ff_hot that the analysis
solved; the 3 % reference sigma that the issue asks for needs much larger diodes. Four attempts
were run, each on a copy of the cells (not kept), and none met both; the block keeps the 1 um and
4 × 1 um diodes, and the miss stays in signoff/pending (miss:bias_reference_sigma).

===  ====================================================  ==========================================
#    change                                                result
===  ====================================================  ==========================================
a    self-biased long-L diodes, 8 um by 2.5 um in two      sigma 2.3 % over 20 samples of the op of
     fingers, ratio 4                                      qmix at tt, but M1's current 0.60 of tt at
                                                           ss_cold and 1.81 at ff_hot, 4.4 mA supply
b    weak-inversion diodes, 20 um by 0.5 um, ratio 8;      corner ratios 0.63 and 1.58; every L from
     L swept 0.25 to 2.5 um                                0.25 to 2.5 um gave about 0.6 and 1.6 to 1.8
c    L 0.13 um with more area: 2 um in two fingers; 8 um   sigma 8.7 %, 9.8 % (150 uA), 11 %; a larger
     in eight at 5 A/m; 4 um in four; a larger amplifier   amplifier 12.1 % with 6 of 20 samples not
                                                           converged, and with a mirrored tail a
                                                           second state at 1.14 V on NA
d    the reference amplifier XART eight times larger in    sigma 13.1 % over 59 of 60 samples of the
     its pair (16 um by 1 um in four fingers, loads 6 um   block alone at tt against 15.8 % as drawn;
     by 2 um, tail 0.6 um by 1 um)                         one sample settled in a second state at
                                                           95 uA
===  ====================================================  ==========================================

Attempts a to c ran the op of the whole qmix with mismatch through ngspice outside signoff, at
the corners with the temperatures of signoff/qmix.limits.toml except that ff_hot was taken at
125 °C in a and b, which widens the ff_hot ratio there by a few percent but not the conclusion.
Attempt d ran the block alone with a stand-in replica on the decks of the independent review
(doc/design_review.rst, second bias block). The review's split of the block's own mismatch, 40
samples with one group at a time, gives the diodes 11.1 %, XART 5.6 %, the PMOS mirrors 1.7 % and
the rppd 0.3 %, so the diodes at L 0.13 um set the sigma, and a larger amplifier brings in a
second operating state that the start-up does not exclude.

Conversion under mismatch
^^^^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix_crossings.toml conversion --schematic --samples 10 --corner
ff_hot,ss_cold,ss_low_passives`` runs ten fixed-seed mismatch samples at each of three corners, on
the drawn cells before VPC had its nodeset (which the transient does not see). At ff_hot the
project rows supply_current_mismatch (3.0 mA or less in each sample) and conversion_gain_mismatch
(6.0 dB or more) are judged; ss_cold and ss_low_passives give the drain and Vbc room that the
issue asks for.

===============  ===============  ==============  ================  ================
corner           cg_db            idd_ma          vd_min_v          vbc_max_v
===============  ===============  ==============  ================  ================
ff_hot           4.87 to 8.06     1.93 to 3.27    0.243 to 0.367    0.008 to 0.375
ss_cold          4.11 to 8.20     1.08 to 2.21    0.198 to 0.324    0.235 to 0.592
ss_low_passives  4.44 to 8.08     1.52 to 2.95    0.212 to 0.326    0.283 to 0.646
===============  ===============  ==============  ================  ================

Both project rows miss at ff_hot: four samples draw more than 3.0 mA (3.02 to 3.27 mA) and two
give less than 6.0 dB (5.88 and 4.87 dB). The gain follows the current, and sample 3, whose
reference is low, gives 4.1 to 4.9 dB at all three corners, its lowest drain 0.20 V at ss_cold.
At ss_cold and ss_low_passives the largest Vbc reaches 0.59 and 0.65 V in samples whose current
is high, past the 0.5 V that the analysis allows the conducting switch, while Ic/Ie stays at
0.9988 in every sample. The nominal runs at the three corners give 7.24, 7.16 and 7.16 dB. So the
reference's sigma sets the spread, and VLOCM, which follows the reference, does not hold the
drain; both are listed as misses.

Loops of the bias block
^^^^^^^^^^^^^^^^^^^^^^^

``python studies/bias_loops/run.py`` breaks each loop of the block in the bias_op bench with the
LO off and sweeps it by .ac from 1 Hz to 10 GHz with nominal models at all ten corners
(studies/bias_loops/README.rst gives the method and the full table). The least figures over the
ten corners, and those at ss_cold, ss_low_passives and ff_hot:

=========  ==========  ===========  ==========================================  ============
loop       T(0) dB     unity, MHz   phase margin, least (ss_cold, ss_lp, ff_h)  gain margin
=========  ==========  ===========  ==========================================  ============
reference  23.3–30.9   3.6–11.4     88.2 (89.6, 89.8, 89.5)                     34.8 dB
vlocm      25.9–52.5   15.8–53.6    61.2 (76.8, 94.2, 68.5)                     21.6 dB
replica    25.7–36.6   439–718      98.2 (100.7, 101.7, 99.0)                   no crossing
=========  ==========  ===========  ==========================================  ============

The VLOCM loop runs its pass device in triode at the 1.08 V corners, where its gain falls to
25.9 dB at ss_low_passives, and its least margin is at ff_cold_high, where the pass device has the
most gain. With the first block's 0.5 pF alone on the pass gate the same run gave 37.4 degrees at
tt, 29.2 at ff_cold_high, 38.7 at ff_high_passives, 38.2 at sf and 36.7 at fs. 2 pF alone gave
47.0 degrees or more but slowed the wake at ss_cold from 0.71 to 1.31 us, because power-down
holds the pass gate at VDD and the amplifier must slew it down. The block therefore keeps 0.5 pF
and puts an rhigh of l 4 um (XRVP) in series with it, a zero near the unity gain, which gives the
margins above.

Operating point under mismatch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``python studies/op_convergence/run.py`` runs an op of the whole qmix with mismatch (the bias_op
bench with the LO sources at their t = 0 values) over seeds 1 to 200 at tt, ss_cold and ff_hot,
and classifies how ngspice reached each operating point (studies/op_convergence/README.rst).

===============  =========================  =========================  =========================
cells            tt                         ss_cold                    ff_hot
===============  =========================  =========================  =========================
first block      191 gmin, 9 failed         113 gmin, 77 tran op,      189 gmin, 11 failed
                                            10 failed
second, without  188 gmin, 7 true gmin,     132 gmin, 50 tran op,      187 gmin, 6 true gmin,
.nodeset         1 source, 4 failed         18 failed                  7 failed
second block     200 direct                 137 gmin, 2 true gmin,     191 gmin, 9 true gmin
                                            61 source
===============  =========================  =========================  =========================

Each failure ended at a switch of the core or at XQV with "timestep too small" in the transient
operating point. They were numerical, not a second state of the circuit: with the .nodeset lines
the four seeds that had failed at tt (9, 49, 92 and 188) found VGM of 0.722 to 0.732 V, within the
0.664 to 0.751 V of all 200 seeds. The .nodeset lines of qmix_bias and
qmix_core start Newton at the tt levels with the LO off, which removes every failure and every
stepping at tt. At ss_cold and ff_hot the block's PMOS gate lines sit 0.19 V below and above
their tt levels, with the supply, so Newton still needs gmin or source stepping there, although
every seed converged; a nodeset in volts cannot follow the supply. Each node of the block
needs its level: before VPC, the node between XRVP and XCVP, had one, ff_hot lost seed 86. ngspice's [spice] options
gain num_threads=1 only, so each run takes one thread; the conversion bench at the three CI
corners gave the same figures to all the digits it prints with and without it (7.1768, 7.1554 and
7.2353 dB; 2.2783, 1.8311 and 2.8467 mA).

Instances of the bias block
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every instance of qmix_bias is listed with the function that it serves and the row or check that
would fail without it. The first block's 38 MOS lost the two mirror cascodes and their bias (four
MOS), the cascode of the RC mirror, five of the ten power-down devices and one start-up device.
The PMOS mirrors hold their ratio without cascodes because the reference amplifier holds the two
reference drains together, and the M1 error stays within 1.6 % at the ten corners (Bias operating
point). NA and NB need no pull in power-down, since PG at VDD leaves them no current, and VGM and
VAUX fall with RC through the wake resistor and the divider.

===========================  ===  ==========================================  ====================================
instance                     MOS  function                                    row or check that holds it
===========================  ===  ==========================================  ====================================
XMIP, XMIN                   2    PD inverter, drives the PMOS pulls          powerdown_current, hbt_vce
XMN1, XMN2, XRS              2    constant-gm reference                       every current: supply_current,
                                                                              conversion_gain, bias_m1_current
XMPA, XMPB                   2    reference mirrors                           as the reference
XART (ota_n)                 5    holds NA at NB, sets PG                     as the reference; reference loop
XMSL, XMSD, XMSK, XMSI       4    start-up                                    wake_time, wake_final_gain
XMRC, XCRC                   1    four times the reference into RC            bias_m1_current, conversion_gain;
                                                                              replica loop
XRW, XCW                     0    wake filter onto VGM, RF ground of VGM      wake_time, iip3
XRVT, XRVB, XCVA             0    VAUX as a fraction of VGM                   bias_vaux_law, gm_iip3 check, iip3
XMV1, XQV                    1    Vbe at the reference current (N1)           conversion_gain, hbt_vce (VLOCM)
XMVS, XRD                    1    rppd drop over Vbe                          conversion_gain (drain room)
XAVL (ota_n), XMVP           6    VLOCM loop and pass device                  conversion_gain, iq_amplitude rows
XCVP, XRVP, XCVL             0    VLOCM loop pole and zero, VLOCM to VSS      VLOCM loop margin, wake_time
XPPG, XPVP, XPRC, XPLO       4    power-down pulls                            powerdown_current, hbt_vce
===========================  ===  ==========================================  ====================================

Cost of the bias block
^^^^^^^^^^^^^^^^^^^^^^

``python studies/bias_cost/run.py --cpu 7`` runs 0.8 us of the conversion deck at tt twice whole
and twice with qmix_bias taken out and RC, RD, VAUX, VGM and VLOCM held by DC sources at the
operating point, each run alone on one core with one thread; the lower CPU time of each pair is
kept (studies/bias_cost/README.rst). The first block ran on core 6 at the same time from a
checkout of commit 1aac01e, with every other run of the machine held to cores 0 to 5.

=============  ==========  ===========  ===========  ==========  ===============
block          MOS, HBT    whole (s)    core (s)     added       Newton its.
=============  ==========  ===========  ===========  ==========  ===============
first          38, 1       25.44        11.58        120 %       72,291
second         28, 1       22.60        10.96        106 %       71,632
=============  ==========  ===========  ===========  ==========  ===============

Both made 17,579 time points. The second block saves 11 % of a whole run against the first, not
the half that the count of instances suggested: the block still adds about the core's own time.
With the drain clamps and the wake bench's second edge (commit 18f120b, the crossings run of
doc/crossings.rst) the CI corners give the same figures to the digits printed, except hbt_vce,
1.341 V at ff_hot, iip3 at ss_cold, 15.00 dBm, and iip2's sample 2, 44.02 dBm.
The fourth round of the review put the smallest set at about 31 MOS and 100 %; at 28 MOS the
block holds no instance without a function or row (Instances of the bias block), so no further
instance is removed to save time.

Wake
^^^^

``signoff sim signoff/qmix.toml wake --schematic`` runs benches/wake.sp for 4 us with the LO and
the conversion bench's RF tone on throughout, PD falling at 0.2 us and rising again at 3 us, so
that the bench also enters power-down from operation (doc/crossings.rst gives that part and its
figures at the ten corners). The post script forms the envelope sqrt(vI² + vQ²) of the
differential IF outputs, takes its mean over each LO period, and calls its mean over the 0.5 us
before the second edge the final value. t_wake_us runs from the PD edge to the last
moment the envelope is more than 1 dB from that value. final_cg_db is the final envelope over the
RF amplitude at the pins (over the 457 whole RF periods of the 0.5 us before the second edge), and
vce_max_v the largest collector less emitter voltage of the 32 switch instances and the replica
quad over the whole run. The table gives the figures of ``.ci/run`` on commit dd5c789, on the
3 us record of the first bias block; each of those runs took 1.5 to 2.0 minutes of one core. On
the 4 us record with the second bias block and the drain clamps (commit 18f120b, the crossings run
of doc/crossings.rst) tt, ss_cold and ff_hot give 0.346, 0.742 and 0.258 us, 7.165, 7.133 and
7.238 dB, and 1.218, 1.095 and 1.341 V.

=======  =========  ===========  =========
corner   t_wake_us  final_cg_db  vce_max_v
=======  =========  ===========  =========
tt       0.337      7.10         1.201
ss_cold  0.767      7.07         1.081
ff_hot   0.163      7.17         1.322
=======  =========  ===========  =========

wake_time (2 us or less) and wake_final_gain (6 dB or more) are met at the three corners. The
envelope is exactly zero in power-down, where both IF outputs sit at VDD, so the 20 dB test is
met by far. In the runs of an earlier 4 us record at 1/32 of the LO period, before the change under Run
cost, the envelope stayed below −90 dB for 0.15 us after the edge at tt and 0.25 us at ss_cold,
while the reference started, and then came within 1 dB in a further 0.15 us at tt and 0.52 us at
ss_cold. The analysis's wake model (doc/analysis.rst) gives 0.66, 0.99 and 0.45 us at the three
corners, longer at each, because it takes VGM from VSS and 0.2 us for the reference at every
corner.

Two figures are checked by a second computation. final_cg_db comes within 0.03 dB of cg_db of the
conversion bench at each corner (7.12, 7.10 and 7.17 dB), which measures the same gain as a DFT
of each output instead of an envelope. vce_max_v equals the supply at each corner to within
2 mV, as it should in power-down, where the loads hold the collectors at VDD and the pulls hold
the emitters at VSS. In operation the largest Vce is far lower. With the drain clamps the largest
Vce falls 1 ns after PD falls, when the clamps' gate edge couples about 21 mV below VSS into the
drains while the collectors are still at VDD (1.341 V at ff_hot, doc/crossings.rst).

A copy of the cells without the start-up injector (``sed -e '/^XMSI2 /d'`` on
cells/qmix_bias.spice), run at tt with the same deck through ngspice outside signoff, never
starts. Its envelope stays near 1e-10 V, numerical noise, and the post script refuses the run
because the power-down envelope (0.94 nV) is not 20 dB below the final one (0.11 nV). That is the
failing case of the design review's finding 8 on the circuit itself.

Earlier transients on copies of the conversion deck, which are not kept, showed VGM settling more
slowly than the first wake model. That led the analysis to count the two 1 pF gate coupling
capacitors on VGM. ``make analysis`` then
chose the 40 kohm filter and the 31 um C_WAKE that these runs use.

Wake with mismatch
^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml wake --schematic --samples 8 --corner ss_cold`` draws eight
fixed-seed mismatch samples at the corner of the longest wake. The specification judges
wake_time without mismatch, so this run is outside CI. It was made at commit b327ddb, on the 4 us
record at 1/32 of the LO period, and was not repeated on the 3 us record. The table also gives,
from each run's waveforms, the DC offset of the differential I and Q outputs (mean over 2 to
4 us, one IF period) against the IF amplitude, and the wake time of the envelope with that final
offset taken out of both outputs after the edge.

=========  =========  ===========  ===================  =======================
sample     t_wake_us  final_cg_db  DC over amplitude    t_wake_us without DC
=========  =========  ===========  ===================  =======================
1          0.630      7.72         4.9 %                0.770
2          none       (refused)    15.6 %               0.788
3          3.087      8.57         9.2 %                0.724
4          1.265      7.22         11.0 %               0.758
5          0.732      7.88         2.2 %                0.785
6          0.771      8.16         6.9 %                0.774
7          0.955      6.97         5.6 %                0.695
8          0.723      8.65         7.4 %                0.843
=========  =========  ===========  ===================  =======================

Mismatch leaves a DC offset of a few millivolts between the outputs of each pair, up to 16 % of
the IF amplitude at −30 dBm. The envelope sqrt(vI² + vQ²) then ripples at the IF rate by up to
±1.4 dB, and the post script reports 3.09 us for sample 3 and finds no settling for sample 2,
whose bias nodes were settled by 2 us (a copy of its deck that also wrote VGM, VAUX, VLOCM and
the reference nodes). Without the DC offset every sample comes within 1 dB by 0.84 us. The
mixer wakes in time, but the specification's envelope does not show it once the outputs carry a
DC offset, which the layout's asymmetry may also bring to the CI corners. This is listed as
miss:wake_dc_offset, with a case in tests/cases/wake/cases.toml. The gain spreads from 6.97 to
8.65 dB with the bias mismatch of miss:bias_mismatch. On the 3 us record sample 3, last outside
the band 3.09 us after the edge, would be refused as not settled instead of reported.

I/Q imbalance
^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml imbalance --schematic`` runs benches/imbalance.sp with the RF tone
at 917 MHz, so the IF is 2 MHz, and takes the I and Q tones over two IF periods after 0.3 us. The
window is also a whole number of RF and LO periods. amplitude_db is I over Q, and
phase_error_deg is the lead of I over Q less 90 degrees. I leads Q for an RF above the LO, and
the post script takes the error from whichever quadrature is nearer, so swapped outputs flip both
signs. Each run took 40 seconds of one core at tt and 54 seconds at ss_cold. The figures are
those of ``.ci/run`` on commit dd5c789.

=======  ============  ===============
corner   amplitude_db  phase_error_deg
=======  ============  ===============
tt       −0.0098       −0.038
ss_cold  −0.0159       −0.075
ff_hot   −0.0045       −0.017
=======  ============  ===============

Without mismatch the schematic is balanced to within 0.02 dB and 0.08 degrees, so
iq_amplitude_corners is met with 0.48 dB to spare, which the layout's asymmetry may use.

``signoff sim signoff/qmix.toml imbalance --schematic --samples 40 --corner tt`` draws the
specification's 40 fixed-seed mismatch samples of the whole mixer.

===============  ================  ======  =====  ================
figure           range             mean    sigma  mean ± 3 sigma
===============  ================  ======  =====  ================
amplitude_db     −0.191 to +0.123  0.000   0.068  −0.203 to +0.202
phase_error_deg  −0.110 to +0.016  −0.045  0.029  −0.132 to +0.043
===============  ================  ======  =====  ================

iq_amplitude_mismatch (within ±0.5 dB at mean ± 3 sigma) is met, and the stretch row
iq_phase_error (±2 degrees) by far. The amplitude's three sigma, 0.203 dB, matches the 0.21 dB of
the budget in doc/analysis.rst for four instances a switch with the rppd loads. That budget
takes the kit's 10 % area sigma for every npn13G2 instance and the 0.50 % load sigma, so the
Monte Carlo agrees with the model that sized the quads. The phase spread, which the budget could
not predict, is small because the LO drive is common to both quads.

Third-order intercept
^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml twotone --schematic`` runs benches/twotone.sp, two equal tones at
915.5 and 915.7 MHz from the 100 ohm differential source into the 100 ohm termination, with the
conversion bench's LO and IF load. The IF tones fall at 500 and 700 kHz and the IM3 products at
300 and 900 kHz, so every tone is a whole number of periods in 10 us. The record holds the first
level, −25 dBm a tone, from 0.5 to 10.5 us, then a second pair of sources in each leg raises both
tones by 10 dB in phase with them, and the second window runs from 10.8 to 20.8 us. The post script
refers the IIP3 to the first level, Pin + (Pfund − Pim3)/2 with the pin power measured at the
pins, and takes the IM3 slope between the levels.

Every tone is taken under a Hann taper. In the record of a first version of the deck at tt, a plain
window over the first level carried a floor of −77 dBc in every bin, the bias still settling through
it, which stood within 4 dB of the IM3 products. Under the taper the same record gave −118 to
−141 dBc in the bins that carry no product of fifth order or lower. The numerical floor of each run is the largest of the bins at 2.4, 3.6 and 4.8 MHz,
even-order bins whose neighbours hold only products of fifth order or more, and a product must
stand 20 dB above it.

=======  ==============  ==============  ==============  ==============  ====================  =======
corner   I, 300 kHz      I, 900 kHz      Q, 300 kHz      Q, 900 kHz      IM3 slope (dB/dB)     iip3_dbm
=======  ==============  ==============  ==============  ==============  ====================  =======
tt       14.62           14.70           14.61           14.70           3.018 to 3.020        14.61
ss_cold  16.61           16.97           16.37           16.98           2.959 to 3.014        16.37
ff_hot   13.25           13.26           13.25           13.26           2.996 to 2.997        13.25
=======  ==============  ==============  ==============  ==============  ====================  =======

The IIP3 columns are in dBm. iip3 (+2 dBm) is met with 11.2 dB to spare at ff_hot and the stretch
row iip3_stretch (+8 dBm) with 5.2 dB. The slope lies within 0.05 dB/dB of 3 everywhere, so both
levels are third-order distortion, and the floor bins at 2.4 to 4.8 MHz lay 36 dB or more under
every product, with M3 and without it. Beside the products the settling of the bias reads more: at
ss_cold's low level about −95 dBc in the 200 kHz and 1.0 MHz bins and −103 to −108 dBc at 1.1 to
1.3 MHz, against IM3 at −83 dBc, which the floor bins do not see (miss:twotone_settling_floor).

A first version of the deck, which stepped the level with behavioural sources, did not find its
operating point at ss_cold (gmin and source stepping failed in the bias block), while the same deck
with sin sources did. The compression deck did the same. The bias block's operating point is thus
fragile, as in the bias accuracy finding of a failed imbalance sample, and the decks use sin
sources only.

The fault mgtr_aux_removed (tests/faults/mgtr_aux_removed.patch) deletes M3 on both sides of
qmix_core. The same command on a patched copy gives the figures below, against the analysis of
doc/analysis.rst, which refers the transconductor alone to the pins.

=======  ========  ===========  =======================  ==========================
corner   with M3   without M3   transconductor with M3   transconductor, M1 alone
=======  ========  ===========  =======================  ==========================
tt       14.61     12.64        37.4                     16.3 (19.5 by eq. (11))
ss_cold  16.37     13.23        17.5                     19.6
ff_hot   13.25     11.97        17.0                     14.1
=======  ========  ===========  =======================  ==========================

All figures are in dBm. Removing M3 costs 2.0, 3.1 and 1.3 dB, and M1 alone still meets both rows,
so no spec row catches the fault (doc/design_review.rst, finding 7). Eq. (11) of "Analysis and
Design of a Quadrature Down-Conversion Mixer for UHF RFID Readers" (section 2.2) gives 19.5 dBm for
M1 alone at tt, 6.9 dB over the bench, and the simulated curves 16.3 dBm, 3.7 dB over it, because
the switching stage adds its own third-order term. The IM3 of the two stages adds with its sign, so
their intercepts in milliwatts add as 1/P = 1/Pgm ± 1/Psw, with the sign of the transconductor's
residual g3 (negative at ss_cold, where M3 over-cancels). Solving this for the switching stage from
the run with M3 gives 14.63, 13.89 and 15.62 dBm at tt, ss_cold and ff_hot. Combined with M1 alone,
it predicts 12.38, 12.86 and 11.79 dBm without M3, within 0.27, 0.37 and 0.18 dB of the bench. The
switching stage, not the transconductor, sets the mixer's IIP3 once M3 is in place.

The figures of this section so far are those of the first drawn MGTR, with M3 of 4.8 um and VAUX
from an M3 copy at a fixed density. No spec row catches the removal of M3, so the transconductor's
own in-place check below is the one that does, and M3 and its bias were redrawn against it.

Transconductor in place
^^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml gm_iip3 --schematic`` runs benches/gm_iip3.sp, the whole qmix with
the conversion bench's LO and IF load and two RF tones at 919 and 921 MHz from the 100 ohm source.
PSP's channel current (ids) of M1 and M3 of both sides is saved in the transient, and the post
script takes the IM3 products at 917 and 923 MHz of the differential current under a Hann taper
over 1 MHz bins. gm_iip3_dbm is the lower IIP3 of the two products, referred to the pin power a
tone. The record settles for 1 us, holds the judged level of −15 dBm a tone from 1 to 2 us, and
then steps both tones up by 3 dB in phase for a second window from 2.3 to 3.3 us, which gives the
IM3 slope. The slope is printed, not judged, because near cancellation the fifth-order term shapes
it. Every tone and product lies on an odd MHz, and the numerical floor is the larger of the even
bins at 930 and 932 MHz, whose neighbours carry products of ninth order or more. A product must
stand 20 dB above it in both windows. A first record that settled for 0.5 us moved the figure at
tt by 0.4 dB with the first MGTR and by 3.6 dB with its M3 phasors doubled, against windows from
1.0, 1.5 and 2.0 us, which agreed within 0.07 dB, so the bench settles for 1 us.

``make gm-check`` runs the bench at the three CI corners and fails when one of them is under
+20 dBm (benches/gm_check.py). ``make test`` runs it beside the sign-off. The fault
mgtr_aux_removed (tests/faults/mgtr_aux_removed.patch) biases both M3 gates from VSS instead of
VAUX, so M3 carries only leakage, and is a [[fault]] whose command is ``make gm-check``.

=======================================  =======  =======  =======  ===============================
design                                   tt       ss_cold  ff_hot   run
=======================================  =======  =======  =======  ===============================
first MGTR, M3 4.8 um, VAUX from a copy  16.52    22.28    14.05    commit 0b87291's cells
M3 14 um, VAUX 0.5825 of VGM, follower   23.0     21.3     19.8     attempt 1, not kept
M3 14 um, VAUX 0.5825 of VGM, divider    22.2     25.9     19.0     attempt 2, not kept
M3 16 um, VAUX 0.5625 of VGM, divider    21.03    21.45    20.97    attempt 3, commit dd5c789
attempt 3 with M3's gates on VSS         13.79    15.20    12.59    the fault's patch on dd5c789
=======================================  =======  =======  =======  ===============================

All figures are gm_iip3_dbm in dBm from the command above, the attempts on the work tree of the
time. The IM3 slope of attempt 3 lies between 1.43 (ss_cold) and 2.92 dB/dB (ff_hot), and its
floor 122 dB or more under the fundamental. The first MGTR missed +20 dBm at tt and ff_hot, and M1
alone gives 12.6 to 15.2 dBm, so the check catches the fault with 5 dB or more to spare.

The sizes come from the in-place sweep of studies/mgtr_in_place/run.py and the pick of
henquad.analysis.mgtr, written by ``make analysis`` (doc/analysis.rst, MGTR in place). The sweep
moves M3's gates from −150 to +150 mV about the drawn bias at the CI corners (33 runs) and records
the phasors of M1's and M3's channel currents. A run of the sweep on the first MGTR showed that
cancellation needed 2 times its M3 at tt, 1.25 times at ss_cold and 3.5 times at ff_hot, because
M3's weak-inversion g3 grows as the temperature falls, and that no VAUX copy at a fixed density
that follows the reference (0.1 to 6.6 times the drawn density, any width of 4 to 28 um) reached
more than 17.5 dBm at the worst CI corner. With VAUX a fixed fraction of VGM, M3 follows M1's
threshold and sits deeper in weak inversion at the cold corners, so the law takes two parameters,
M3's width and the fraction. That table is not kept. The pick on it, 14 um at 0.5825, predicted
21.1, 26.3 and 20.9 dBm and gave attempts 1 and 2. Attempt 1 drove the divider from a
five-transistor follower of VGM, whose offset of −17 to +5 mV (load current and drain asymmetry)
moved the fraction by −1.3 to +0.8 %. Attempt 2 takes the divider from RC, which carries VGM's DC
level, and leaves M3 out of the replica, so that the mirror into RC sets M1 alone. Its own sweep,
the committed studies/mgtr_in_place/in_place.csv, predicts its figures within 0.1 dB and gave the
pick of attempt 3.

The fraction is sensitive. Two divider variants of attempt 3 were run at the CI corners and not
taken: 240 kohm with a mirror of 29/14 of the reference, which would settle VAUX four times
faster, did not find its operating point at ss_cold (gm_iip3 and bias_op, gmin and source stepping
failed), and 480 kohm with the same mirror raised M1's current by 1 to 2 % and gave 23.20, 19.65
and 19.85 dBm. A common shift of 8 mV on both M3 gates moved the figure of attempt 2 by 2 to 4 dB
at ss_cold and tt (design review, findings on the in-place law).

A copy of the tt deck with a 0 V source between each quad's common emitter and its transconductor
drain (``python studies/mgtr_in_place/sense.py build/try4/spec/gm_iip3/tt``, the copy not kept)
gives 21.07 dBm from the source currents, which also carry the drains' capacitive current, against
21.03 dBm from the channel currents of the same design.

The seven crossings and ten fixed-seed samples at tt are measured, not gated
(``signoff sim signoff/qmix_crossings.toml gm_iip3 --schematic`` and ``signoff sim
signoff/qmix.toml gm_iip3 --schematic --corner tt --samples 10``, on commit dd5c789). The
crossings run also gave the CI corners' figures of the table above to the hundredth of a dB.

================  ===========
crossing          gm_iip3_dbm
================  ===========
ss_hot            14.87
ff_hot_low        13.92
ff_cold_high      14.43
ss_low_passives   17.22
ff_high_passives  18.45
sf                24.53
fs                18.68
================  ===========

======  ===========  ======  ===========
sample  gm_iip3_dbm  sample  gm_iip3_dbm
======  ===========  ======  ===========
1       16.26        6       18.87
2       23.01        7       28.43
3       18.57        8       15.83
4       24.87        9       25.37
5       refused      10      21.56
======  ===========  ======  ===========

Six of the seven crossings and four of the ten samples are under +20 dBm (miss:gm_iip3_crossings,
miss:gm_iip3_mismatch). ff_hot_low has the bias of ff_hot within 0.1 mV of VAUX and 0.2 uA of M3
current (bias_op on the same commit) and is 7 dB worse, so the cancellation also depends on the
supply and the drain's waveform, which a law taken from VGM cannot sense. Sample 5 is refused
because its products stand only 15.6 dB over the floor bins. With mismatch the drains carry the LO's
even harmonics, and 2 LO − f at 909 and 911 MHz reached 75 dB under the tones in samples 1 and 2,
which put the first floor bins at 908 and 910 MHz over a tenth of the products in eight samples, so
the bench now takes its floor from 930 and 932 MHz alone. The nominal figures at the CI corners
do not change.

The mixer before and after the change, from ``.ci/run`` on clean clones held to two cores: before
on commit b08f8e3 (the first MGTR), after on commit dd5c789. The first CI run of the present
cells, on a commit without ``rshunt`` that did not land, found no operating point for gilbert at
ss_cold and for one of the forty imbalance samples (sample 15). The operating point of the
present bias block is fragile under mismatch: op-only copies of the 69 CI decks of that run (all
but powerdown) lost one to four operating points with no shunt or with ``rshunt`` of 7e11, 1e12,
3e12 and 5e12 ohm, each on other seeds, and none with 5e11 or 2e12. [spice] options carries
``rshunt=2e12``, which moved powerdown's ipd_ua by at most 0.07 nA at the CI corners. On dd5c789
every run has its figure, but gilbert at ss_cold still reaches its operating point only through
ngspice's transient operating point, after gmin and source stepping fail, and signoff notes that a
node may float there. The defined start-up state that a robust operating point needs belongs to
the second bias block.

===============================  =========================  ========================
figure                           before, tt/ss_cold/ff_hot  after, tt/ss_cold/ff_hot
===============================  =========================  ========================
conversion cg_db (dB)            7.28 / 7.46 / 6.91         7.12 / 7.10 / 7.17
conversion idd_ma (mA)           2.24 / 1.81 / 2.75         2.18 / 1.76 / 2.73
twotone iip3_dbm (dBm)           14.61 / 16.37 / 13.25      22.85 / 15.24 / 17.58
compression p1db_dbm (dBm)       −1.29 / −2.17 / −0.32      −0.91 / −1.74 / −0.35
noise nf_ssb_db (dB)             16.91 / 16.11 / 17.70      17.00 / 16.15 / 17.52
gilbert cg_advantage_db (dB)     2.83 / 2.88 / 2.79         2.75 / 2.85 / 2.66
wake t_wake_us (us)              0.30 / 0.77 / 0.16         0.34 / 0.77 / 0.16
wake vce_max_v (V)               1.201 / 1.081 / 1.321      1.201 / 1.081 / 1.322
imbalance amplitude_db (dB)      −0.008 / −0.015 / −0.002   −0.010 / −0.016 / −0.005
iip2 iip2_dbm, least of 8 (dBm)  44.81                      42.76
===============================  =========================  ========================

Every binding row holds at the CI corners. The conversion gain falls 0.16 and 0.36 dB at tt and
ss_cold and rises 0.26 dB at ff_hot, because M1 now runs 0.8 to 2.0 % under design without M3 in the
replica and M3 adds its own g1. The mixer's IIP3 rises 8.2 dB at tt and 4.3 dB at ff_hot and falls
1.1 dB at ss_cold. By the cascade formula of the third-order intercept above, with the in-place
figures of attempt 3, the switching stage's intercept is 14.3 or 16.4 dBm at ss_cold and 15.9 or
20.2 dBm at ff_hot, the first for IM3 of the two stages of opposite sign and the second for equal
sign, and at tt, where the mixer stands above the transconductor, only opposite signs fit, with
18.8 dBm. The benches give no phase to choose between the two elsewhere. The earlier split, which put the switching stage at 13.9 to 15.6 dBm, took the transconductor
from DC curves, and the rise at tt shows that it charged the switches with distortion that was the
transconductor's. The iip2 stretch row, missed before at 44.81 dBm, is missed by more (sample 2).

Third-order intercept under mismatch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A mismatch sample's sides differ, so the bins at 2.4, 3.6 and 4.8 MHz carry real even-order
products and cannot show its floor, and second-order products stand beside each IM3 bin, f2 − f1
at 200 kHz and twice the first IF tone at 1.0 MHz. The taper adds half of each into the IM3 bin,
which moved a product by up to 7.7 dB in the eight samples of the first MGTR. benches/twotone.py
therefore tells a sample from a nominal run by SIGNOFF_SEED, which signoff leaves empty for a
nominal run. A sample's products are solved out together with that neighbour, taking the bins
beyond the pair as empty, and are judged against the floor that the nominal run of the same
corner printed (floor_low_dbc and floor_high_dbc, the larger of the even bins and half the solved
neighbour), recorded in the post script. A nominal run is judged as before. In the settled second
window, where an untapered DFT is clean, the solved and untapered products of the first MGTR's
samples agreed within 0.05 dB in five samples and within 0.6 dB in the two whose fifth-order
products break the empty-bin assumption.

``signoff sim signoff/qmix.toml twotone --schematic --corner tt --samples 8`` on commit dd5c789,
the redrawn MGTR on the first bias block, refuses all eight samples. At −25 dBm a tone the products
stand between 2.7 dB under and 19.2 dB over the nominal floor of −103.3 dBc, which is the bias still
settling beside the product bins, not a numerical floor. The figure at −15 dBm alone, referred to
−15 dBm, and the IM5 products (100 kHz and 1.1 MHz, untapered in the second window) were read from
the same records by studies/twotone_levels/read.py. They are below, against the first MGTR's
two-level figures on the same seeds, on commit 0b87291. Every column is the first bias block's.

======  ===================  ===============================  ==================
sample  first MGTR (dBm)     first bias block, −15 dBm alone  IM5 under IM3 (dB)
======  ===================  ===============================  ==================
1       13.34                19.86                            20.9
2       13.58                21.50                            30.7
3       14.77                23.67                            4.7
4       16.56                18.22                            31.9
5       14.64                10.33                            7.4
6       14.77                26.08                            8.2
7       14.43                17.58                            23.8
8       refused, 4.11 dB/dB  7.43                             8.6
======  ===================  ===============================  ==================

Sample 8 stays under the +8 dBm of iip3_stretch, and in five samples the fifth-order products
stand within 25 dB of IM3 at −15 dBm, so a single level would not measure third order there.
The cause was traced on the first MGTR's sample 8 with copies of its deck, one change each: with
VGM, VAUX and VLOCM held by sources at their nominal values the two-level figure came back to
14.37 dBm with slopes of 3.01 to 3.02, with VLOCM alone held it reached 12.25 dBm, and with M3's
gates on VSS it stayed at 12.61 dBm. That sample's bias block puts VLOCM 71 mV and VGM 22 mV above
nominal and draws 2.73 mA, and the IF tone's third harmonic rises from −66 to −50 dBc, so the
distortion comes from the switches' headroom under the bias block's mismatch. On the second bias
block the samples with the highest reference current fail the +2 dBm of iip3 under mismatch, their
switches saturating (miss:iip3_mismatch, miss:bias_reference_sigma).

The one-level rule was tried on the CI corners of commit dd5c789 (the twotone records of
``.ci/run`` on a clean clone, read by studies/twotone_levels/read.py) and on the samples above.
With −15 dBm alone the figure differs from the two-level one by −0.09, +1.23 and +0.20 dB at tt,
ss_cold and ff_hot, and the IM5 products stand only 19 and 29 dB under IM3 at tt and ss_cold. The
rule needs agreement within 0.2 dB at every corner and sample, so the bench keeps two levels.

Second-order intercept
^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml iip2 --schematic`` runs benches/iip2.sp over the specification's
eight fixed-seed mismatch samples at tt, with tones of −15 dBm each at 915.5 and 917.5 MHz. The IF
tones fall at 500 kHz and 2.5 MHz and IM2 at 2 MHz, and the window of 2 us holds whole periods of
all of them. iip2_dbm is Pin + Pfund − Pim2, the lower of I and Q.

The 2 MHz bin lies next to the 2.5 MHz tone, so a Hann taper would add half of that tone to it, and
the window is plain. The bias settling through it then leaks the tone into the IM2 bin. With the
window from 0.5 us, as in the conversion bench, a nominal run at tt read −68 dBc there and the
samples moved by up to 6.5 dB against a window from 1.5 us, in runs of a 3.5 us record. From 1.0 us they moved by 1.6 dB or less,
and the window starts there. A nominal run carries no differential IM2, so its 2 MHz bin is the
numerical floor. ``signoff sim signoff/qmix.toml iip2 --schematic --samples 0`` gives it at each
CI corner, and every run ends with the error that both products lie under the floor.

=======  =====================================
corner   nominal 2 MHz bin, higher of I and Q
=======  =====================================
tt       −96.0 dBc
ss_cold  −72.9 dBc
ff_hot   −115.2 dBc
=======  =====================================

The post script takes a product as measured only 10 dB above its corner's floor. A path under it
bounds its own IIP2 from below by more than any measured path can reach, so the lower measured
path is the figure.

======  ===========  ===========  ========
sample  iip2_i_dbm   iip2_q_dbm   iip2_dbm
======  ===========  ===========  ========
1       66.37        65.44        65.44
2       49.81        44.81        44.81
3       53.12        under floor  53.12
4       54.14        54.82        54.14
5       57.02        63.15        57.02
6       56.60        57.94        56.60
7       56.57        53.59        53.59
8       68.11        61.69        61.69
======  ===========  ===========  ========

The stretch row iip2 (45 dBm in every sample) is missed by sample 2 at 44.81 dBm. A stretch row
gates nothing and may not stand on signoff/pending, so the miss shows only in signoff's note on it,
which CI prints with the spec check.

The same records give the IIP3 under mismatch from the products at 1.5 and 4.5 MHz, by the same
arithmetic as the twotone bench at a single level. Without mismatch this deck gives 12.81 dBm at
tt (against 14.61 dBm for the twotone bench's 200 kHz spacing). The eight samples give 11.69,
12.21, 12.51, 14.10, 12.63, 10.68, 12.85 and 5.90 dBm, the lowest over I, Q and both products.
Sample 8 loses 6.9 dB, stays over the +2 dBm of iip3 and falls under the +8 dBm of its stretch
row. The iip3 row is judged without mismatch, so this is listed as miss:iip3_mismatch. Its cause
was not traced.

Compression
^^^^^^^^^^^

``signoff sim signoff/qmix.toml compression --schematic`` runs benches/compression.sp, one tone at
917 MHz (a 2 MHz IF) stepped through −30, −10, −6, −4, −2, 0 and +2 dBm in one transient. The first
level is measured from 0.5 to 1.0 us, and every later one over 0.5 us from 0.15 us after its step.
Each step falls on a whole or half RF period, because a delayed sin source holds its value at the
delay until then, and there that value is zero. The gain at each level is the IF tone over the RF
tone at the pins, and p1db_dbm is the pin power at which the lower of I and Q has fallen 1 dB from
its gain at −30 dBm, on straight lines between levels. The pin power is taken over 458 whole RF
periods from the start of each window.

=======  ===========  ==========  ==========  ========
corner   cg_first_db  p1db_i_dbm  p1db_q_dbm  p1db_dbm
=======  ===========  ==========  ==========  ========
tt       7.28         −1.29       −1.29       −1.29
ss_cold  7.49         −2.17       −2.15       −2.17
ff_hot   6.91         −0.32       −0.32       −0.32
=======  ===========  ==========  ==========  ========

The stretch row p1db (−5 dBm) is met with 2.8 dB to spare at ss_cold. The gain at −30 dBm agrees
with the conversion bench's at 500 kHz within 0.04 dB. The gain holds within 0.1 dB up to −6 dBm
and then falls fast (at tt −0.19 dB at −4 dBm, −0.68 dB at −2 dBm, −1.56 dB at 0 dBm, from a first
run of the bench with finer levels), so the compression is the IF swing meeting the switches'
headroom, not the third-order term, which would put P-1dB 9.6 dB under the IIP3, near +5 dBm. The
two-tone levels of −25 and −15 dBm a tone lie 12 dB or more under P-1dB.

Gilbert comparison
^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml gilbert --schematic`` runs benches/gilbert.sp, which holds qmix and
gilbert_ref side by side. Each mixer has its own VDD source and its own copy of the conversion
bench's RF drive, LO drive and IF load. The copies are instances of one subcircuit whose body
includes benches/rf_drive.sp and benches/lo_and_if.sp. The tone and window are those of the
conversion bench, and the step is 1/16 of the LO period (Run cost). cg_advantage_db is the lower of
the I and Q gains of qmix less the lower of those of gilbert_ref. The analysis compares the two at
equal current, so the post script refuses a run whose supply currents differ by more than 2 % of
the lower one.

=======  ==========  =============  ===========  ==============  ===============
corner   qmix_cg_db  gilbert_cg_db  qmix_idd_ma  gilbert_idd_ma  cg_advantage_db
=======  ==========  =============  ===========  ==============  ===============
tt       7.281       4.447          2.2397       2.2379          2.833
ss_cold  7.470       4.591          1.8097       1.8070          2.879
ff_hot   6.916       4.123          2.7472       2.7451          2.793
=======  ==========  =============  ===========  ==============  ===============

The stretch row gilbert_advantage (2.5 to 3.5 dB) is met at the three corners, with 0.29 dB to spare
at ff_hot, and the supply currents agree within 0.16 %. The same bench at the conversion bench's
1/24 of the LO period gave 2.839, 2.892 and 2.797 dB, and its qmix columns then agreed with the
conversion bench at tt on the same commit
(``signoff sim signoff/qmix.toml conversion --schematic --corner tt``) within 4e-5 dB and 3e-6 mA,
and with its table above at ss_cold and ff_hot in every digit printed, so each copy of the
subcircuit drives its mixer as the conversion bench does. At 1/16 the qmix gains lie 0.001 to
0.009 dB over the conversion bench's, and the advantage 0.004 to 0.013 dB under its value at 1/24.
The analysis below was made at 1/24. The I path of gilbert_ref lies 0.009 to 0.02 dB under its Q
path.

gilbert_ref's replica first had one npn13G2 of Nx = 1 on each of BIP and BIN. A Gilbert side
conducts through one switch of eight emitter units at half the current of a qmix side, so that
replica ran at 4/3 of its cores' emitter density, where qmix's runs at 2/3. Its drain then sat below
the cores' drains instead of above them, and VGM set more current in the cores. The same command at
commit 712c92b, before the change, gave gilbert_ref 1.49, 1.11 and 1.74 % more supply current than
qmix at tt, ss_cold and ff_hot, and an advantage of 2.75, 2.82 and 2.70 dB. The replica now has two
npn13G2 of Nx = 1 on each base, the four devices of qmix's replica, so both replicas run at 2/3 of
their cores' density. That brought the currents together and raised the advantage by 0.07 to
0.10 dB. The transconductor, loads, switches and bias block were not changed.

With ideal switches the analysis gives sqrt(2), or 3.01 dB (``switching.gain_ratio()``, after
section 2.1 of *Analysis and Design of a Quadrature Down-Conversion Mixer for UHF RFID Readers*),
because the quad's fundamental is sqrt(2)/pi against the pair's 2/pi and the shared transconductor
has twice the transconductance of each Gilbert cell's. The paper reports 2.8 dB in simulation
(Table 1). The bench lies 0.12 to 0.21 dB under 3.01 dB. The table below takes that apart, one cause
a column, each from the computation or run described after it. All figures are in dB.

=======  =====  ===============  ============  ==============  =========  =====
corner   ideal  exponential law  device curve  ideal gm stage  M1 gates   pins
=======  =====  ===============  ============  ==============  =========  =====
tt       3.010  2.943            2.930         2.911           2.826      2.839
ss_cold  3.010  2.971            2.963         2.948           2.881      2.892
ff_hot   3.010  2.911            2.892         2.868           2.782      2.797
=======  =====  ===============  ============  ==============  =========  =====

Exponential law. The base nets carry 194.3 mV of LO in qmix and 194.0 mV in gilbert_ref at every
corner (the 915 MHz tone of v(xqmix.bip) and v(xgilbert.xcore.bip), which the deck writes). With the
analysis's ratio A/VT, VT = kT/q at the corner's temperature (7.51, 9.67 and 6.29 for qmix, 7.50,
9.66 and 6.28 for gilbert_ref), ``switching.quad(ratio)[0]`` falls 0.13, 0.08 and 0.19 dB under
sqrt(2)/pi and ``switching.pair(ratio)`` 0.07, 0.04 and 0.09 dB under 2/pi. The column is 20 log10
of twice the first over the second. The quad loses more to a finite LO because two switches that
hand over are driven 90 degrees apart, so their base difference crosses zero with a slope of
sqrt(2) A, against 2 A in the pair. The analysis's own 0.19 V on the bases gives the same column
within 0.006 dB.

Device curve. A DC sweep of one npn13G2 of Nx = 2 at Vcb = 0, with the corner's HBT library and
temperature (ngspice outside signoff, the deck not kept), gives its emitter current against Vbe with
its emitter and base resistance. Dividing each side's current (M1 and M3 of the bias_op table above)
among its switches by that curve in place of the exponential law costs another 0.009 to 0.018 dB. A
conducting switch of qmix carries a whole side current, twice that of a Gilbert switch, so its ohmic
drop widens its hand-over more.

Ideal gm stage. Copies of the decks with M1 and M3 of both mixers replaced by a DC current source at
the bias_op side current and a voltage-controlled current source on the RF pins (10 mS a side in
qmix, 5 mS in each Gilbert side), run through ngspice outside signoff, give the switching stages
alone at 915 MHz. They lie 0.015 to 0.024 dB under the device curve, which leaves out stored charge
and a Vcb other than zero. The runs do not separate the two.

M1 gates. The bench's advantage with each mixer's gain referred to the 915.5 MHz differential
amplitude between its M1 gates instead of its pins (G1P and G1N, written by copies of the decks)
lies 0.07 to 0.09 dB under the ideal gm stage. That part belongs to M1 and M3 under the switches.
Their drains ride the common emitters, which follow the highest base. In a Gilbert cell that swings
over the whole LO amplitude at twice the LO frequency, and in qmix over 29 % of it at four times, so
the two transconductors work at different drain waveforms at equal mean current. Copies of the decks
with the LO at 91.5 MHz and the RF at 92 MHz (step 455.3 ps) give 2.828, 2.881 and 2.791 dB referred
to the M1 gates, within 0.01 dB of 915 MHz, so this part does not come from the capacitance at the
drains. The runs do not separate it further.

Pins. gilbert_ref's M1 gates see 0.011 to 0.015 dB less of the pin voltage than qmix's at 915 MHz
(0.9644 against 0.9658 at tt), which gives that much back to the advantage at the pins. At 92 MHz
the difference grows to 0.098 dB at tt, because the half-area coupling capacitors on the same
20 kohm gate resistors put gilbert_ref's high-pass corner at 16 MHz against qmix's 8 MHz. Those two
high passes alone differ by 0.096 dB at 92 MHz.

The IF load is common to both mixers and divides out. A copy of the tt deck with the 10 kohm
differential loads raised to 100 kohm raised both gains by 1.18 dB and moved the advantage by
0.0004 dB.

Noise figure
^^^^^^^^^^^^

``signoff sim signoff/qmix.toml noise --schematic`` runs benches/noise.sp. ngspice's transient
carries no device noise, so the deck adds each noise that matters as a current source driven by
unit white noise. These sources belong to the bench, not to the block.

=====================  ===============================================  ==================================
group                  sources                                          density
=====================  ===============================================  ==================================
source                 each 50 ohm leg of the source, the termination   4kT/R, the source legs at 290 K
gm                     drain of M1 and M3, each side                    sid of PSP at the operating point
load                   the four rppd loads                              4kT/R, R the r_ac of r3_cmc
bias                   the 20 kohm rhigh of the M1, M3 and LO bases     4kT/R, R the r_ac of r3_cmc
switch                 collector and base of each of the eight          2q Ic and 2q Ic/β
                       switches
=====================  ===============================================  ==================================

A switch's collector current is taken as its quad's emitter current times its share of the four
base voltages, exp(Vb/VT) over the sum of the four. The switches of a quad share their emitter, so
the share needs no saturation current. The emitter current of each quad and its β are the sums of
ic and ib over its sixteen devices at the operating point. The resistances, sid, emitter currents
and β are read at the operating point of each case and set into the deck with ``alter``. The
source legs are held at the 290 K of the noise figure's definition, and every other source at the
corner's temperature.

The unit noise is made as trnoise makes it, Gaussian samples at a fixed step joined by straight
lines, with a one-sided density of 1 V²/Hz shaped by sinc⁴(f·step). The deck draws the samples
with sgauss under the seed that signoff sets, writes them to files and reads them with filesource.
The specification's row names trnoise, but trnoise was not used for two reasons. Three runs of one
deck with ``.option seed=1`` gave three different trnoise records, so ngspice 45 does not repeat
it. trnoise also sets a breakpoint at every sample, after which ngspice cuts its step tenfold, and
a 1 us run of the mixer at tt with 27 such sources at 1/24 of the LO period took 167 s against 31 s
without them (ngspice outside signoff, decks not kept). The files cost no breakpoint.

=============  ================  ===================  =================================================
case           step of the       white to             shaping at the frequencies that matter
               unit noise
=============  ================  ===================  =================================================
static         4 ns              125 MHz              0.05 dB at 10 MHz, which the post script removes
running        68.306 ps, 1/16   7.3 GHz              0.11 dB at 916 MHz, 1.0 dB at 2.75 GHz (3 LO)
               of the LO period
=============  ================  ===================  =================================================

Static case
"""""""""""

With frozen = 1 the LO sources are zero and the three other base nets are pulled down by 20 uA
through their 20 kohm, 0.26 V at ff_hot and more elsewhere, so that the LOIP switch of each quad
conducts. Both quads then work as a cascode amplifier at baseband into the I output. A ``.noise``
run gives each group's output density at 0.5 to 10 MHz in steps of 0.5 MHz, from the generators
that the sources stand for: the thermal noise of the source resistors, idid and ididedge of PSP,
the body and end thermal noise of r3_cmc, and ic and ib of VBIC. Five transients of 32 us, each
with one group on, give the same densities from sixteen segments of 2 us on the same bins. The
post script stops the run with an error when a group's sum over the twenty bins lies more than
1 dB from that of ``.noise``. Sixteen segments and twenty bins give about 0.24 dB of scatter.

=======  ======  ======  ======  ======  ======
corner   source  gm      load    bias    switch
=======  ======  ======  ======  ======  ======
tt       +0.08   −0.09   −0.11   +0.06   +0.37
ss_cold  +0.64   −0.12   −0.10   +0.04   +0.80
ff_hot   −0.25   −0.04   −0.11   +0.10   −0.33
=======  ======  ======  ======  ======  ======

The figures are the bench's static_*_db, the transient over ``.noise`` in dB. At tt the bias group
alone makes 89 % of the static output at 1 MHz, because at baseband the 20 kohm gate resistors drive
the M1 gates through no coupling capacitor.

The gm, load and bias groups agree within 0.12 dB at the three corners, and the source group,
which the coupling capacitors hold under 0.1 % of the static output, within 0.64 dB. The switch
group, under 1 % of the static output, moves with the corner. In a run at ss_cold with
the collector and base sources on apart (ngspice outside signoff, deck not kept), the collector
part lay 0.79 dB over ``.noise`` and the base part 1.32 dB under. VBIC's ``.noise`` puts the
collector shot noise on its transport current and the base shot noise on its intrinsic base
current, both between its inner nodes, while the bench uses the terminal currents and terminals.
A fully conducting switch also suppresses its own collector noise through the high drain
impedance of M1, so that part is small and sensitive. The group still holds the 1 dB. With a pull
of 12 uA the off switches at ff_hot carried enough current to take the group 0.96 dB under
``.noise``, because the on switch's ohmic drop is not in the share, so the pull is 20 uA.

In the static case the five groups make up 91 % of ``.noise``'s output at 1 MHz at tt. Most of the
rest is the flicker noise of M1, which the switches move away from the IF when the LO runs.

Running case
""""""""""""

With frozen = 0 the LO runs and every group is on. Two tones of −60 dBm, at 916 MHz (upper
sideband, IF 1 MHz) and 909.5 MHz (lower sideband, IF 5.5 MHz), give the gains from the source's
EMF. The record settles for 0.3 us and then holds two segments of 2 us, on whose bins all tones and
the LO fall. S_out is the mean density of the I output over the bins from 1.5 to 8.5 MHz besides
5.5 MHz, 28 bins in all. The 0.5 MHz bin is left out because the bias still drifts through it.
Every source is white and the IF pole lies near 60 MHz, so the noise figure is flat over the band.
nf_ssb_db is 10 log10(S_out / (A² 4kT0·100 ohm)) with A the magnitude of the upper-sideband gain and T0 290 K,
and nf_dsb_db takes A_usb² + A_lsb² in place of A².

=======  =========  ===========  =========  ===========  ===============
corner   nf_ssb_db  nf_ssb_q_db  nf_dsb_db  gain_usb_db  load_flicker_db
=======  =========  ===========  =========  ===========  ===============
tt       16.91      17.00        13.88      1.32         0.09
ss_cold  16.11      15.94        13.09      1.52         0.08
ff_hot   17.70      17.86        14.67      0.95         0.10
=======  =========  ===========  =========  ===========  ===============

gain_usb_db is the voltage gain from the source's EMF, about 6 dB under the conversion bench's gain
at the pins, and the lower sideband's gain lies within 0.07 dB of it. Each run took 164, 237 and
162 s of one core at tt, ss_cold and ff_hot (file times of ``signoff sim``, three runs at a time).

load_flicker_db is what the loads' flicker noise at 1 MHz would add to nf_ssb_db. It comes from
a ``.noise`` run at the running case's operating point, and the deck's sources leave it out.

The stretch row nf_ssb (18 dB or less) is met at the three CI corners. The 28 bins of the bench
give about 0.8 dB of scatter, so the same deck with its record and unit noise lengthened to 20 us,
ten segments, was run at each corner through ngspice outside signoff (copies not kept), which gives
each figure to about 0.37 dB.

=======  =============  =============  ===========================
corner   20 us, I (dB)  20 us, Q (dB)  first two segments, I and Q
=======  =============  =============  ===========================
tt       16.71          17.07          15.33, 18.46
ss_cold  15.77          14.84          15.45, 15.52
ff_hot   17.62          16.54          17.39, 16.84
=======  =============  =============  ===========================

The row holds at every corner with little room. At ff_hot the bench gives 17.70 dB, 0.30 dB under
the limit, and the long run 17.62 dB at the I output, so the room is about the scatter of the long
runs. The tt run at 1/24 of the LO period in place of 1/16 gave 16.99 and 16.28 dB, so the coarser
step moves nothing that this scatter can show. The two tt runs and the group runs below were made
before the deck's control section became one loop over the two cases, so they draw a different
noise record from the bench's.

Five runs at tt with one group on each (10 us, five segments, ngspice outside signoff) split the
output.

=========  ===============  ===============
group      share at I       share at Q
=========  ===============  ===============
gm         48.8 %           49.6 %
load       22.6 %           17.6 %
switch     18.4 %           22.8 %
source     9.7 %            9.4 %
bias       0.5 %            0.6 %
=========  ===============  ===============

Their sum gives 16.85 and 16.68 dB, within the scatter of the run with all groups on. M1 and M3
under the switches make half the noise, and the loads and the switches most of the rest. The source
group gives 6.78 dB over A² 4kT0·100 ohm at the I output, because it holds the termination, whose
noise reaches the pins as the source's does. A sixth run, with the source alone and the termination
noiseless, gives 3.32 dB (3.02 dB at Q), so the source's noise reaches the IF through its two
sidebands, and the LO's harmonics fold at most 0.3 dB more into it. The DSB figure from that
source-only run, the sum of the five groups over the source's own part, is 13.57 dB at I and
13.65 dB at Q, 3.32 and 3.02 dB under the SSB figure of the same runs. The bench's nf_dsb_db counts
the two sidebands from the tones and so lies 3.0 dB under nf_ssb_db.

Not modelled: the thermal noise of the switches' base, emitter and collector resistances, the
noise of the bias block on VGM, VAUX and VLOCM, the induced gate noise of M1 and M3, and all
flicker noise besides the loads' figure above. Those cannot be injected without the devices' inner
nodes or were not sized here.

Run cost
--------

CI runs ``.ci/run`` on two cores and must finish within 60 minutes. Nearly all of that time is the
spec check of ``signoff run signoff/qmix.toml``, which simulates the whole mixer once for each
corner and sample of every row. In a conversion run at tt, 98 of the 118 seconds went to loading
the matrix (the VBIC and PSP device evaluations), 12 to factoring it and 3 to solving it, by
ngspice's ``rusage all`` at the end of a copy of the ff1196b deck run on one core outside
signoff. Every run of the study below took exactly its transient over the maximum step in time
points, with no rejected point, so the maximum step fixes the number of points and the cost
follows the points times the Newton iterations at each.

Cost of each run
^^^^^^^^^^^^^^^^

``.ci/run`` was run on clean clones held to two cores (``taskset -c 0,1 bash .ci/run``, empty
HOME), before the changes below at commit ff1196b and after them at commit 2a2ed3a, with nothing
else running on the machine. The whole run took 36 min 13 s before (67.9 CPU-minutes of user
time) and 22 min 21 s after (42.2 CPU-minutes). The spec check took 2,072 s and 1,253 s of it.

signoff runs two bench runs at a time on the two cores, so each has a core of its own. The
seconds below run from the writing of each run's deck to the end of its post script, from the
file times in build/signoff/qmix/spec. Their sum with DRC and pytest exceeds the run's user and
system time by 2 to 3 %, because DRC runs beside the spec check and the runs that share a core
with it count its time too. Timings on this machine also spread from run to run: the 40
imbalance samples, which differ only in their seed, took 55 to 88 s each before and 39 to 51 s
after. The iteration counts of the study below repeat exactly, so they measure each change.

===============  ================  ==========  =========
run              corner            before (s)  after (s)
===============  ================  ==========  =========
conversion       tt                117         94
conversion       ss_cold           200         111
conversion       ff_hot            105         84
imbalance        tt                70          41
imbalance        ss_cold           129         54
imbalance        ff_hot            72          40
imbalance        40 samples at tt  2,609       1,713
wake             tt                197         92
wake             ss_cold           241         122
wake             ff_hot            232         97
powerdown        tt                13          7
powerdown        ss_cold           8           7
powerdown        ff_hot            8           7
every bench run                    4,002       2,469
===============  ================  ==========  =========

The imbalance samples, one run each at tt:

======  ======  =====  ======  ======  =====  ======  ======  =====  ======  ======  =====
sample  before  after  sample  before  after  sample  before  after  sample  before  after
======  ======  =====  ======  ======  =====  ======  ======  =====  ======  ======  =====
1       57      44     11      67      41     21      57      51     31      63      39
2       57      41     12      63      42     22      55      46     32      65      40
3       59      44     13      64      48     23      57      44     33      60      41
4       57      42     14      59      48     24      62      44     34      72      40
5       68      43     15      62      44     25      65      41     35      79      43
6       72      43     16      63      43     26      82      43     36      76      45
7       58      41     17      59      43     27      77      40     37      76      46
8       62      41     18      59      45     28      64      41     38      88      44
9       72      40     19      62      44     29      58      39     39      81      42
10      65      40     20      58      46     30      61      40     40      71      41
======  ======  =====  ======  ======  =====  ======  ======  =====  ======  ======  =====

The other checks took, in signoff's own count, 116 s and 94 s of DRC (switch_quad), 1 s of LVS
and 1 s of extraction, and pytest 77 s and 66 s. qmix has no layout yet, so LVS and extraction
have only switch_quad to do.

The two-tone, IIP2 and compression benches came after these runs. ``.ci/run`` on a clean clone of
commit 50d1dcb, held to two cores with an empty HOME and nothing else running on those cores, took
50 min 27 s, of which the spec check took 2,931 s, DRC 88 s and pytest 76 s. Its bench runs, from
the file times as above:

===========  ========================  ===
bench        runs                      s
===========  ========================  ===
conversion   tt, ss_cold, ff_hot       88, 101, 77
twotone      tt, ss_cold, ff_hot       636, 834, 633
compression  tt, ss_cold, ff_hot       181, 257, 187
iip2         8 samples at tt           90 to 123, 800 in all
imbalance    tt, ss_cold, ff_hot       39, 51, 39
imbalance    40 samples at tt          1,596 in all
wake         tt, ss_cold, ff_hot       85, 107, 87
powerdown    tt, ss_cold, ff_hot       7 each
every run                              5,817
===========  ========================  ===

The spec check now takes 97 CPU-minutes, and CI has about 9 minutes to spare. The twotone bench is
36 % of it, because its two 10 us windows follow from the 100 kHz tone spacing of the iip3 row. At
1/20 of the LO period the twotone run at tt took 17 % less time, but the floor bins rose past a
tenth of the IM3 products and the post script refused the run, so the bench keeps 1/24.

The gilbert and noise benches came after that run. ``.ci/run`` on a clean clone of commit 376428e,
held to two cores with an empty HOME and nothing else running, took 58 min 46 s (3,526 s), of which
the spec check took 3,508 s and DRC 17 s. ``make test`` now runs pytest beside the spec check, where
it took 181 s, and the conversion runs beside it ran slower. The bench runs, from the file times as
above:

===========  ========================  ===
bench        runs                      s
===========  ========================  ===
conversion   tt, ss_cold, ff_hot       131, 151, 91
gilbert      tt, ss_cold, ff_hot       150, 195, 135
noise        tt, ss_cold, ff_hot       170, 251, 171
twotone      tt, ss_cold, ff_hot       648, 840, 662
compression  tt, ss_cold, ff_hot       151, 210, 153
iip2         8 samples at tt           760 in all
imbalance    tt, ss_cold, ff_hot       39, 51, 39
imbalance    40 samples at tt          1,644 in all
wake         tt, ss_cold, ff_hot       88, 110, 93
powerdown    tt, ss_cold, ff_hot       7, 8, 7
every run                              6,955
===========  ========================  ===

The same command on commit 1f0cf2e, with the gilbert bench at 1/24 of the LO period and pytest
before the spec check, took 59 min 2 s, the gilbert runs 587 s in all. A third run, on commit b08f8e3, took 63 min 30 s
(3,810 s, the twotone runs 2,461 s against 2,150 s), past the hour, so the spread from run to run is
larger than the margin and a saving must come before anything else is added. The gilbert bench runs at 1/16 of
the LO period, which moved its advantage by 0.013 dB or less (Gilbert comparison). At 1/12 it
moved by 0.08 to 0.11 dB (``signoff sim signoff/qmix.toml gilbert --schematic``) and was not taken.
The noise bench's static transients at 16 us with forty bins to 20 MHz took the gm group to
−0.78 to −0.86 dB and the switch group at ss_cold to +0.93 dB, against the 1 dB of the check, and
were not taken.

The transconductor check and the present MGTR came after that run. ``.ci/run`` on a clean clone of
commit dd5c789, held to two cores with an empty HOME, took 69 min 31 s (4,171 s). For its first
45 minutes the gm_iip3 crossings and samples and the twotone samples of this change ran on the
machine's six other cores, so the time may be high. The spec check took 3,741 s, DRC 264 s, pytest
359 s beside it, and the fault mgtr_aux_removed 404 s for ``make gm-check`` on a clean and on a
patched copy, six gm_iip3 runs. ``make gm-check`` itself ran beside the spec check. The bench runs,
from the file times as above:

===========  ========================  ===
bench        runs                      s
===========  ========================  ===
conversion   tt, ss_cold, ff_hot       253, 274, 196
gm_iip3      tt, ss_cold, ff_hot       286, 368, 173
twotone      tt, ss_cold, ff_hot       802, 926, 677
compression  tt, ss_cold, ff_hot       142, 192, 148
iip2         8 samples at tt           687 in all
imbalance    tt, ss_cold, ff_hot       42, 56, 43
imbalance    40 samples at tt          1,596 in all
wake         tt, ss_cold, ff_hot       88, 116, 86
powerdown    tt, ss_cold, ff_hot       7 each
gilbert      tt, ss_cold, ff_hot       153, 197, 149
noise        tt, ss_cold, ff_hot       163, 225, 167
===========  ========================  ===

The conversion and gm_iip3 runs shared the two cores with pytest and with each other at the start,
so they took about twice their time alone. The bias block has eight MOS instances fewer than
before (the M3 copy, its two current sources and its five-transistor amplifier) and the replica
one, which has not been measured apart. CI is past its hour (miss:ci_time).

``.ci/run`` on a clean clone of commit 18f120b (the drain clamps and the wake bench's 4 us record),
held to two cores with an empty HOME, took 4,175 s: the spec check 3,696 s, DRC 234 s, the fault
450 s, and pytest 385 s beside them. The crossings run held the other six cores for its first
52 minutes. Its wake runs took 99, 123 and 102 s at tt, ss_cold and ff_hot (file times).

The runs of the second bias block were made on the eight cores of this machine, several at a
time, so their seconds are wall time from the deck's writing to the end of its post script
(file times, as above) with up to thirteen runs sharing eight cores, and overstate the CPU time
by up to 1.6 times. Only the spec check's user time and the studies' CPU times are CPU time.

===================================  ========================================  ===========
run                                  command                                   s
===================================  ========================================  ===========
spec check, CI corners               ``signoff run signoff/qmix.toml --only    6,838 user
                                     spec``                                    
bias_op, ten corners                 bias_op on qmix_crossings.toml            752 wall
bias_op, 20 samples at tt            ``--samples 20 --corner tt``              1,078 wall
conversion, 10 samples at ff_hot,    ``--samples 10 --corner`` ff_hot,         4,399 wall
ss_cold, ss_low_passives             ss_cold, ss_low_passives
conversion, 10 samples at ff_hot     the same at ff_hot alone, 2 pF alone on   1,526 wall
(before the VLOCM zero)              the pass gate                             
conversion without num_threads=1     ``signoff sim signoff/qmix.toml           542 wall
                                     conversion``                              
gm_iip3, CI corners                  ``make gm-check``'s two commands          618 wall
op of qmix, 600 seeds, drawn cells   studies/op_convergence                    271 CPU
op of qmix, 600 seeds, three         studies/op_convergence                    278, 358,
earlier cells of the second block                                              499 CPU
op of qmix, 40 to 180 seeds, five    studies/op_convergence                    397 CPU
trials of nodesets and options                                                 
loops, three loops at ten corners    studies/bias_loops                        under 60
                                                                               wall
cost study, both blocks              studies/bias_cost, 8 runs                 144 CPU
crossings, every row at ten corners  ``signoff run`` on                        18,368 user
(commit 18f120b)                     signoff/qmix_crossings.toml, ``--only     
                                     spec -j 6``                               
wake, 4 us record, ten corners       in the crossings run                      97 to 137
                                                                               wall each
wake, 4 us record, before the        ``--corner`` ff_cold_high, ff_hot,        566 wall
clamps                               ss_cold, tt
wake and powerdown with the clamps   ``--corner ff_cold_high,ff_hot``          281 and 15
                                                                               wall
wake probes at ff_cold_high, before  ngspice outside signoff, two decks        161, 170
the clamps, pulls as drawn and                                                 wall
reversed                                                                       
===================================  ========================================  ===========

Cheaper runs
^^^^^^^^^^^^

Each change was run on copies of the decks that signoff wrote at ff1196b (``.ci/run`` on a clean
clone), with only the ``tran`` line or the solver option changed, through ngspice outside signoff
on one core each, up to six at a time. The copies are not kept. The benches' post scripts read
their waveforms, with the window constants changed where the window was. A change was taken only
where every figure moved by less than 0.01 dB of gain, amplitude imbalance or final gain,
0.05 degrees of phase, 2 % of wake time, 2 mV of Vce, drain voltage or Vbc, and 0.5 % of a
current, at the three CI corners and, for the imbalance bench, at each of the 40 mismatch
samples. The iterations are the Newton iterations of the transient against the same run at 1/32
of the LO period.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 38 8 6

   * - change
     - bench
     - runs
     - largest move
     - iterations
     - taken
   * - KLU in place of Sparse 1.3
     - conversion
     - three corners
     - 3e-5 dB, 0.001 % of current
     - 1.00
     - yes
   * - KLU in place of Sparse 1.3
     - bias_op
     - ten corners
     - none in the five digits printed
     - not counted
     - yes
   * - step 1/24 of the LO period (45.53 ps)
     - conversion
     - three corners
     - 0.0005 dB of gain, 0.60 mV of Vbc, 0.48 mV of drain at ss_cold
     - 0.79 to 0.82
     - yes
   * - step 1/20 (54.64 ps)
     - conversion
     - three corners
     - 0.0011 dB, 0.50 mV of Vbc at ss_cold
     - 0.71 to 0.73
     - no, see imbalance
   * - step 1/16 (68.3 ps)
     - conversion
     - three corners
     - 0.0149 dB of Q gain and 3.2 mV of drain at ss_cold
     - 0.60 to 0.67
     - no
   * - step 1/12 (91.1 ps)
     - conversion
     - tt
     - 0.0206 dB of I gain
     - 0.51
     - no
   * - settling 0.3 us in place of 0.5 us
     - conversion
     - tt
     - 0.0104 dB of Q gain, 3.8 mV of Vbc, 0.12 % of current
     - 0.92
     - no
   * - step 1/24
     - imbalance
     - three corners, 40 samples
     - 0.0143 degrees at ss_cold, 0.0015 dB and 0.0047 degrees over the samples
     - 0.79 to 0.81
     - yes
   * - step 1/20
     - imbalance
     - ss_cold, 40 samples
     - 0.0135 dB and 0.100 degrees, four samples past 0.01 dB and six past 0.05 degrees
     - 0.73 at ss_cold
     - no
   * - one IF period (0.3 to 0.8 us) in place of two, at 1/24
     - imbalance
     - three corners
     - 0.053 degrees and 0.0096 dB at ss_cold
     - 0.49 to 0.50
     - no
   * - settling 0.15 us and one IF period, at 1/24
     - imbalance
     - three corners
     - 0.32 degrees and 0.044 dB at ss_cold
     - 0.40 to 0.41
     - no
   * - settling 0.2 us and two IF periods, at 1/24
     - imbalance
     - ss_cold
     - 0.042 dB
     - 0.73
     - no
   * - step 1/24, record of 3 us in place of 4 us
     - wake
     - three corners
     - 0.045 % of wake time, 0.0006 dB of final gain, no change of Vce
     - 0.56 in points
     - yes
   * - step 1/20, record of 3 us
     - wake
     - ss_cold
     - 0.25 % of wake time, 0.0009 dB
     - 0.47 in points
     - no, see imbalance
   * - reltol 2e-3 in place of 1e-3, at 1/24 with KLU
     - conversion, imbalance
     - conversion at three corners, imbalance at tt and ss_cold
     - 0.0008 dB of imbalance at tt, 0.015 degrees at ss_cold
     - 0.77 to 0.80
     - no, see the budget

At 1/20 of the LO period the conversion and wake figures stay within the bounds, but the
imbalance of mismatched samples does not, so every bench that moved takes 1/24. The
truncation-error control rejected no point at any step, so the step alone sets the number of
points.

The IF windows are whole periods of the IF, and the imbalance window also of the 915 MHz LO and
the 917 MHz RF. One IF period of 0.5 us holds 457.5 LO periods, and its amplitude and phase,
taken in the 1/32 run at ss_cold with windows starting every 0.1 us from 0.3 to 0.8 us, spread
over 0.037 dB and 0.22 degrees, so the two-period window stays. The settling before each window
stays as it was, because a shorter one moved the figures past the bounds (0.3 us for conversion,
0.2 us for imbalance).

The wake record ends at 3 us, and the final value is the mean over 2.5 to 3 us. A wake of up to
2.3 us after the PD edge is still found, so a mixer that wakes past the 2 us of wake_time still
gets a figure that fails the row, and one that has not settled by 2.5 us is refused as before
(tests/cases/wake/cases.toml, settles_past_the_limit and still_settling). The powerdown bench
keeps 1/32 of the LO period, because its three runs take 22 s in all, and so does bias_op, which
runs only with the crossings.

Before and after
^^^^^^^^^^^^^^^^

The figures of the spec check of the two ``.ci/run`` runs above, before (1/32 of the LO period,
the 4 us wake record, Sparse 1.3) and after (1/24, 3 us, KLU). Every figure moved by less than
its bound. The largest moves are 0.0005 dB of conversion gain and 0.6 mV of Vbc at ss_cold,
0.0008 dB of amplitude imbalance at tt and 0.014 degrees of phase at ss_cold, 0.05 % of wake time
and 0.0006 dB of final gain at ss_cold, and 0.001 % of a current.

=======  ======  =======  =======  ======  ========  =========  ========
corner   run     cg_i_db  cg_q_db  idd_ma  vd_min_v  vbc_max_v  icie_min
=======  ======  =======  =======  ======  ========  =========  ========
tt       before  7.2775   7.2800   2.2397  0.2988    0.3570     0.998753
         after   7.2775   7.2800   2.2397  0.2990    0.3572     0.998752
ss_cold  before  7.4608   7.4683   1.8097  0.2756    0.4791     0.998822
         after   7.4613   7.4688   1.8097  0.2761    0.4797     0.998821
ff_hot   before  6.9147   6.9150   2.7472  0.3236    0.2459     0.999051
         after   6.9146   6.9149   2.7472  0.3237    0.2456     0.999051
=======  ======  =======  =======  ======  ========  =========  ========

=======  ======  ============  ===============
corner   run     amplitude_db  phase_error_deg
=======  ======  ============  ===============
tt       before  −0.00684      −0.0293
         after   −0.00763      −0.0295
ss_cold  before  −0.01570      −0.0533
         after   −0.01514      −0.0675
ff_hot   before  −0.00148      −0.0083
         after   −0.00190      −0.0071
=======  ======  ============  ===============

=======  ======  =========  ===========  =========
corner   run     t_wake_us  final_cg_db  vce_max_v
=======  ======  =========  ===========  =========
tt       before  0.2971     7.2801       1.2007
         after   0.2970     7.2800       1.2007
ss_cold  before  0.7653     7.4536       1.0805
         after   0.7657     7.4530       1.0805
ff_hot   before  0.1587     6.9198       1.3212
         after   0.1587     6.9196       1.3212
=======  ======  =========  ===========  =========

The powerdown deck is unchanged, and KLU alone moved its current in the seventh digit.

=======  ======  =========
corner   run     ipd_ua
=======  ======  =========
tt       before  0.0032560
         after   0.0032559
ss_cold  before  0.0003143
         after   0.0003143
ff_hot   before  0.1241564
         after   0.1241563
=======  ======  =========

Over the 40 imbalance samples at tt, no sample's amplitude moved by more than 0.0015 dB nor its
phase by more than 0.0047 degrees, and mean ± 3 sigma moved by 0.001 dB and 0.004 degrees.

===============  ======  ================  ======  =====  ================
figure           run     range             mean    sigma  mean ± 3 sigma
===============  ======  ================  ======  =====  ================
amplitude_db     before  −0.189 to +0.123  +0.003  0.068  −0.201 to +0.206
                 after   −0.190 to +0.123  +0.002  0.068  −0.202 to +0.205
phase_error_deg  before  −0.115 to +0.021  −0.033  0.028  −0.118 to +0.051
                 after   −0.116 to +0.023  −0.033  0.029  −0.121 to +0.054
===============  ======  ================  ======  =====  ================

bench bias_op, which runs only with the crossings, has no change but KLU. It gave the same
figures to the five digits printed at all ten corners
(``signoff sim signoff/qmix_crossings.toml bias_op --schematic`` at ff1196b and at 2a2ed3a).

Budget for the rest of the plan
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The parts of the plan still to come are estimated below from the runs after the change. A
transient of the whole mixer costs 35, 44 and 33 s per simulated microsecond at tt, ss_cold and
ff_hot (the conversion runs), so 1.9 CPU-minutes per microsecond for the three corners. Where a
bench is not written, its length is the one the plan gives it. The extracted netlist is taken as
1.2 times the cost of the schematic, because Magic's capacitance-only extraction adds capacitors
to the nets and no nodes. That factor is assumed and must be measured when the layout lands.

.. list-table::
   :header-rows: 1
   :widths: 26 54 12

   * - part
     - runs
     - CPU-minutes
   * - spec check as it stands
     - measured at commit dd5c789 above, with the present MGTR (7,399 s of bench runs)
     - 123
   * - transconductor check
     - ``make gm-check``, three gm_iip3 runs (827 s at dd5c789)
     - 14
   * - fault mgtr_aux_removed
     - ``make gm-check`` on a clean and a patched copy, six gm_iip3 runs (404 s on two cores at
       dd5c789), on the schematic after the layout too
     - 13
   * - wake with the power-down edge
     - 1 us more at each corner
     - 2
   * - every bench on the extracted netlist
     - 0.2 times the 123 CPU-minutes above
     - 25
   * - faults that simulate, on the extracted netlist
     - npn_half_emitter and switch_half_area (iq_amplitude_corners, three imbalance runs, 2 each),
       wake_cap_tenfold and pd_pull_reversed (wake_time and hbt_vce, three wake runs with the edge,
       7 each) and startup_ungated (powerdown_current, 0.4), times 1.2
     - 22
   * - faults in the layout
     - load_short (lvs), guard_ring_deleted (the layout check) and spacing_cut (drc of the core),
       with the copy and build of all nine faults
     - 7
   * - drc, lvs and pex
     - ten cells. DRC of switch_quad took 88 to 116 s. gm_pair, load_array, lo_caps, if_caps,
       rf_caps and route_demo are taken at the same, qmix_core, qmix_bias and qmix at 3 minutes
       each, and LVS and extraction at half a minute a cell.
     - 25
   * - klayout-pex and the Verilog-A view
     - the second extraction, a conversion run at tt on it, and the model against the transistor
       level at tt
     - 5
   * - install, build and pytest
     - as now, with the tests still to come
     - 3
   * - total
     -
     - 239

The plan does not fit. 239 CPU-minutes are about 120 minutes on two cores, 60 minutes past the 60
that CI allows, and the spec check alone on the extracted netlist (148 CPU-minutes) is past the
120 CPU-minutes that two cores give in an hour. The largest parts are the twotone runs (40
CPU-minutes, 48 extracted), the 43 imbalance runs (29, 35 extracted) and the noise and gilbert
benches (9 and 8, 11 and 10 extracted), from the runs at dd5c789. The transconductor check and its
fault add 27 CPU-minutes, which replace the 35 that the fault would have cost on twotone. No other
change within the bounds of the study above was found that saves more than a few percent: a reltol of 2e-3 took 1 to 2 % fewer
iterations (conversion at the three corners, imbalance at tt and ss_cold, all within the bounds)
and was not taken, because the twotone figures move with the tolerance (the plan gives +13.7 dBm
at the default reltol and +14.9 dBm at 1e-5, at tt).

Not run
-------

* The noise bench ran at the three CI corners without mismatch. The 20 us runs at 1/16 and 1/24 of
  the LO period, the five runs with one group on and the source-only run ran at tt alone, through
  ngspice outside signoff on copies of the deck that are not kept. The split of the switch group
  into its collector and base parts ran at ss_cold alone. trnoise itself ran only in the 1 us cost
  probe and the seed test.
* The noise sources leave out the thermal noise of the switches' resistances, the bias block's
  noise, the induced gate noise of M1 and M3 and all flicker noise but the loads'.
* The gilbert bench ran at the three CI corners without mismatch. The runs that take its advantage
  apart ran through ngspice outside signoff on copies that are not kept: the npn13G2 sweep, the
  91.5 MHz LO, the M1 gates and the ideal gm stage at the three corners, and the 100 kohm IF load
  at tt only.
* The fault mgtr_aux_removed ran on the twotone bench only on the first MGTR, at the three CI
  corners outside CI. On the present design it runs in CI as ``make gm-check`` on a patched copy.
* The in-place sweep of studies/mgtr_in_place ran at the three CI corners only. The attempts of
  Transconductor in place ran gm_iip3, bias_op, conversion, wake and powerdown at the CI corners,
  not the other benches. The gm_iip3 bench has no mismatch run at ss_cold or ff_hot.
* The twotone and compression benches ran without mismatch in CI, and iip2 only with it, over the
  specification's eight samples at tt.
* The twotone step study ran at tt alone: at 1/20 of the LO period the floor bins rose past a tenth
  of the IM3 products and the run was refused, so the bench keeps 1/24.
* No run here is of an extracted netlist. conversion reads the switches' device currents
  (@q...[ic]) and bias_op the MOS currents (@n...[ids]), which signoff allows only on the
  schematic, so both must change when the layout lands.
* The crossings ran only bias_op and gm_iip3. The other benches ran at the three CI corners.
* Power-down entered from operation was not run. The wake bench has one PD edge, the falling one.
* Mismatch ran as the ten bias_op samples, the forty imbalance samples, the eight wake
  samples, the eight iip2 and twotone samples and the ten gm_iip3 samples above. No conversion or
  powerdown run had mismatch, and the bias_op and wake samples were not repeated on the present
  MGTR.
* The changes of Run cost were run at the three CI corners, and for the imbalance at the forty
  samples. The crossings ran bias_op alone after the change, and the eight wake samples at
  ss_cold were not repeated on the 3 us record.
* The budget's benches are estimates from the lengths in the plan, and its 1.2 for the extracted
  netlist is assumed. Only the twotone probe at tt was run.
