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
     - signoff run: step, loop and function benches at ss_cold. Block run:
       Ron at most 23.9 ohm at ss_cold and 26.1 ohm at ff_hot from 0.5 to
       1.3 V (schematic). The Ron bench is not in CI.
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
     - signoff run: trim bench at all five corners. The run at ss
       transistors with low capacitors is not made yet.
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
     - Block run: the 5 V device peaks at vdd + 1.24 V. Three 1.8 V devices
       exceed vdd by up to 1.2 mV for a few ps at the ``on`` edge, which is
       still open and listed in ``signoff/pending``. Not in CI.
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
