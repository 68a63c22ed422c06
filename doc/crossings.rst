Crossings on the schematic
==========================

Every binding row of the specification, and the project's own rows, were run at the ten corners of
signoff/qmix_crossings.limits.toml: the three CI corners and the seven crossings of the
specification's ranges (ss_hot, ff_hot_low, ff_cold_high, ss_low_passives, ff_high_passives, sf,
fs). This is the schematic run that the design review's finding 11 asks for before the mixer is
laid out. The extracted-netlist run is still to come: it is made once the mixer is laid out, and
made again after any later change to the layout or to the bias netlist.

The run
-------

- Netlist: the schematic of commit 18f120b (cells/qmix.spice with qmix_core's drain clamps and the
  second bias block), in a clean clone.
- Command: ``signoff run signoff/qmix_crossings.toml --only spec -j 6``, held to six cores
  (``taskset -c 2-7``) while a CI run took the other two.
- Time: 52 min 5 s of wall time and 18,368 s (306 CPU-minutes) of user time for the whole run.
- signoff/qmix_crossings.toml includes signoff/qmix_crossings.limits.toml (which includes the
  locked signoff/qmix.limits.toml), signoff/qmix_design.toml (the cells, benches and [spice]
  settings of signoff/qmix.toml) and signoff/qmix_rows.toml (the project's rows). Nothing in it is
  a second copy of signoff/qmix.toml. It runs outside CI.
- The 40-sample rows (iq_amplitude_mismatch, iq_phase_error) ran at tt, as in CI. The project's
  mismatch rows ran ten samples at ff_hot, the eight-sample iip2 row at tt.
- Verdict: SIGNOFF FAIL, because the spec rows of qmix have no layout yet (each is "met on the
  schematic" or named below) and the twotone bench refused two runs.

The tables below are written by ``python studies/crossings/table.py
build/signoff/qmix_crossings/spec/values.csv`` from that run's values.csv. The margin is the
figure less a minimum, or a maximum less the figure, the smaller of the two for a row with both;
a negative margin is a miss.

Rows at the corners
-------------------

=========================  =========  =========  =========  ========  ==========  ============  ===============  ================  =========  =========  ===============  ============  ================
row                        tt         ss_cold    ff_hot     ss_hot    ff_hot_low  ff_cold_high  ss_low_passives  ff_high_passives  sf         fs         limit            least margin  at
=========================  =========  =========  =========  ========  ==========  ============  ===============  ================  =========  =========  ===============  ============  ================
conversion_gain            7.177      7.155      7.235      6.546     7.198       7.553         7.162            7.172             7.062      7.253      at least 6 dB    +0.546        ss_hot
supply_current             2.278      1.831      2.847      2.102     2.836       2.489         2.468            2.12              2.262      2.266      at most 3 mA     +0.153        ff_hot
iq_amplitude_corners       -0.009538  -0.01558   -0.004406  -0.01197  -0.004399   -0.004155     -0.008226        -0.01253          -0.008941  -0.009911  -0.5 to 0.5 dB   +0.484        ss_cold
wake_time                  0.3458     0.742      0.2584     0.5978    0.4381      0.2049        0.4896           0.5108            0.3657     0.3319     at most 2 us     +1.26         ss_cold
wake_final_gain            7.165      7.133      7.238      6.512     7.2         7.553         7.165            7.135             7.053      7.239      at least 6 dB    +0.512        ss_hot
powerdown_current          0.007626   0.0004246  0.3602     0.0282    0.3516      0.01238       0.0003732        0.3603            0.01561    0.005597   at most 2 uA     +1.64         ff_high_passives
hbt_vce                    1.218      1.095      1.341      1.094     1.098       1.342         1.095            1.341             1.218      1.218      at most 1.5 V    +0.158        ff_cold_high
p1db                       -1.012     -1.811     -0.495     -2.28     -4.921      0.2           -2.603           0.2498            -0.8574    -1.075     at least -5 dBm  +0.0787       ff_hot_low
gilbert_advantage          2.753      2.852      2.662      2.716     2.658       2.799         2.842            2.67              2.772      2.741      2.5 to 3.5 dB    +0.158        ff_hot_low
bias_m1_current            -1.203     -0.6087    -1.513     -1.283    -1.567      -1.057        -1.197           -1.28             -1.207     -1.188     -5 to 5 %        +3.43         ff_hot_low
bias_vaux_law              0.4851     0.7553     0.1834     0.7254    0.184       0.2979        0.2688           0.7367            0.4649     0.5045     -1 to 1 %        +0.245        ss_cold
switch_current_gain        0.9988     0.9988     0.9991     0.9969    0.999       0.9996        0.9988           0.9991            0.9988     0.9988     at least 0.99    +0.00687      ss_hot
powerdown_after_operation  0.04112    0.0461     0.3603     0.04223   0.3517      0.1136        0.04586          0.3603            0.04175    0.05053    at most 2 uA     +1.64         ff_high_passives
=========================  =========  =========  =========  ========  ==========  ============  ===============  ================  =========  =========  ===============  ============  ================

iip3 and nf_ssb have no line above, because signoff writes no values for a row that some run
could not measure. Read from each run's post.log, the twotone bench gives iip3_dbm 21.57 at tt,
15.00 at ss_cold, 17.14 at ff_hot, 12.14 at ss_hot, 14.97 at ff_cold_high, 14.49 at
ss_low_passives, 22.24 at ff_high_passives and 17.51 at sf, against 2 dBm or more (least margin
10.1 dB, at ss_hot). It refused two runs:

- ff_hot_low: the lower IM3 product of I rises 4.21 dB/dB between −25 and −15 dBm, outside the
  bench's 2 to 4, so IM5 is not negligible there (studies/twotone_levels/read.py on the same
  record puts IM5 12.6 dB under IM3 at −15 dBm).
- fs: the upper IM3 product of I at −25 dBm is 1.87e-07 V, less than 20 dB over the run's
  numerical floor.

Read without the bench's floor and slope rules (studies/twotone_levels/read.py), the two records
give 12.79 dBm at −25 dBm and 6.70 dBm at −15 dBm alone at ff_hot_low, and 24.86 and 25.85 dBm at
fs. Both are far above 2 dBm, but the row is not measured there by the bench's own rules. This is
listed as miss:crossings_iip3_refused. The bench was not changed in this run, and no attempt to
measure those two corners under the bench's rules has been made yet.

The noise bench (nf_ssb, a stretch row of 18 dB or less) gives 16.98 at tt, 16.12 at ss_cold,
17.50 at ff_hot, 18.78 at ss_hot, 17.53 at ff_hot_low, 15.08 at ff_cold_high, 18.12 at
ff_high_passives, 17.06 at sf and 16.92 dB at fs, and refused ss_low_passives, where its static
check found the switch group's transient 1.14 dB from .noise, past its 1.0 dB. The stretch row
misses at ss_hot and ff_high_passives. A stretch row gates nothing, and it is named here and in
the closing rows of signoff/pending (miss:crossings_nf_stretch).

Rows on mismatch samples
------------------------

========================  ======  ===============  ============  ========================
row                       values  limit            least margin  at
========================  ======  ===============  ============  ========================
iq_amplitude_mismatch     2       -0.5 to 0.5 dB   +0.297        tt, 3sigma of 40 samples
iq_phase_error            2       -2 to 2 deg      +1.83         tt, 3sigma of 40 samples
iip2                      8       at least 45 dBm  -0.976        tt sample 2
supply_current_mismatch   10      at most 3 mA     -1.1          ff_hot sample 9
conversion_gain_mismatch  10      at least 6 dB    +0.821        ff_hot sample 6
========================  ======  ===============  ============  ========================

supply_current_mismatch misses: samples 9 and 10 at ff_hot draw 4.10 and 3.04 mA, sample 9 with
9.26 dB of gain, the mark of a reference current far above its design (miss:bias_reference_sigma,
15 % sigma). conversion_gain_mismatch is met here (6.82 dB or more), where the run before the
clamps (doc/prelayout.rst, conversion under mismatch) gave 5.88 and 4.87 dB. The nominal figures
at ff_hot are the same as before the clamps (2.847 mA, 7.235 dB), so the samples have drawn other
mismatch: the two clamps stand ahead of the replica in the netlist, and each device's draw
follows that order (not checked further). The two sets of ten samples are therefore different
dies, not the same dies mended, and miss:conversion_gain_mismatch stays on signoff/pending with
the earlier figures. iip2 (stretch)
gives 44.02 dBm at sample 2, under 45 dBm (miss:iip2_stretch).

The binding rows
----------------

Every binding row is met at every corner where it was measured: conversion_gain (least 6.55 dB at
ss_hot), supply_current (2.85 mA at ff_hot), iq_amplitude_corners, wake_time (0.74 us at ss_cold),
wake_final_gain (6.51 dB at ss_hot), powerdown_current (0.36 uA at ff_high_passives and ff_hot)
and hbt_vce (1.342 V at ff_cold_high), and iq_amplitude_mismatch at tt (±0.20 dB). iip3 is met at
eight corners and not measured at ff_hot_low and fs, as above. The crossings that CI does not run
are the least at ss_hot for the gain (6.55 against 7.16 dB at ss_cold) and the IIP3 (12.14 against
15.00 dBm), at ff_cold_high for Vce, and at ff_hot_low for p1db (−4.92 dBm, a stretch row 0.08 dB
inside its −5 dBm).

The bias operating point (bias_op, the project's rows bias_m1_current and bias_vaux_law) holds at
all ten corners: M1 −0.61 to −1.57 % of design and VAUX +0.18 to +0.76 % of its law. Its least
device margin is that of the VLOCM amplifier's tail, 13 mV at ss_hot, as before the clamps.

Power-down from operation
-------------------------

The wake bench (benches/wake.sp) now raises PD again at 3 us, with the LO and RF still on, and
runs to 4 us. Its wake time and final gain end at that edge, vce_max_v is taken over the whole
run, and it prints the lowest drain after the edge (drain_min_v) and the mean VDD current over the
last 0.2 us (ipd_after_ua, held to powerdown_current's 2 uA by the project's row
powerdown_after_operation). It refuses a record in which a drain's mean over the last 0.1 us
differs by more than 1 mV from its mean over the 0.1 us before, so the end of the record is the
settled power-down. The cases of tests/cases/wake/cases.toml with a second edge check that the
windows end at it.

Mend: the drain clamps. qmix_core now has two sg13_lv_nmos of 2 um at L 0.13 um from DP and DN to
VSS, gated by PD. In power-down they hold M1's drains at VSS, so the LO cannot pump them below VSS
through the switches' base-emitter capacitance, whatever the order in which the bias nodes fall.
Before: ``signoff sim signoff/qmix_crossings.toml wake --schematic --corner
ff_cold_high,ff_hot,ss_cold,tt`` with the new wake bench on the cells of 7938a1e. After: the
crossings run above, whose figures at ff_cold_high and ff_hot equal those of the same wake command
run on the clamped cells before it.

=============  ===================  ===================  =====================  ======================
corner         vce_max_v before     vce_max_v after      drain_min_v before     drain_min_v after
=============  ===================  ===================  =====================  ======================
ff_cold_high   1.357                1.342                −0.0369                −0.0003
ff_hot         1.323                1.341                −0.0029                −0.0003
ss_cold        1.185                1.095                −0.1054                −0.0004
tt             1.219                1.218                −0.0192                −0.0003
=============  ===================  ===================  =====================  ======================

Wake time, final gain and the current after the edge were the same to the digits printed before
and after (0.742 us, 7.134 dB and 0.046 uA at ss_cold). Without the clamps the drains were still
falling at 4 us: at ff_cold_high their mean over each 0.1 us from 3.4 us on was −29.4, −31.5,
−32.9, −34.0, −34.7 and −35.3 mV, so the settled power-down lay a few millivolts lower again.
With the clamps the drains sit within 0.5 mV of VSS after the edge at every corner.

The largest Vce with the clamps is no longer at the second edge but 1 ns after PD falls, when the
clamps release: their gate edge couples about 21 mV into the drains, below VSS, while the
collectors are still at VDD. That gives 1.341 V at ff_hot (1.323 V before), still 0.159 V under
the 1.5 V limit. In the settled power-down Vce is VDD.

The order of the pulls does not set Vce in the second bias block. A copy of the ff_cold_high deck
without the clamps, with the pull of RC moved onto VGM so that the M1 gates fell ahead of the switch
bases (M1's gate at 0.21 V and the bases at 0.89 V 20 ns after PD), gave 1.346 V and a drain of −0.026 V, against 1.357 V and −0.037 V
with the pulls as drawn (ngspice outside signoff, decks not kept). The fault pd_pull_reversed, a
reversed pull order, is therefore not expected to move hbt_vce on this circuit, with or without
the clamps; its entry waits for the bias layout (unbuilt:fault:pd_pull_reversed).

What was not run
----------------

- The extracted netlist: no layout of the mixer exists yet (unbuilt:study:crossings).
- The wake bench under mismatch at ff_cold_high, and power-down entered from operation for longer
  than 1 us.
- The 40-sample rows at any corner but tt, as the specification places them.
- The gilbert_ref comparison cell keeps no drain clamps. Its bench does not enter power-down.
