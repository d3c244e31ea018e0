.. ============================================================================
.. design_review.rst   Plan review findings and their coverage
.. ============================================================================

Design review
=============

1. Result
---------

The plan was reviewed against the specification before circuit work, by
reading only, and every finding below was worked through with a concrete
case. A second review of the plan later added findings 12 and 13. The table
gives each finding with its failing case, its severity, the fix and the run
that covers it. "signoff run" means the configuration ``signoff/azot.toml``
run whole, as CI does. "Block run" means a characterisation of one cell that
was run once outside CI and is not repeated by it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold: transmission gates at vcm = 0.8 V do not conduct, so the
       flip-around switches and the output short fail.
     - serious
     - Both are ``azot_bootstrap`` instances (five in all).
     - signoff run: step, loop and function benches at ss_cold. Row
       ``ron`` of ``signoff/azot_bootstrap.toml``: Ron at 0.5, 0.9 and
       1.3 V on the extracted switch at tt, ss_cold and ff_hot.
   * - 2
     - ss_cold: a pfet_01v8 pair at 0.45 V leaves its tail in triode.
     - serious
     - The pair is pfet_01v8_lvt, vcmx is 0.45 V.
     - signoff run: step bench at vicm 0.8, 0.9 and 1.0 V and cmfb bench at
       every corner. Block run: tail margin at least 134 mV over Vdsat from
       0.2 to 0.6 V at ss_cold and ss_hot.
   * - 3
     - ff corners: a 4 fF trim unit shrinks more than the Cs unit, so the
       half span falls under 12 mV.
     - serious
     - Cs, the DAC, its bridge and its attenuation use one 25 fF unit.
     - signoff run: trim bench at all five corners, and in
       ``signoff/crossings.toml`` at ss transistors with low resistors and
       capacitors and at ff transistors with high ones.
   * - 4
     - The DAC's charge leaves through Cs inverted, so the trim procedure
       refused every part.
     - serious
     - The offset rises with the code, and the procedure refuses a wrong
       sign.
     - signoff run: trim bench prints a signed step. pytest: wrong sign and
       swapped readings are refused.
   * - 5
     - INL of 0.15 code at codes 4 and 27 pushes the residual to 0.63 mV.
     - serious
     - INL at most 0.05 code, step 0.83 mV.
     - pytest: synthetic DAC with +0.05 and -0.05 code of INL in both
       patterns. signoff run: 16-sample offset bench at five points.
   * - 6
     - ss_hot: the settling budget ignored the second pole.
     - serious
     - The loop crossover is budgeted with its phase margin.
     - signoff run: loop bench prints crossover and margin, step bench runs
       at 5 and 8 MS/s at every corner.
   * - 7
     - The offset bench would take 51 minutes of CI.
     - serious
     - Two short runs a sample, both from the settled state of the slow
       nodes. Start-up has its own bench.
     - signoff run: the CPU time of every bench is in its report.
   * - 8
     - ff_cold: the gate discharge device of the bootstrapped switch sees
       2.6 V.
     - serious
     - The discharge device is nfet_g5v0d10v5.
     - Block run: the 5 V device peaks at vdd + 1.24 V. signoff run: row
       ``stress`` holds every 1.8 V device of the whole core at or below
       vdd. It is missed after three attempts and listed in
       ``signoff/pending``.
   * - 9
     - ss_cold at 8 MS/s: ``ready`` rose before the first CMFB refresh.
     - serious
     - ``azot_ctrl`` raises ``ready`` 64 cycles after reset.
     - Not built yet (``azot_ctrl``), listed in ``signoff/pending``.
   * - 10
     - Distortion terms that compress the peaks add in amplitude, so a power
       sum hides 3 dB.
     - minor
     - Amplitude budget, and the model adds terms as waveforms.
     - signoff run: thd bench at every corner. The model is not built yet.
   * - 11
     - ss_cold: the switch's Ron spreads 35 to 55 % over the input range.
     - minor
     - The switch is budgeted by the HD3 that it causes.
     - Block run: HD3 from the Ron curve at most -132 dBc at every corner.
       Not in CI.
   * - 12
     - The trim pins of the whole macro are seen only at code 16, so two
       swapped or stuck bits pass every row.
     - serious
     - The trim bench steps codes 0, 1, 2, 4, 8, 16 and 31 and holds every
       code within half a step of the line through codes 0 and 31.
     - signoff run: row ``trim_bits`` on ``azot_core``, and the planted
       fault ``trimdac_bits_swapped`` must fail it. The same bench on
       ``azot`` waits for ``azot_ctrl`` and is listed as not built yet.
   * - 13
     - A 10 us supply ramp can start the bias by coupling alone.
     - serious
     - The start-up circuit has a DC path and switches itself off.
     - signoff run: rows ``startup_slow_ramp`` (10 ms ramp) and
       ``startup_release`` (zero-current state released at full supply).

2. Review of the first whole circuit
------------------------------------

The first whole circuit was reviewed from its netlists, decks and
waveforms, with runs at ss_cold, ff_hot and ff_cold and from far-off start
states. The table below gives each finding, numbered on from the plan's,
with the fix and what covers it now. Findings 23 to 25 came later, from the
model's block runs and the whole macro with its logic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The phase-margin rows came from a substitute network: ideal gate
       sources on the switches, a controlled source closing the common-mode
       loop, and no boost-capacitor load on the outputs.
     - serious
     - The loop bench is the core's hold network of real cells, all five
       switches included. Floating capacitors get 1 Gohm paths with bench
       sources set from a transient of the same bench, corrected until the
       operating point matches it, because 0.65 nA of leakage at 125 C
       would otherwise move a boosted gate by 0.6 V.
     - signoff run: rows ``phase_margin``, ``cm_phase_margin`` and
       ``cm_track_phase_margin``, each the worst of the quiescent point and
       the outputs held at 0.5 and 1.1 V. The ``holdstep`` bench prints the
       small-step and full-scale overshoot beside them. It has no row, so
       it is run with ``signoff sim`` and not by signoff run.
   * - 15
     - The function bench read each level one level late, so -FS was never
       read, and ran at vicm 0.9 V only.
     - serious
     - Each level is read 90 % into its second hold, and the run prints no
       figure when the levels read do not span -FS to +FS. It runs at vicm
       0.8, 0.9 and 1.0 V.
     - signoff run: rows ``function`` and ``function_tt``.
   * - 16
     - Power-up was never simulated. Every core bench starts from .ic
       values on the CMFB node and the outputs.
     - serious
     - The ``powerup`` bench ramps the supply with the clock running, from
       every node at zero and again from the CMFB node at vdd, with no
       operating point. No circuit change was needed.
     - signoff run: row ``powerup``, holds until every hold is within 3 mV
       of held error and 15 mV of common mode, at most 32, at every corner.
   * - 17
     - The clock windows were taken at vdd/2 on the phase lines of a core
       with no start state. At the switches the p2 switches conducted
       before the p1 switches stopped at ff_hot, and each discharge device
       lifted p1 to 0.15 to 0.24 V.
     - serious
     - Windows are taken at the switch channels of a settled core. The
       clock generator was mended (``doc/failures.rst``, note 11).
     - signoff run: the five window rows at every corner, and at the eight
       crossing corners of ``signoff/crossings.toml``.
   * - 18
     - Device stress was understated: up to 2.09 V on 1.8 V devices of the
       switch and 0.23 V past the rails inside the clock generator, whose
       inner nodes had no wire load.
     - serious
     - Wire loads on the clock generator's inner nodes, stronger p1
       drivers, short feedback stages, NAND stacks reordered.
     - signoff run: row ``stress`` from the ``stress`` bench, every 1.8 V
       device of the whole core. Missed after three attempts, 90 to 124 mV
       over vdd, and listed in ``signoff/pending``.
   * - 19
     - vrefp, vrefn and vcm came from ideal sources, so the DAC's charge and
       the crowbar of the reference switches were never seen.
     - serious
     - Every core bench feeds the three levels through 50 ohm with a 2 pF
       kit MIM at the pin. The vrefp switches are gated by p1b and the
       vrefn paths by p2, so the two never conduct together.
     - signoff run: trim, offset and function rows.
   * - 20
     - The THD figure at tt was a flat floor of numerical error with no
       harmonic structure.
     - serious for the model
     - The thd bench runs with reltol 5e-5, abstol 5e-13, vntol 5e-7 and
       chgtol 5e-15. The study below shows the tt figure converged.
     - signoff run: rows ``thd_tt`` and ``model_thd_tt`` and the goal
       ``thd_agreement_db``.
   * - 21
     - ss_cold: outp overshot about 270 mV at the start of hold, thought
       to be the gain booster saturating.
     - moderate
     - Checked on the extracted core with the ``holdstep`` bench. The
       full-scale overshoot at ss_cold is 176 mV a side, and settling
       holds. The booster nodes were not saved, so the cause is not
       confirmed, and no clamp was added.
     - signoff run: ``settling`` row. ``signoff sim``: ``holdstep``
       bench.
   * - 22
     - vcmx dips 23 to 29 mV at each track start and recovers within
       0.5 mV only after 75 ns at ss_cold.
     - minor
     - None yet. Common mode only.
     - signoff run: stretch row ``settling_8msps``.
   * - 23
     - The OTA's gain over the output swing, read with the summing nodes at
       their real hold common mode, is 62 to 66 dB at mid-scale and falls
       to 61.2 dB at the swing edge at ss_hot, under the 62 dB that
       finding 10 asks for.
     - minor
     - The 61.2 dB came from the hold block's 2 Mohm DC paths (finding
       27). On the loop bench's network the redesigned OTA gives 79.8 dB
       at the swing edge at ss_hot, its worst corner.
     - signoff run: ``model`` bench, figures ``gain_db`` and
       ``gain_swing_db``, and rows ``thd`` and ``model_sndr``.
   * - 24
     - The noise frozen in hold, from ``.noise`` of the hold stage, is
       293 uV rms at tt and 385 uV at ff_hot, about three times the plan's
       budget of 5kT/1.9 pF. The folding current sinks give 56 % of it.
     - moderate
     - None yet. The model SNDR meets its 60 dB with 0.4 dB to spare at
       ff_hot. Listed in ``signoff/pending`` as a missed budget.
     - signoff run: row ``model_sndr`` at every corner.
   * - 25
     - azot_ctrl as 811 transistors of kit cells makes every transient of
       the whole macro about four times as long as the core's, so the
       whole power-up to ready (64 cycles) takes about 45 minutes a corner.
     - minor
     - The function and trim benches run on ``azot`` at every corner. The
       powerup row stays on the core, whose 17 holds at worst leave half
       of the ready count, and ``make powerup-ready`` runs the macro to
       ready at tt and ss_cold outside CI. The mismatch rows of the trim
       DAC, its crossing rows and its planted fault run on the core
       (``trimcore`` bench). THD mismatch takes 2 samples and the trim DAC
       4. The function, thd, trim, offset, step, clocks, stress, holdstep,
       codetime and powerup benches take short steps only around their
       edges (section 3).
     - signoff run: rows ``function``, ``trim_bits``, ``logic_bench``.
       ``make powerup-ready``, recorded in ``doc/datasheet.rst``.

3. THD convergence
------------------

The thd bench was run at tt with tighter tolerances in turn until halving
them again moved the figure by less than 1 dB. Each run used ``tran 0.1n``,
whose step is also the maximum step, and trapezoidal integration. The
table gives the THD, the floor per bin (the mean power of the 22 bins that
hold neither DC, the signal nor a harmonic), the second and third
harmonics, and the run time on one core. The runs were made with
``signoff sim signoff/azot.toml thd --corner tt --samples 0`` on the
extracted core.

.. list-table::
   :header-rows: 1

   * - reltol, abstol, vntol, chgtol
     - Max step
     - THD
     - Floor
     - HD2, HD3
     - Time
   * - 1e-3, 1e-12, 1e-6, 1e-14 (defaults)
     - 0.1 ns
     - -93.4 dBc
     - -102.2 dBc
     - -101.5, -104.9 dBc
     - 4 min 13 s
   * - 1e-4, 1e-12, 1e-6, 1e-14
     - 0.1 ns
     - -117.6 dBc
     - -136.4 dBc
     - -139.4, -118.3 dBc
     - 5 min 20 s
   * - 5e-5, 5e-13, 5e-7, 5e-15 (the bench)
     - 0.1 ns
     - -119.5 dBc
     - -137.8 dBc
     - -140.3, -120.1 dBc
     - 5 min 56 s
   * - 2.5e-5, 2.5e-13, 2.5e-7, 2.5e-15
     - 0.1 ns
     - -119.4 dBc
     - -147.5 dBc
     - -158.3, -119.5 dBc
     - 7 min 11 s
   * - 5e-5, 5e-13, 5e-7, 5e-15
     - 50 ps
     - -119.1 dBc
     - -151.2 dBc
     - -158.0, -119.2 dBc
     - 8 min 17 s

At the default tolerances every bin stands between -100 and -106 dBc and
the THD is eight bins of floor. Comparing those samples with the tightest
run, the residue is ten times larger where the input slope is steep, so the
error is in the sampling instant (about 2.8 ps rms), most likely where the
p1e edge out of the clock generator is crossed with 0.1 ns steps. At the
bench's setting the figure is set by the third harmonic, 18 dB above the
floor, and it moves 0.07 dB when the tolerances are halved again and
0.41 dB when the step is halved. At ff_hot the same setting gives
-99.1 dBc, with the third, fifth and seventh harmonics at -99.3, -114.6 and
-125.8 dBc against a floor of -140.6 dBc, as before. A converged run costs
about 40 % more time, so the ``thd_mismatch`` row takes 2 samples in
place of 8 (finding 25). The spectrum measurement prints ``floor_dbc`` and
``thd_above_floor_db`` beside the THD, so a floor that rises is seen.

The thd bench now places a breakpoint every 0.2 ns from 0.5 ns before to
8 ns after each sampling edge and allows steps of up to 2 ns elsewhere.
Every sample is then taken on the same time points, so the integration
error becomes a fixed delay of 0.1 to 1 ps. Against the fixed 0.1 ns step
of the table, on the same netlist, the THD moved from -123.09 to
-122.38 dBc at tt and from -107.89 to -107.93 dBc at ss_cold, the floor
fell by 4 to 9 dB, and the run took 0.3 to 0.5 of the time. At ff_cold
the old figure stood 2.9 dB above its floor and the new one reads 6.7 dB
lower. These runs were made with ``signoff sim`` at -j 1 on a shared
machine.

4. Review of the drawn core and the hold stage
----------------------------------------------

The landed macro was reviewed twice more: once with its drawn cells, the
model and the logic, and once after the local loops were opened and the
hold noise split by device. The findings below are those that the hold
stage's redesign answers. Findings 30 to 33 and 38 (trim code timing,
device stress, the documents and the route to azot_ctrl) are still open. Every figure in the fix column is from ``signoff sim`` at the
corner named, on the schematic of the OTA, CMFB and bias cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Model SNDR 60.40 dB at ff_hot against 60 dB, with 385 uV rms of
       hold noise. The folding sinks gave 57 % of the noise power and the
       hold loop crossed over at 90 to 162 MHz, where settling needs about
       25 MHz.
     - serious
     - The sinks are degenerated by 160 ohm of poly (eight units), each
       output carries 0.45 pF of MIM, and the tail runs at 400 uA. The
       loop now crosses over at 55 to 96 MHz, and the hold noise is
       139 uV at tt and 185 uV at ff_hot.
     - signoff run: rows ``model_sndr`` and ``model_sndr_margin`` (at
       least 63 dB) at every corner; the noise table of the datasheet.
   * - 27
     - The model's OTA gain read 63.9 dB at tt through 2 Mohm DC paths,
       and the pending line gain-azot_ota quoted that false figure.
     - serious
     - The model reads the gain through 100 Mohm paths, on the hold
       network with the real CMFB and off switches.
     - signoff run: row ``gain_agreement`` at every corner.
   * - 28
     - No bench opened the boosters, the cascode-bias loops or the vcmx
       follower, and the common-mode loop's smallest \|1+T\| of 0.378
       was held by no row.
     - serious
     - ``bench/loops.py`` opens every local loop with a Tian probe at
       device terminals found by their nets, at mid-swing, both swing
       ends and in track. The vcmx follower is judged by its step.
     - signoff run: rows ``booster_phase_margin``,
       ``cascode_loop_phase_margin``, ``replica_phase_margin``,
       ``diode_loop_phase_margin``, ``bias_loop_gain_margin``,
       ``vcmx_overshoot``, ``vcmx_settle`` and ``cm_return_ratio_min``.
   * - 29
     - cm_output_mismatch read 13.4 mV against 15 mV in its fourth
       sample, a start-up transient, since the bench started cmfb at the
       nominal level. The w=6 replica did not match the w=105 sinks.
     - serious
     - The replica is one sixteenth of the sinks in the same 3 um fingers
       with a sixteen-fold resistor of the same poly units, to be drawn in
       common centroid with them. The bench first reads the gap between
       the sinks' gate and cmref in one hold, then starts from the state
       that gap settles to.
     - signoff run: row ``cm_output_mismatch`` with 16 samples at tt and
       ff_cold.
   * - 34
     - The NMOS boosters and the replica loop had 24.0 and 19.3 deg of
       phase margin at tt, 17.8 and 11.6 deg at ff_cold, and the
       replica's fold node drove both booster references.
     - serious
     - 0.4 pF of MIM at each booster output brings its crossover to 16 to
       25 MHz, below the fold-node pole, with 82 to 83 deg. The booster
       references take the replica's fold level through 40 kohm and
       0.5 pF, a pole near 8 MHz. The replica has 78 to 81 deg.
     - signoff run: the loop rows of finding 28 at every corner;
       ``holdstep`` prints the booster gates' ring and the reference's
       movement in hold beside its step.
   * - 35
     - The model's OTA gain disagreed with the loop gain over the
       feedback factor by up to 5.9 dB at ff_hot at the swing edge. Its
       hold block had an ideal common-mode source and no off switches.
     - serious
     - The model's hold block holds the real CMFB and the off switches,
       and the model bench runs the loop bench's circuit at the same three
       points.
     - signoff run: row ``gain_agreement`` (at most 2 dB) at every corner.
   * - 36
     - The noise split put every booster and cascode-boost device in the
       bias group (130.8 uV at tt, 162.2 uV at ff_hot).
     - serious
     - ``azot/noise.py`` groups them as ``boosters`` and
       ``cascodeboost``, apart from the replica and the bias devices.
       With the booster compensation and the lower loop bandwidth they
       give 28 and 28 uV at tt and 43 and 35 uV at ff_hot.
     - signoff run: the model bench's ``hold_noise_*_uv`` figures;
       pytest ``tests/test_noise.py``.
   * - 37
     - The vcmx follower opened at its gate read T = -139.7 dB, and its
       kick returned after 83.1 ns at ss_cold against the 62.5 ns track
       at 8 MS/s.
     - minor
     - A probe in series with its source reads the same, so the follower
       is held by its step (``doc/failures.rst``, note 24). It now runs at
       40 uA, twice the current at the same density.
     - signoff run: rows ``vcmx_overshoot`` (at most 0.2 of the dip) and
       ``vcmx_settle`` (at most 62 ns, within the track at 8 MS/s) at every
       corner.

5. Open observations
--------------------

The first OTA showed a phase notch of the common-mode loop near 290 MHz,
where the smallest distance of the loop gain from -1 was 0.38 at ff_cold.
With the boosters compensated the smallest distance in hold is 0.86 at
ff_cold, held by the row ``cm_return_ratio_min``. The notch went with the
booster crossover, which points at the boosters as its cause.

A DC sweep of the hold network, made for the model's hold block, needs gmin
stepping at every point and at ff_cold falls into states where the OTA has
no gain. The cause is thought to be in the OTA's replica and booster loops
and is not confirmed. The model's hold block takes its transfer curve from a
slow transient ramp instead, which matched the DC sweep at tt to 0.1 nV.

The boost capacitor of the input switch drawn at a tenth of its size raises
Ron to 50 to 342 ohm at ss_cold in the model's switch block, but the model
THD only reaches about -70 dBc, so neither model row would catch that slip.
The planted model fault is an OTA bias device drawn too long instead.

A full Magic DRC of the routed azot_ctrl finds 24 licon.8a errors. A lone
dfrtp_1 read from the kit's own GDS reports the same rule, so they are
thought to come from the kit cells as Magic reads them. The flow's own
routing DRC and antenna checks, which the ``flow_violations`` row counts,
are clean. The flow's LVS was not run.
