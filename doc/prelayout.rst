Schematic results before layout
===============================

The schematics in cells/ are simulated here before any of the mixer is laid out. Every figure
names the command that made it. The commands run ngspice-45 through signoff on the schematic
(``--schematic``), at the corners of signoff/qmix.limits.toml or, where all ten corners are
named, of signoff/qmix_crossings.limits.toml through signoff/qmix_crossings.toml. That
configuration also holds the project's own rows (signoff/qmix_rows.toml): M1 and M3 within 5 %
of design (bias_m1_current, bias_m3_current) and Ic/Ie of 0.99 or more for every switch
(switch_current_gain). They are judged there, outside CI, because signoff/pending may hold no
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
M3, each side          sg13_lv_nmos, 4.8 um in 3 fingers, L 0.13 um
gate coupling          cap_cmim 1 pF to M1, 0.5 pF to M3, each gate 20 kohm rhigh to VGM or VAUX
switch                 four npn13G2 of Nx = 2 (switch_quad)
load                   rppd w 2 um, l 6.1 um, to VDD, one per IF output
IF capacitor           cap_cmim 2.0 pF (36.5 um square) from each IF output to VSS
LO coupling            cap_cmim 3.0 pF (44.7 um square) from each LO pin to its base net
base bias              20 kohm rhigh from VLOCM to each base net
bias replica           M1 in one 2 um finger and M3 in one 1.6 um finger on one drain (RD), under
                       a quad of four npn13G2 of Nx = 1 on the four base nets, collectors joined (RC)
=====================  =====================================================================

The nine bases on each LO net (eight of the core and one of the replica) present 78 fF at
915 MHz at the operating point at tt, from an .ac run of the whole mixer through the LOIP pin
with ngspice outside signoff (the copy is not kept). The 3.0 pF coupling capacitor is about 40
times that, so the bases see 97 % of the LO at the pin. A capacitor of ten times the bases
would lose 9 %, and the area is left to the layout to trade.

The replica is one twelfth of M1 and one third of M3, so its fingers are those of the core and
its current density in the MOS devices equals the core's. Its quad carries about 1/12 of a core
side on 1/8 of the emitter area, so its drain sits about 10 mV above the core's. It shares the
LO ladder, so its drain follows the core's drain through the LO cycle, which a switch under a
static base at VLOCM does not.

qmix_bias holds the parts below. All PMOS mirrors have L 0.5 um and 4 um fingers at one current
density, and the unit finger pair carries 1/7 of the reference current.

=====================  =====================================================================
part                   circuit
=====================  =====================================================================
reference              constant-gm reference. Two sg13_lv_nmos diodes at M1's length, 1 um and
                       4 × 1 um, the wide one on an rppd source resistor (w 2 um, l 22.6 um), fed
                       by equal cascoded PMOS mirrors. A five-transistor amplifier holds both
                       diodes at one voltage through the PMOS gate line (PG), so both run at
                       Vds = Vgs, as the analysis solved them.
start-up               a PMOS detector on PG pulls node K high once the mirrors conduct, and a
                       PMOS injector lifts the narrow diode while K is low. PD opens a series
                       switch in the detector and one in the injector.
cascode bias           a PMOS diode of 1.2 um on a sink of about 10 uA mirrored from the reference.
                       The cascode gates sit low enough that each mirror device stays 23 mV or
                       more out of triode at every corner (bias_op below).
VGM                    cascoded PMOS mirror of 15/7 of the reference current into the replica's
                       collectors (RC). RC drives the replica's M1 gate, so the replica is a
                       diode through its quad, and RC reaches VGM through a 40 kohm rhigh onto
                       C_WAKE (cap_cmim 31 um square). The core's M1 then runs at the replica's
                       density at the core's own drain voltage.
VAUX                   a copy of the replica's M3 finger fed by a cascoded 1/7 of the reference
                       current, with its drain held at the replica drain (RD, filtered by 20 kohm
                       and 0.5 pF) by a PMOS-input amplifier that drives VAUX. VAUX has 1 pF to
                       VSS.
VLOCM                  an npn13G2 of Nx = 1 as a diode at the reference current (N1), and an rppd
                       (w 2 um, l 34.5 um) from VLOCM to a node F sunk by a copy of the reference
                       current. An amplifier holds F at N1 and drives a PMOS pass device
                       (40 um, L 0.3 um) from VDD, so VLOCM is Vbe plus the rppd drop. The pass
                       device may run in triode, so VLOCM can sit within 60 mV of VDD. 0.5 pF from
                       the pass gate to VDD sets the loop's dominant pole, and VLOCM has 2 pF to
                       VSS.
power-down             one inverter. PD high pulls PG and the pass gate to VDD and NA, NB, RC,
                       VGM, VAUX and VLOCM to VSS.
=====================  =====================================================================

The diode at N1 runs at about a quarter of the core's emitter density, so its Vbe is lower than
the budget's by VT ln 3 (29 mV at tt). The rppd drop carries that too, 0.177 V at tt against the
0.148 V drop of the budget, and it scales with the reference current and the rppd as the budget
assumed.

gilbert_ref holds two Gilbert cells with M1 and M3 at half width (their coupling capacitors at
half area), each side under a pair of switches of four npn13G2 of Nx = 2, with qmix's loads, IF
capacitors, LO ladder and bias block. Its replica is qmix's replica devices under a pair on the
I base nets.

Runs
----

Conversion and supply current
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml conversion --schematic`` runs benches/conversion.sp at the three CI
corners. The RF tone is −30 dBm at 915.5 MHz, the IF 500 kHz, and the window one IF period after
0.5 us. Each run took about 2 minutes of one core.

=======  =======  =======  =====  ======  ========  =========  ========
corner   cg_i_db  cg_q_db  cg_db  idd_ma  vd_min_v  vbc_max_v  icie_min
=======  =======  =======  =====  ======  ========  =========  ========
tt       7.28     7.28     7.28   2.24    0.299     0.357      0.99875
ss_cold  7.46     7.47     7.46   1.81    0.276     0.479      0.99882
ff_hot   6.91     6.91     6.91   2.75    0.324     0.246      0.99905
=======  =======  =======  =====  ======  ========  =========  ========

conversion_gain (6 dB or more) and supply_current (3 mA or less) are met on the schematic at the
three corners, the least gain at ff_hot with 0.91 dB to spare and the most current at ff_hot with
0.25 mA. Ic/Ie stays above the 0.99 of the project's row switch_current_gain.

The budget of doc/analysis.rst gives 7.42 dB and 2.25 mA at tt, so the bench's gain lies 0.14 dB
below the budget, within the 1 dB asked of it. At ff_hot the budget gives 7.17 dB and 2.78 mA
against 6.91 dB and 2.75 mA here, and at ss_cold 7.48 dB against 7.46 dB. The budget leaves out
the switches' emitter resistance, the drain capacitance and the LO coupling capacitors, which the
bench holds.

The lowest drain voltage and the largest Vbc lie 25 to 30 mV and 30 to 45 mV above the budget's
(0.270, 0.250 and 0.293 V, and 0.318, 0.432 and 0.214 V at tt, ss_cold and ff_hot), because VLOCM
comes out 8 to 10 mV above the budget and the budget takes the base at 0.19 V peak, not the
bench's drive. The lowest Ic/Ie equals β/(β + 1) for the β of the device sweeps of the analysis
(800, 848 and 1048 give 0.99875, 0.99882 and 0.99905), which checks that measure by a second
computation.

Power-down current
^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml powerdown --schematic`` runs benches/powerdown.sp with PD high and
the LO on, and averages the VDD current over 100 LO periods from 0.1 us.

=======  ======
corner   ipd_ua
=======  ======
tt       0.0033
ss_cold  0.0003
ff_hot   0.1242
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
corners. The LO is on and the RF off, and the currents are averaged over 0.8 to 1.0 us, after the
DC operating point has moved to the LO's drain voltage. The design current of M1 is the
reference diode's current times m1_w/ref_w (24), because the reference runs at M1's density, and
M3's is M1's times i_m3/i_m1 of cells/qmix_sizes.spice. Each run took about 40 seconds.

================  ========  =======  ============  =======  ============  =======  ============  ======
corner            i_ref_ua  i_m1_ua  m1_error_pct  i_m3_ua  m3_error_pct  vlocm_v  vlocm_room_v  idd_ma
================  ========  =======  ============  =======  ============  =======  ============  ======
tt                40.2      960      −0.55         17.02    −2.00         0.952    0.248         2.24
ss_cold           32.4      778      +0.03         13.76    −1.63         0.999    0.081         1.81
ff_hot            49.5      1178     −0.82         20.94    −1.97         0.910    0.410         2.75
ss_hot            37.2      889      −0.51         15.73    −2.10         0.893    0.187         2.07
ff_hot_low        49.4      1174     −0.85         20.89    −1.95         0.907    0.173         2.74
ff_cold_high      43.8      1047     −0.46         18.60    −1.70         1.019    0.301         2.45
ss_low_passives   43.9      1048     −0.45         18.68    −1.36         1.020    0.060         2.44
ff_high_passives  36.8      877      −0.74         15.55    −2.20         0.885    0.435         2.05
sf                40.0      956      −0.54         16.96    −1.93         0.949    0.251         2.23
fs                39.9      952      −0.55         16.87    −2.03         0.953    0.247         2.22
================  ========  =======  ============  =======  ============  =======  ============  ======

M1 stays within 0.9 % and M3 within 2.2 % of design at every corner, against 5 %, so the
project's rows bias_m1_current and bias_m3_current hold. The reference gives 40.2 uA at tt, 1.9 %
above the 39.5 uA of the analysis, and follows the analysis's corner ratios within 0.6 %
(1.231 at ff_hot against 1.237, 0.806 at ss_cold against 0.802).

================  =====  ======  =======  ===============  ===================  ==================  ===================
corner            vgm_v  vaux_v  drain_v  replica_drain_v  vlocm_feed_margin_v  rc_mirror_margin_v  rc_cascode_margin_v
================  =====  ======  =======  ===============  ===================  ==================  ===================
tt                0.690  0.487   0.320    0.330            0.064                0.071               0.161
ss_cold           0.746  0.573   0.300    0.309            0.056                0.039               0.074
ff_hot            0.635  0.401   0.342    0.354            0.035                0.096               0.260
ss_hot            0.719  0.508   0.292    0.305            0.015                0.023               0.023
ff_hot_low        0.634  0.401   0.340    0.352            0.022                0.075               0.040
ff_cold_high      0.669  0.474   0.337    0.345            0.116                0.119               0.298
ss_low_passives   0.780  0.588   0.315    0.324            0.028                0.038               0.025
ff_high_passives  0.595  0.383   0.327    0.339            0.060                0.095               0.317
sf                0.718  0.517   0.317    0.327            0.057                0.054               0.150
fs                0.659  0.457   0.321    0.331            0.074                0.085               0.178
================  =====  ======  =======  ===============  ===================  ==================  ===================

VGM and VAUX agree with the MGTR table of doc/analysis.rst within 4 mV at every corner. The
drain columns are means over the LO cycle, and the replica's drain lies 8 to 13 mV above the
core's, as its lower emitter density predicts. A margin is the least of Vds less the kit's
saturation voltage (PSP's vdss) over the window, for the devices that feed VLOCM (the N1 mirror,
and the output device and tail of VLOCM's amplifier) and for the cascoded mirror that feeds RC.
VLOCM sits 60 mV under VDD at ss_low_passives with its loop still in control. The least margins
are at ss_hot, 15 mV for VLOCM's amplifier and 23 mV for RC's mirror and cascode.

Mismatch of the bias
^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml bias_op --schematic --samples 10 --corner tt`` draws ten
fixed-seed mismatch samples of the whole mixer with the kit's mismatch models.

==================  ================  =====
figure              range             sigma
==================  ================  =====
i_ref_ua            36.9 to 49.0      4.3
idd_ma              2.03 to 2.73      0.24
vlocm_v             0.917 to 1.023    0.035
m1_error_pct        −11.4 to +6.8     5.8
m3_error_pct        −34.2 to +62.8    27.3
==================  ================  =====

The reference diodes are 1 um wide at L 0.13 um, and the replica's M1 and the M3 copy are single
fingers, so the bias spreads far more than the corners move it. The VLOCM drop follows the
reference current, which moves the drain with it. This is listed as miss:bias_mismatch and in
doc/design_review.rst (B7).

Wake
^^^^

``signoff sim signoff/qmix.toml wake --schematic`` runs benches/wake.sp for 4 us with the LO and
the conversion bench's RF tone on throughout, and PD falling at 0.2 us. The post script forms the
envelope sqrt(vI² + vQ²) of the differential IF outputs, takes its mean over each LO period, and
calls its mean over the last 0.5 us the final value. t_wake_us runs from the PD edge to the last
moment the envelope is more than 1 dB from that value. final_cg_db is the final envelope over the
RF amplitude at the pins (over the 457 whole RF periods of the last 0.5 us), and vce_max_v the
largest collector less emitter voltage of the 32 switch instances and the replica quad over the
whole run. Each run took 3.3 to 4.1 minutes of one core.

=======  =========  ===========  =========
corner   t_wake_us  final_cg_db  vce_max_v
=======  =========  ===========  =========
tt       0.297      7.28         1.201
ss_cold  0.765      7.45         1.081
ff_hot   0.159      6.92         1.321
=======  =========  ===========  =========

wake_time (2 us or less) and wake_final_gain (6 dB or more) are met at the three corners. The
envelope is exactly zero in power-down, where both IF outputs sit at VDD, so the 20 dB test is
met by far. The envelope stays below −90 dB for 0.15 us after the edge at tt and 0.25 us at
ss_cold, while the reference starts, and then comes within 1 dB in a further 0.15 us at tt and
0.52 us at ss_cold. The analysis's wake model
(doc/analysis.rst) gives 0.66, 0.99 and 0.45 us at the three corners, longer at each, because it
takes VGM from VSS and 0.2 us for the reference at every corner.

Two figures are checked by a second computation. final_cg_db comes within 0.01 dB of cg_db of the
conversion bench at each corner (7.28, 7.46 and 6.91 dB), which measures the same gain as a DFT
of each output instead of an envelope. vce_max_v equals the supply at each corner to within
2 mV, as it should in power-down, where the loads hold the collectors at VDD and the pulls hold
the emitters at VSS. In operation the largest Vce is far lower. The bench does not yet enter
power-down from operation, which the crossings issue adds, so hbt_vce is not judged over that
edge yet.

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
wake_time without mismatch, so this run is outside CI. The table also gives, from each run's
waveforms, the DC offset of the differential I and Q outputs (mean over 2 to 4 us, one IF period)
against the IF amplitude, and the wake time of the envelope with that final offset taken out of
both outputs after the edge.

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
8.65 dB with the bias mismatch of miss:bias_mismatch.

I/Q imbalance
^^^^^^^^^^^^^

``signoff sim signoff/qmix.toml imbalance --schematic`` runs benches/imbalance.sp with the RF tone
at 917 MHz, so the IF is 2 MHz, and takes the I and Q tones over two IF periods after 0.3 us. The
window is also a whole number of RF and LO periods. amplitude_db is I over Q, and
phase_error_deg is the lead of I over Q less 90 degrees. I leads Q for an RF above the LO, and
the post script takes the error from whichever quadrature is nearer, so swapped outputs flip both
signs. Each run took about a minute of one core at tt and 1.6 minutes at ss_cold.

=======  ============  ===============
corner   amplitude_db  phase_error_deg
=======  ============  ===============
tt       −0.0068       −0.029
ss_cold  −0.0157       −0.053
ff_hot   −0.0015       −0.008
=======  ============  ===============

Without mismatch the schematic is balanced to within 0.02 dB and 0.06 degrees, so
iq_amplitude_corners is met with 0.48 dB to spare, which the layout's asymmetry may use.

``signoff sim signoff/qmix.toml imbalance --schematic --samples 40 --corner tt`` draws the
specification's 40 fixed-seed mismatch samples of the whole mixer.

===============  ================  ======  =====  ================
figure           range             mean    sigma  mean ± 3 sigma
===============  ================  ======  =====  ================
amplitude_db     −0.189 to +0.123  +0.003  0.068  −0.201 to +0.206
phase_error_deg  −0.115 to +0.021  −0.033  0.028  −0.118 to +0.051
===============  ================  ======  =====  ================

iq_amplitude_mismatch (within ±0.5 dB at mean ± 3 sigma) is met, and the stretch row
iq_phase_error (±2 degrees) by far. The amplitude's three sigma, 0.204 dB, matches the 0.21 dB of
the budget in doc/analysis.rst for four instances a switch with the rppd loads. That budget
takes the kit's 10 % area sigma for every npn13G2 instance and the 0.50 % load sigma, so the
Monte Carlo agrees with the model that sized the quads. The phase spread, which the budget could
not predict, is small because the LO drive is common to both quads.

Gilbert reference
^^^^^^^^^^^^^^^^^

A copy of the conversion deck with gilbert_ref in place of qmix, cut to 1 us and run with ngspice
outside signoff at tt (the copy is not kept), drew 2.276 mA on average over 0.5 to 1.0 us, against 2.243 mA for qmix in the same
deck, 1.5 % more. The gilbert bench, which compares the two at equal current, is not built yet.

Time in CI
^^^^^^^^^^

``.ci/run`` on a clean clone of commit 8b0a0ec, held to two cores with ``taskset -c 0,1`` and an
empty HOME, took 30.7 minutes, of which the spec check of ``signoff run signoff/qmix.toml`` took
29.4 minutes. That run holds conversion, powerdown, wake and imbalance at the three CI corners
and the forty imbalance samples at tt. The same signoff run on eight cores used 58.6 CPU-minutes,
most of it in the imbalance samples (about a minute each) and the wake runs (3.3 to 4.1 minutes
each).

Not run
-------

* The twotone, iip2, compression, noise and gilbert benches are not built, so their rows stay on
  signoff/pending.
* No run here is of an extracted netlist. conversion reads the switches' device currents
  (@q...[ic]) and bias_op the MOS currents (@n...[ids]), which signoff allows only on the
  schematic, so both must change when the layout lands.
* The crossings ran only bias_op. The other benches ran at the three CI corners.
* Power-down entered from operation was not run. The wake bench has one PD edge, the falling one.
* Mismatch ran as the ten bias_op samples, the forty imbalance samples and the eight wake
  samples above. No conversion or powerdown run had mismatch.
