Design review
=============

The plan of qmix was read against its requirements by readers who had no part in it, and their
findings are listed below in the project's terms. Each row names the case that fails, the change
made to the design, and the bench, test or fault that will show the change holds. A cover that is
not built yet is named as it will be named, and its item stays in signoff/pending until it exists.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 22 18

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - Gate biases from diode-connected replicas set the core current short.
     - serious
     - A diode-connected M1 replica runs at Vds = Vgs while M1 runs at a drain of about 0.19 V.
       At tt a VGM of 0.616 V then gives 0.72 mA instead of 1.0 mA, the gain drops from 6.0 to
       5.0 dB, and M3 loses a third of its current and of its g3.
     - VGM and VAUX come from a scaled replica of a whole branch (M1 and M3 under an npn13G2),
       servoed at the core's drain voltage.
     - bench bias_op (``signoff sim signoff/qmix_crossings.toml bias_op --schematic``): M1 within
       0.9 % and M3 within 2.2 % of design at all ten corners, against the project's rows
       bias_m1_current and bias_m3_current (signoff/qmix_rows.toml), judged outside CI. Bench
       conversion with the bias block gives 7.28 dB at tt and 6.91 dB at ff_hot, the least
       (doc/prelayout.rst).
   * - 2
     - A stack of Vbe over a diode nmos for VLOCM does not fit in the supply.
     - serious
     - The stack needs 1.38 V at tt and 1.54 V at ss_cold, above the 1.2 V and 1.08 V supplies,
       so VLOCM would follow VDD.
     - VLOCM is Vbe at the core's density plus an rppd drop for the drain target, and stays below
       VDD less the saturation voltage of its PMOS source.
     - bench bias_op at all ten corners (doc/prelayout.rst). VLOCM comes within 60 mV of VDD at
       ss_low_passives and 81 mV at ss_cold, less than a PMOS source in saturation needs, as the
       budget of doc/analysis.rst foresaw (miss:analysis_vlocm_room). The netlist therefore feeds
       VLOCM from a PMOS pass device in a loop, which may run in triode. The devices that feed it
       stay 15 mV or more out of triode at every corner (least at ss_hot).
   * - 3
     - No VLOCM met both headroom rules of the first plan.
     - serious
     - The emitter rule needed VLOCM of 0.98 V or more at ss_cold, the fixed 0.4 V base-collector
       rule allowed at most 0.93 V, yet a switch at Vbc = +0.5 V and 1 mA still has Ic/Ie of 0.9987.
     - The drain is held at 0.25 V or more, and the fixed Vbc rule is replaced by Ic/Ie of at least
       0.99 for the conducting switch in simulation.
     - the headroom budget of doc/analysis.rst (``make analysis``), from the npn13G2 sweeps of
       henquad.analysis.devices at all ten corners: lowest drain 0.250 V at ss_cold, peak Vbc
       0.50 V at ss_low_passives, Ic/Ie 0.9969 or more (least at ss_hot). Bench conversion prints
       the same figures from the circuit at the CI corners: lowest drain 0.276 V and largest Vbc
       0.479 V at ss_cold, Ic/Ie 0.99875 or more (doc/prelayout.rst).
   * - 4
     - The gain budget was wrong and left out the IF load.
     - moderate
     - 12 mS × 700 Ω × sqrt(2)/pi is 11.5 dB, not 8 dB. M1 gives 9.2 mS at 1 mA, and the 5 kΩ
       IF load on each side costs 1.1 dB, so the first estimate of 7.9 dB is about 6.8 dB at tt
       and 6.2 dB at ss_cold.
     - The budget is computed in henquad.analysis.budget with the IF load and simulated gm, and
       M1's density is chosen to keep 7 dB at ss_cold.
     - the gain budget of doc/analysis.rst (``make analysis``) with the 5 kohm IF load and simulated
       gm at all ten corners: 7.42 dB at tt, 7.48 dB at ss_cold and 7.01 dB at ss_hot, the least.
       M1's density was chosen for 7 dB at every CI corner, not only at ss_cold. Bench conversion
       gives 7.28 dB at tt, 0.14 dB under the budget, and spec row
       conversion_gain is met on the schematic at the CI corners (6.91 dB at ff_hot, the least).
   * - 5
     - Supply current peaks at ff_hot, which is a CI corner.
     - serious
     - The constant-gm reference gives I ∝ 1/(mobility × Rs²), so bcs rppd at ff_hot raises the
       current 1.2 to 1.5 times, from 2.15 mA to 2.7 to 3.2 mA.
     - The typical current is set near 2.0 mA, the reference device has M1's length and density,
       the mirrors are cascoded, and the budget is taken at ff_hot and ff_hot_low.
     - the supply budget of doc/analysis.rst (``make analysis``): 2.25 mA at tt and 2.78 mA at
       ff_hot and ff_hot_low. Spec row supply_current on bench conversion
       (``signoff sim signoff/qmix.toml conversion --schematic``): 2.24 mA at tt and 2.75 mA at
       ff_hot. Bench bias_op: 2.74 mA at ff_hot_low, the most of the ten corners (doc/prelayout.rst).
   * - 6
     - The kit's HBT mismatch breaks the I/Q amplitude Monte Carlo.
     - serious
     - The kit gives every npn13G2 instance an area sigma of 10 % whatever its Nx. With one
       instance a switch, mean ± 3 sigma is about ±0.6 dB, and a 40-sample run passes 0.5 dB for
       96 % of seeds.
     - Each switch is four repeated npn13G2 instances of Nx = 2 (about 0.3 dB), with an imbalance
       budget in henquad.analysis.budget.
     - switch_quad, drawn with four instances a switch and checked by drc, lvs and pex, and the
       pytest tests tests/test_hbt.py::test_collector_and_base_paths_are_equal and
       test_emitter_paths_are_equal; the imbalance budget of doc/analysis.rst (``make analysis``),
       0.21 dB at three sigma with four instances and 0.38 dB with one on a quasi-static model
       with the kit's sigmas. Spec row iq_amplitude_mismatch on bench imbalance
       (``signoff sim signoff/qmix.toml imbalance --schematic --samples 40 --corner tt``), run in CI
       by ``signoff run signoff/qmix.toml``: sigma 0.068 dB, mean ± 3 sigma −0.20 to +0.20 dB, against
       0.21 dB in the budget (doc/prelayout.rst). The fault npn_half_emitter is not built yet.
   * - 7
     - Removing the MGTR auxiliary device does not break IIP3.
     - serious
     - M1 alone gives +6 to +14 dBm at tt and more at ss_cold, against +2 dBm. At W = 40 um and
       1 mA its g3 is positive at Vds = 0.3 V, where a weak-inversion M3 cannot cancel it, and at
       ss_cold M3 can over-cancel.
     - M1's density is chosen so that g3 is negative at every CI corner. M3's width and VAUX are
       chosen against the transconductor's own IIP3 in the running mixer, at least +20 dBm at the
       CI corners, which M1 alone cannot reach, and that check catches the fault.
     - ``make gm-check``, the transconductor's in-place IIP3 (bench gm_iip3 at the CI corners,
       +20 dBm or more), run in CI by ``make test``: 21.03, 21.45 and 20.97 dBm at tt, ss_cold and
       ff_hot, and 13.79, 15.20 and 12.59 dBm with M3's gates on VSS on commit dd5c789, so the fault
       mgtr_aux_removed is a [[fault]] of that command and is caught (doc/prelayout.rst,
       transconductor in place). The twotone figures with and without the first M3 (14.61, 16.37,
       13.25 against 12.64, 13.23, 11.97 dBm) show why no spec row can catch it.
   * - 8
     - The wake measure passes a mixer that never wakes, and the injector is armed in power-down.
     - serious
     - With the reference stuck at zero current the final envelope is the power-down residue, so
       t_wake comes out near zero. PD parks the PMOS gate line at VDD, which fires the start-up
       injector, which then draws more than 2 uA into the PD pulls.
     - The specification has wake_final_gain (6 dB or more). The wake post script fails when the
       power-down envelope is not 20 dB below the final one or when no settling time is found. PD
       opens a series switch in the injector.
     - tests/cases/wake/cases.toml, whose records with the reference dead and with PD held high
       are both refused by benches/wake.py (tests/test_bench_posts.py::test_wake_case), as is a
       wake run at tt of a copy without the start-up injector, which never starts. Spec rows
       wake_time and wake_final_gain on bench wake (``signoff sim signoff/qmix.toml wake
       --schematic``): 0.77 us and 7.45 dB at ss_cold, the longest wake. Bench powerdown with the
       injector's PD switch gives 0.0003 uA at ss_cold and 0.124 uA at ff_hot, and a copy without
       the switch, run outside CI, 22.8 and 39.8 uA, so the fault startup_ungated, planted with the
       bias layout, will fail powerdown_current at both corners (doc/prelayout.rst). The reverse
       fault also exists: with mismatch, the IF outputs' DC offset makes the envelope ripple at the
       IF rate, and two of eight samples at ss_cold fail or give no settling time though the mixer
       wakes in 0.8 us (``signoff sim signoff/qmix.toml wake --schematic --samples 8 --corner
       ss_cold``), listed as miss:wake_dc_offset.
   * - 9
     - Probes of inner nets are void under a layout fault.
     - moderate
     - vce_max_v probes the drain nets, which are not labelled in the top cell, so the fault
       wake_cap_tenfold voids the run instead of failing wake_time.
     - DP and DN are labelled on metal in qmix and listed in layout/manifest.toml.
     - the fault wake_cap_tenfold printing t_wake_us above 2 us. Not built yet. The wake bench's
       vce_max_v also reads RC and RD, the collectors and emitters of the replica quad, so those
       two nets must be labelled in the top cell as well.

Cases from the second review
----------------------------

A second reading of the plan raised three cases. For cases 1 and 3 the shortest simulation that
could show the case was run on one core side at one corner (studies/review_cases, whose README.rst
gives the decks, the windows and the limits of each study). Case 2 was judged by reasoning alone. None of the parts concerned is built yet, so each
case changes the plan as stated below and stays on signoff/pending under its own miss row until
the part that covers it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 26 20

   * - case
     - finding
     - what was run and found
     - change to the plan
     - covered by
   * - 1
     - A replica whose npn13G2 base sits at the static VLOCM does not see the core's drain
       voltage, because the conducting base of the core rides on the LO.
     - case1_ss_cold.sp and case1_tt.sp, an ideal servo on a full-size replica under one switch.
       The replica's drain was 0.153 V at ss_cold against a core mean of 0.257 V, and the core
       carried 1.13 times the intended current (1.14 at tt). The review's estimate of 1.5 times
       was not reproduced. The replica's switch was also saturated, its collector 0.70 V below
       its base, because it sat under a full load.
     - The replica is a scaled switching quad whose bases take the four LO nets, so that it
       reproduces the core's drain voltage with the LO applied. It must hold M1 and M3 within 5 %
       of the reference's current at every corner, with its switches at Ic/Ie of 0.99 or more.
       A VLOCM raised by the LO's mean lift was ruled out by the review below (finding R1).
     - bench bias_op at all ten corners: M1 within 0.9 % and M3 within 2.2 % of design with the
       replica quad on the LO nets, and bench conversion with the bias block, whose switches reach
       Ic/Ie of 0.99875 or more (doc/prelayout.rst). The replica's own switches sit under a
       current source, not a load, with their collectors at VGM.
   * - 2
     - The crossings run only each block's shortest bench, and only after layout, so most binding
       rows are never checked there.
     - Nothing was simulated, because the bias block that sets the current at ss_low_passives
       does not exist yet. The reasoning holds: at ss_low_passives the bcs rppd raises both the
       current and the load drop above those of ss_cold at the same supply.
     - Every binding row runs at all seven crossings on the schematic before the mixer layout
       starts, and again on the extracted netlist before the corners close.
     - ``signoff run signoff/qmix_crossings.toml --only spec`` on the schematic of commit
       18f120b, every binding row at the ten corners (doc/crossings.rst). The extracted run stays
       on signoff/pending (unbuilt:study:crossings).
   * - 3
     - No bench enters power-down from operation, so hbt_vce can pass without its riskiest edge.
     - case3_ff_hot.sp, one side at ff_hot with ideal bias sources released at PD and 2 um nmos
       pulls. The gate fell ahead of the bases and the drain went to −0.072 V, and the largest
       Vce was 1.401 V, 0.10 V under the 1.5 V limit. With the LO still on, the settled
       power-down held Vce at 1.374 V, above the 1.32 V of the plan's budget.
     - The wake bench also raises PD after its settled interval, with LO and RF on, and
       vce_max_v is taken over that edge too. The wake-time and final-gain windows end before it.
     - bench wake, with its second PD edge, and spec row hbt_vce at the ten corners in the same
       run: 1.342 V or less, 1.341 V at ff_hot (doc/crossings.rst).

Review of the changes
---------------------

The three changes above were given, with the requirements and the plan alone, to a reader who had
no part in them. The reader ran short ngspice simulations on reduced models of its own sizing
(ideal resistors and capacitors, chosen VLOCM and VGM), so its figures show magnitudes and
trends, not the design's values. Its findings and their covers follow. None of the covers is
built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 10 40 38

   * - #
     - change
     - severity
     - finding
     - cover
   * - R1
     - 1
     - serious
     - A static replica base would have to sit about 0.18 V above VLOCM to match the core's drain,
       which is 1.115 to 1.20 V at ss_cold, above the 1.08 V supply, and the lift also scales with
       the LO amplitude at the base.
     - The scaled quad on the LO nets is chosen now, and the other option is dropped from the
       change (row 1 above).
   * - R2
     - 1
     - moderate
     - "Design current" is undefined while the constant-gm law moves the current 1.2 to 1.5 times
       at ff_hot, no drain tolerance is given, and nothing measures the replica after extraction.
     - bench bias_op prints the core's M1 and M3 currents over whole LO periods against the
       reference's current at each of the ten corners, the mean core drain against the replica
       drain, and the replica's lowest Ic/Ie. The replica drain is labelled in the top cell and
       listed in layout/manifest.toml.
   * - R3
     - 1
     - moderate
     - The plan's VLOCM rule (Vbe plus 0.25 V) and its budget (1.02 V) disagree. The reader's
       Vbe at the core's density of 0.24 mA an instance was 0.865 V, against 0.908 V at 1 mA, and
       a VLOCM set by the rule would put the drain near 0.43 V, where g3 may turn positive.
     - VLOCM is set against the core's lowest drain with the LO applied, and the budgets take Vbe
       at the core's density (henquad.analysis.budget). Bench conversion prints the mean drain as
       well as the lowest.
   * - R4
     - 1
     - moderate
     - A replica quad in the bias block would run the LO nets past VGM and VAUX, its drain
       carries about 40 mV of ripple at four times the LO frequency, one Nx = 1 instance a switch
       at the core's density draws about 0.12 mA, and 5 % of core error at ff_hot brings the supply
       to about 2.93 mA.
     - The replica quad is placed in the core on the LO ladder, symmetric for the four LO nets,
       and is signed off as a cell of its own. Its bases are counted in the LO capacitor sizing,
       the servo input is filtered, and the bias and supply budgets are recomputed with it.
   * - R5
     - 2
     - moderate
     - All binding rows at seven crossings cost about 50 CPU-minutes a netlist by the reader's
       estimate, more if the 40-sample row runs at every crossing, and the change does not say
       whether a miss blocks the layout or when the extracted run is repeated.
     - doc/crossings.rst records the netlist and the time of each run. A miss on the schematic is
       mended before the mixer layout starts, and the extracted run is repeated after any later
       change to the layout or the bias netlist. The schematic run took 306 CPU-minutes with the
       40-sample rows at tt only.
   * - R6
     - 3
     - serious
     - On the reader's reduced quad the drain fell to −218 mV and Vce reached 1.54 V at −40 °C
       and 1.32 V with ff devices, against −87 mV and 1.41 V at 85 °C. A gate falling over 150 ns
       instead of 20 ns gave 1.325 V. The worst case is at ff_cold_high, which CI does not run.
     - The bias block fixes the order of the pulls, so that the M1 gate does not fall ahead of
       the switch bases. The wake bench with its PD edge runs at ff_cold_high before the layout,
       as a case to mend, and prints the lowest drain after the edge. A fault with the pull order
       reversed comes with the bias layout. Mended instead by PD-gated clamps on DP and DN: the
       wake bench at ff_cold_high gives 1.342 V and a lowest drain of −0.3 mV after the edge
       (1.357 V and −36.9 mV without the clamps). Reversing the pulls on the unclamped second
       block gave 1.346 V (doc/crossings.rst).
   * - R7
     - 3
     - moderate
     - The drain recovered over about 1.4 us after the edge, and a final-value window or settling
       search that runs past the edge would report the edge as the wake time.
     - The wake bench keeps 1 us after the edge and refuses a record whose drain moves by more
       than 1 mV between its last two 0.1 us. Its post script stops both windows at the edge, and
       the cases of tests/cases/wake/cases.toml with a second edge check that
       (tests/test_bench_posts.py).
   * - R8
     - 3
     - moderate
     - No bench shows that the reference stops and no leakage path stays open after power-down
       is entered from operation.
     - The wake bench also prints the mean VDD current over the last 0.2 us after its PD edge,
       held to the 2 uA of powerdown_current by the project's row powerdown_after_operation: 0.36
       uA or less at the ten corners (doc/crossings.rst).

Review of the bias block as drawn
---------------------------------

The bias block in cells/qmix_bias.spice and the replica in cells/qmix_core.spice depart from the
plan's bias block in four ways: the reference holds its two diodes at one voltage with an
amplifier, VGM comes from the replica used as a diode through its quad, VAUX from a servo of an
M3 copy, and VLOCM from a PMOS pass device in a loop. These changes, as described in
doc/prelayout.rst, were given with the requirements and the plan alone to a reader who had no
part in them. The reader ran ngspice studies on the core with kit devices and a behavioural bias
block (ideal mirrors, tanh amplifiers, 500 ohm pull switches), so its figures show the
mechanisms, not the netlist's values. Finding B7 comes from a mismatch run of the netlist itself.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 46

   * - #
     - severity
     - failing case
     - cover
   * - B1
     - serious
     - One inverter pulls VGM, RC, VAUX and VLOCM together, so the M1 gates fall in about 20 ns
       and the base nets in about 60 ns. On entering power-down from operation the reader's model
       pumped the drains to −0.214 V and Vce to 1.534 V at ff_cold_high (−0.305 V and 1.385 V at
       ss_cold). A 2 um drain clamp in power-down held 1.320 V, and pulls delayed by 0.3 us
       1.365 V, in the same model.
     - Not mended in the netlist. The pull order or a drain clamp is the subject of the wake
       bench's second PD edge at ff_hot and ff_cold_high (unbuilt:bench:wake,
       miss:review_pd_edge_ff_cold_high, unbuilt:fault:pd_pull_reversed).
   * - B2
     - moderate
     - The VLOCM pass device runs in triode at the 1.08 V corners. In the reader's model it met
       its target only with its gate at 0.35 V (ss_cold) and 0.32 V (ss_low_passives), where its
       gm/gds is 4.6 and 1.25 against 31 at tt, so the loop gain falls 7 to 25 times.
     - Bench bias_op at all ten corners keeps the amplifier's output device and tail out of
       triode by 15 mV or more (least at ss_hot), and VLOCM at its target (doc/prelayout.rst). The
       loop gain and phase margin at the 1.08 V corners were not measured
       (miss:review_vlocm_loop_gain).
   * - B3
     - moderate
     - The bias branches carry about 6.3 times the reference current, 0.25 mA at tt and 0.31 mA
       at ff_hot, against the plan's 0.1 and 0.15 mA, which leaves little of the 3 mA at ff_hot.
     - Spec row supply_current on bench conversion: 2.75 mA at ff_hot, and bench bias_op:
       2.74 mA at ff_hot_low, the most of the ten corners. The analysis's budget already counts
       0.32 mA for the bias block at tt (doc/analysis.rst). Mismatch widens the spread (B7).
   * - B4
     - moderate
     - If start-up node K kept its level through power-down, the injector could stay disarmed at
       wake and the reference never start. One inverter also releases the pulls and arms the
       injector together.
     - K has a pull-down that is always on (XMSD3, 0.15 um by 10 um), so it is low in
       power-down and the injector is armed at wake. Wakes from power-down at ss_cold and ff_hot,
       run with ngspice outside signoff on copies of the conversion deck that are not kept,
       started the reference. The wake bench will hold it (unbuilt:bench:wake).
   * - B5
     - minor
     - At wake RC has no path until the base nets rise, so the VGM mirror drives it towards VDD.
       In the reader's model VGM peaked at 0.970 V against 0.669 V final at ff_cold_high, which set
       the settling time there (0.64 us).
     - The wake bench with its final-gain row (unbuilt:bench:wake).
   * - B6
     - minor
     - The reference's amplifier must be of NMOS input, because the diodes sit 0.31 V under VDD
       at ss_low_passives, and every 1 mV of its offset moves the reference current by about
       1.15 %.
     - The amplifier is NMOS input (ota_n in cells/qmix_bias.spice). Its offset is part of the
       mismatch run of B7.
   * - B7
     - serious
     - A 10-sample mismatch run of bench bias_op at tt
       (``signoff sim signoff/qmix.toml bias_op --schematic --samples 10 --corner tt``) gave a
       reference current of 36.9 to 49.0 uA (sigma 4.3 uA, 10.6 %), a supply current of 2.03 to
       2.73 mA (sigma 0.24 mA), VLOCM of 0.917 to 1.023 V (sigma 35 mV), and M1 and M3 from −11 to
       +7 % and from −34 to +63 % of design. The reference diodes (1 um at L 0.13 um), the
       replica's one M1 finger and the single M3 copy are too small to match, and the VLOCM drop
       follows the reference current. Amplifier input pairs and loads of four times the area
       gave 4.8 uA of sigma on the same seeds, so the amplifiers are not the cause.
     - Not mended. The reference at M1's length and density cannot be made larger without
       more current, so the trade between matching, density and supply current is open
       (miss:bias_mismatch). No spec row simulates mismatch of the supply or the gain.

Findings of the fourth round on the MGTR
----------------------------------------

Findings 18 to 20 of the plan's fourth review round concern the MGTR check and its law. Each is
covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - #
     - finding
     - covered by
   * - 18
     - A g3 swept at DC with the drain held does not describe the transconductor in the mixer,
       whose drain rides the common emitter.
     - bench gm_iip3 reads the channel current of M1 and M3 in the running mixer
       (``signoff sim signoff/qmix.toml gm_iip3 --schematic``), and its figure agrees with the
       currents through 0 V sources at the drains within 0.05 dB at tt
       (``python studies/mgtr_in_place/sense.py``, doc/prelayout.rst).
   * - 19
     - No VAUX reaches cancellation at ff_hot with the first M3, while ss_cold needs less g3.
     - M3 of 16 um with VAUX 0.5625 of VGM, picked by henquad.analysis.mgtr from the in-place
       sweep (``make analysis``, doc/analysis.rst, MGTR in place). A VAUX copy at a fixed density
       reached at best 17.5 dBm at the worst CI corner on the first MGTR's sweep. ``make gm-check``
       holds +20 dBm at the CI corners.
   * - 20
     - A ratio with M1's g3 as its denominator scatters over mismatch samples.
     - the gated figure is the absolute in-place IIP3. Mismatch samples at tt are measured and
       tabulated, not gated
       (``signoff sim signoff/qmix.toml gm_iip3 --schematic --corner tt --samples 10``,
       doc/prelayout.rst).

Review of the in-place MGTR law
-------------------------------

The new VAUX law (a fixed fraction of VGM from a divider on RC, M3 left out of the replica, M3
widened) was given with the requirements and the plan to a reader who had no part in it. The
reader ran the project's benches through signoff on the work tree of attempt 2 (M3 of 14 um at
0.5825 of VGM), copies of their run folders with one line changed, and a divider Monte Carlo.
Finding L1 was mended by attempt 3 (M3 of 16 um at 0.5625). The others stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 10 44 42

   * - #
     - severity
     - failing case
     - cover
   * - L1
     - serious
     - Attempt 2 gave 19.02 dBm at ff_hot, and no divider ratio from 0.55 to 0.64 lifted it
       over 18.9 to 19.0 dBm there. The table's prediction was 1.9 dB high at ff_hot, because it was
       taken on the first bias, where M1 ran at another current.
     - attempt 3, picked on a sweep of attempt 2 itself, whose prediction holds within 0.1 dB:
       21.03, 21.45 and 20.97 dBm from ``make gm-check``.
   * - L2
     - serious
     - On attempt 2, five of the seven crossings were under +20 dBm (ss_hot 14.72, ff_hot_low
       13.38, ff_cold_high 14.77, ss_low_passives 19.01, fs 19.84 dBm). ff_hot_low has the bias of
       ff_hot and is 5.6 dB worse, so the cancellation depends on the supply and the drain
       waveform, which a law taken from VGM cannot sense.
     - measured on attempt 3 at the crossings
       (``signoff sim signoff/qmix_crossings.toml gm_iip3 --schematic``, doc/prelayout.rst), not
       gated, and listed as miss:gm_iip3_crossings. A law that senses the drain (RD) is left to the
       second bias block.
   * - L3
     - moderate
     - The divider's source resistance (about 234 kohm at tt, 340 kohm at ss_cold) with about
       2 pF on VAUX settles VAUX in about 1.2 us at ss_cold: 50 mV under its operating point 2 us
       after PD falls. The wake rows pass because M3 carries under 4 % of the gain.
     - not mended. A 240 kohm divider did not find its operating point at ss_cold and a 480 kohm
       one moved M1's current and missed +20 dBm (doc/prelayout.rst), so the divider stays at
       960 kohm, listed as miss:vaux_wake_settling.
   * - L4
     - moderate
     - At ss_cold M3 carries 0.5 uA, 0.1 % of M1, in a narrow notch: a common shift of 8 mV on both
       M3 gates took attempt 2 from 25.9 to 21.8 to 22.4 dBm at ss_cold and to 21.2 to 23.8 dBm at
       tt. The reader estimates 5.5 mV of sigma on M3's gate drive, mostly from the one-finger
       replica M1, before the reference's own spread.
     - the ten mismatch samples of gm_iip3 at tt (doc/prelayout.rst), not gated. A matched
       multi-finger replica belongs to the second bias block.
   * - L5
     - moderate
     - The plan holds M3 within 5 % of the reference's current with VAUX from an M3 copy, and the
       change drops that check. M3 now runs from 0.5 uA at ss_cold to 36 uA at ff_hot.
     - the project's row bias_m3_current is replaced by bias_vaux_law (VAUX over VGM within 1 %
       of the drawn fraction, bench bias_op, signoff/qmix_rows.toml): +0.47, +0.75 and +0.10 % at
       the CI corners. The plan's transconductor and bias sections still describe the copy.

Review of the second bias block
-------------------------------

The plan of the second bias block (28 MOS: the reference kept, the PMOS cascodes and five of the
ten power-down devices removed, a four-device start-up, the replica at a sixth of M1, .nodeset
lines at the tt levels) was given with the issue's requirements, the specification's limits and the
first and planned netlists to a reader who had no part in it. The reader ran the planned block
alone with a stand-in replica on decks of its own (ngspice 45, the kit's corner and mismatch
libraries) and read the rest. Its findings are below with the runs that now cover them; the
figures of the cover are those of the whole qmix on the drawn cells (doc/prelayout.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 10 44 42

   * - #
     - severity
     - failing case
     - cover
   * - S1
     - blocking
     - The reference's sigma was 15.5 % over 100 samples of the block alone at tt, against the
       3 % of the issue. A split by groups gave the diodes 11.1 %, the amplifier XART 5.6 %, the
       PMOS mirrors 1.7 % and the rppd 0.3 %, and an amplifier eight times larger cut its share
       to 1.5 %.
     - Not met. bias_op with 20 samples at tt gives 15.2 %. The larger amplifier, run whole on the
       same decks, gave 13.1 % over 59 samples and one sample in a second state at 95 uA, so it
       was not taken (doc/prelayout.rst, Reference accuracy, attempt d). miss:bias_reference_sigma.
       The samples with the highest reference current saturate the switches and fail the +2 dBm
       of iip3 under mismatch (miss:iip3_mismatch).
   * - S2
     - blocking
     - At the reference's sigma the two new rows, supply_current_mismatch and
       conversion_gain_mismatch at ff_hot, were likely to fail.
     - Run: ``signoff sim signoff/qmix_crossings.toml conversion --schematic --samples 10
       --corner ff_hot,ss_cold,ss_low_passives``. At ff_hot four of ten samples draw 3.02 to 3.27 mA and two give 5.88 and 4.87 dB, so both rows miss; sample 3 gives 4.1 to 4.9 dB at all three corners. Listed as
       miss:supply_current_mismatch and miss:conversion_gain_mismatch.
   * - S3
     - blocking
     - VLOCM carried a 48 mV sigma, 37 mV of it from XMVS (one 1 um copy of the narrow diode)
       and 33 mV from the reference, against a drain and Vbc room of −26 to +21 mV at ss_cold.
     - Not mended: VLOCM is not servoed on the replica drain. bias_op with 20 samples gives a
       VLOCM sigma of 47 mV and a drain sigma of 41 mV. Over ten samples the lowest drain reaches 0.198 V at ss_cold and the largest Vbc 0.59 V at ss_cold and 0.65 V at ss_low_passives, past the 0.5 V of the analysis. miss:bias_vlocm_mismatch.
   * - S4
     - blocking
     - M3 has no replica and no figure, and the plan did not say that VAUX keeps the law of the
       MGTR study.
     - VAUX keeps that law, 0.5625 of VGM from the divider on RC; bias_vaux_law holds it within
       +0.18 to +0.76 % at the ten corners (bias_op). M3's current is given at the ten corners
       (0.51 uA at ss_cold to 36.8 uA at ff_hot) and under mismatch (sigma 28.8 %, 20 samples);
       it is set by its gate, so it has no current replica. The in-place check, ``make gm-check``,
       gives 22.26, 20.52 and 20.10 dBm at the CI corners, all at +20 dBm or more. M1 spreads −14.5 to +14.2 % of design (sigma 6.95 %) under mismatch. miss:bias_mismatch_m1_m3.
   * - S5
     - should fix
     - With the nodesets the operating point solved directly only at tt, and with PD high the
       nodesets, which hold the enabled levels, made tt need gmin stepping.
     - Stated as found: studies/op_convergence gives 200 direct solutions at tt and stepping on
       every seed at ss_cold and ff_hot, with no failure in 600 (miss:op_convergence). The
       powerdown and wake benches at the CI corners found their operating points (spec run of
       this change, powerdown and wake each took dynamic or true gmin stepping at all three corners).
   * - S6
     - should fix
     - The start-up pulls PG close to VSS, so RC peaks at 1.08 to 1.26 V and VLOCM overshoots by
       50 to 80 mV before settling.
     - The wake bench at the CI corners gives 0.346, 0.742 and 0.258 us and 1.201, 1.081 and 1.321 V at tt, ss_cold and ff_hot, with vce_max_v over the whole run.
       The wake at the seven crossings and under mismatch belongs to issue 11
       (unbuilt:study:crossings).
   * - S7
     - note
     - The uncascoded PMOS leaks three times as much in power-down, 0.36 uA against 0.12 uA at
       ff_hot for the block alone.
     - The powerdown bench gives 0.36 uA for the whole qmix at ff_hot, against the 2.0 uA limit.
   * - S8
     - note
     - XMRC and XMV1 run at other drain voltages than the reference mirror, and the divider
       draws from the replica feed.
     - bias_op at the ten corners: M1 at −0.61 to −1.57 % of design, and XMRC and XMV1 keep
       0.18 V and 0.12 V or more over vdss (doc/prelayout.rst, Bias operating point).
   * - S9
     - should fix
     - The break points of the loops and the corners of each were not stated.
     - studies/bias_loops/README.rst states each break and gives the three loops at all ten
       corners: phase margins of 88.2, 61.2 and 98.2 degrees or more. The VLOCM compensation was
       changed on that study (0.5 pF with an rhigh in series).
   * - S10
     - should fix
     - The instance table, the block's measured cost and the figures before and after
       num_threads=1 were missing.
     - doc/prelayout.rst, Instances of the bias block and Cost of the bias block; the conversion
       bench at the CI corners gives the same figures with and without num_threads=1.

The findings of the third and fourth rounds of the project's design review that the second bias
block answers are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - finding
     - case
     - cover
   * - 13
     - The reference sets every die's current with 10.6 % sigma, so about one die in five was
       computed to draw more than 3.0 mA at ff_hot.
     - Not met: 15.2 % over 20 samples of bias_op at tt (S1). The project row
       supply_current_mismatch runs beside the crossings: four of ten samples at ff_hot draw 3.02 to 3.27 mA (miss:supply_current_mismatch).
   * - 14
     - The gain margin at the hot corners does not survive mismatch, and the replica's M1 is a
       single finger.
     - The replica is two of M1's fingers under Nx = 2 switches. conversion_gain_mismatch:
       two of ten samples at ff_hot give 5.88 and 4.87 dB (miss:conversion_gain_mismatch). The 8-sample wake run at ss_cold was not repeated.
   * - 16
     - VLOCM has less room than its mismatch, and its loop's gain and margin were not measured.
     - The loop: studies/bias_loops at ten corners, 61.2 degrees or more (S9). The room: S3,
       not met.
   * - 21
     - A percentage cap on the block's cost would remove parts that hold rows.
     - The block's instance table gives each instance its function and row, and its cost is
       measured beside the core's (doc/prelayout.rst, Instances and Cost of the bias block).
   * - 22
     - The CI budget does not fit in an hour.
     - Not met. The spec check of the second block took 6,838 s of user time (``signoff run
       signoff/qmix.toml --only spec`` on eight cores), about 57 minutes of two cores before
       pytest, the transconductor check and its fault, so CI still runs past 60 minutes on two
       cores (miss:ci_time).

Findings 11 and 12 of the plan's second review are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - finding
     - case
     - cover
   * - 11
     - The crossings ran only the shortest bench, after layout.
     - ``signoff run signoff/qmix_crossings.toml --only spec`` on the schematic of 18f120b: every
       binding row at the ten corners, all met where measured; the twotone bench refuses
       ff_hot_low and fs (miss:crossings_iip3_refused). The extracted run waits for the layout
       (unbuilt:study:crossings). doc/crossings.rst.
   * - 12
     - No bench entered power-down from operation.
     - Bench wake raises PD again at 3 us with the LO and RF on; in the crossings run hbt_vce is
       1.342 V or less at the ten corners, the lowest drain after the edge −0.5 mV or higher, and
       the current after it 0.36 uA or less. The drains are clamped in power-down; the wake runs
       before and after the clamps are in doc/crossings.rst. The reversed-pull fault waits for the
       bias layout (unbuilt:fault:pd_pull_reversed).
