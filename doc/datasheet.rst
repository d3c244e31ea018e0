.. ============================================================================
.. datasheet.rst   AZOT track-and-hold datasheet
.. ============================================================================

AZOT 5 MS/s fully differential track-and-hold
=============================================

1. Description
--------------

AZOT is a fully differential track-and-hold hard macro for SKY130 at 1.8 V.
It samples a 1.2 V peak-to-peak differential input at 5 MS/s for a 10-bit
converter, and holds it on outputs that drive 1 pF per side. Each input is
sampled on the bottom plate of a 1 pF capacitor, so the sampling instant is
set by the top-plate switches alone. The bottom plate is driven through a
bootstrapped switch, whose resistance stays nearly constant over the input
range. In hold the same capacitors are flipped round a folded-cascode OTA
with switched-capacitor common-mode feedback, which gives a gain of one
without a capacitor ratio. A 5-bit capacitive DAC trims the offset. Its code comes
from pins through a small logic block, azot_ctrl, which registers the code
at the start of each track phase and raises ``ready`` 64 cycles after
reset.

2. Block diagram
----------------

The diagram shows one half of the differential path and the shared blocks.

::

                  p1                           p2
     inp ──100 Ω──[azot_bootstrap]──┬──────[azot_bootstrap]──┐
                                    │ bot_p                   │
                                 ═══╪═══ Cs_p 1 pF            │
                                    │ top_p                   │
     vcmx ───────[azot_switches]────┼──[azot_trimdac]         │
                    p1e             │     vrefp vrefn         │
                                    └──(-)[azot_ota](+)───────┴──► outp
                                               ▲ cmfb ────────────► outn
                                 outp, outn ──[azot_cmfb]◄── vcm
     clk ──[azot_clkgen]──► p1, p1b, p1e, p2, p2b
     vdd ──[azot_bias]────► ibias, vcmx
     trim[4:0], rst_n ──[azot_ctrl]──► code[4:0] to azot_trimdac, ready

3. Pins
-------

The macro ``azot`` (``spice/azot.spice``) has the pins below. The
converter supplies ``vcm``, ``vrefp`` and ``vrefn`` from its own reference
buffer, so these levels do not follow the supply. Every bench feeds each of
them through 50 ohm with a 2 pF decoupling capacitor at the pin, the inputs
through 100 ohm, and the clock through 200 ohm with 1 ns edges.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Source impedance
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, 0 V
     -
     - only supply, analog and logic
   * - inp, inn
     - analog in
     - vicm +- 0.3 V each, vicm 0.8 to 1.0 V
     - 100 ohm
     - differential input, 1.2 V peak-to-peak full scale
   * - outp, outn
     - analog out
     - 0.8 V +- 0.3 V each
     -
     - held output, 1 pF load per side
   * - vcm
     - analog in
     - 0.8 V
     - 50 ohm, 2 pF
     - output common-mode target
   * - vrefp, vrefn
     - analog in
     - 1.1 V, 0.5 V
     - 50 ohm, 2 pF
     - trim DAC references
   * - clk
     - digital in
     - 5 MHz (8 MHz stretch), 50 % duty
     - 200 ohm, 1 ns edges
     - high is track, the falling edge samples
   * - trim0 to trim4
     - digital in
     - static
     -
     - offset code, 0 to 31, offset rises with the code
   * - rst_n
     - digital in
     - active low
     -
     - resets azot_ctrl, which sets code 0 and clears ready
   * - ready
     - digital out
     -
     -
     - high from the 64th rising clock edge after reset is released

4. Operating conditions
-----------------------

Every row in section 6 is held at the five corners below, which tie slow
transistors to the low supply and fast ones to the high supply at both ends
of the temperature range. Eight more corners outside this box (for example
slow transistors at the high supply, and the mixed sf and fs corners) are
run by ``make crossings`` and tabulated in ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and capacitors
     - vdd
     - Temperature
   * - tt
     - typical
     - typical
     - 1.80 V
     - 27 C
   * - ss_cold
     - slow
     - high
     - 1.62 V
     - -40 C
   * - ss_hot
     - slow
     - high
     - 1.62 V
     - 125 C
   * - ff_cold
     - fast
     - low
     - 1.98 V
     - -40 C
   * - ff_hot
     - fast
     - low
     - 1.98 V
     - 125 C

At every corner vicm is 0.9 V, vcm 0.8 V, vrefp 1.1 V, vrefn 0.5 V and the
clock 5 MHz. The function bench also runs at vicm 0.8 and 1.0 V.

5. Timing
---------

A sample is taken at the falling edge of ``clk`` and held until the next
rising edge. The clock generator derives the phases below from ``clk``, and
each window is taken where the switch channels start or stop conducting.

.. list-table::
   :header-rows: 1

   * - Event, from the falling edge of clk
     - Window
   * - top-plate switches off (p1e falls), the sampling instant
     - 0.2 to 2 ns
   * - bootstrapped p1 switches off, after p1e
     - 0.3 to 1.5 ns
   * - flip-around p2 switches on, after p1
     - 0.5 to 2 ns
   * - flip-around p2 switches on, after clk
     - at most 5 ns
   * - p1 switches on, after p2 switches off (rising edge)
     - at least 0.5 ns
   * - output read by the converter
     - 90 ns into hold (56 ns at 8 MS/s)

azot_ctrl takes the trim pins at each rising edge, the start of track, so a
new code never reaches the DAC inside a hold. Reset is asserted at once and
released through a two-stage synchroniser, so the first code after reset is
taken at the third rising edge, and ``ready`` rises at the 64th.

6. Control logic
----------------

azot_ctrl (``rtl/azot_ctrl.sv``) holds the registers below. It is taken
through the stock OpenROAD flow for sky130hd by ``flow/run.sh``, closed at a
100 ns clock, and simulated in the macro as the routed netlist of kit cells
at transistor level (``flow/netlist.py``, 54 cells, 811 transistors).

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Function
   * - reset synchroniser
     - 2
     - 0
     - releases the other registers at a rising edge
   * - trim
     - 5
     - 0
     - code to the trim DAC, taken from trim0 to trim4 at each rising edge
   * - count
     - 6
     - 0
     - rising edges since reset was released
   * - ready
     - 1
     - 0
     - set at the 64th rising edge, held until the next reset

The logic rows come from the ``logic`` bench (``bench/logic.py``), which
runs the self-checking testbench ``rtl/azot_ctrl_tb.sv`` and the reset test
``rtl/azot_ctrl_reset_tb.sv`` in Icarus, and from the ``flow`` bench
(``bench/flow.py``), which runs the flow and times the routed block with
OpenSTA at one Liberty corner at a time (ss 100 C 1.60 V and ff -40 C
1.95 V) with a 5 % derate and the flow's parasitics.

7. Layout
---------

The bootstrapped switch and the sampling capacitor array are drawn, each by
a short Magic Tcl script in ``layout/``, and every bench of the core
simulates both from their extracted netlists (capacitance only). The other
analog cells are still schematics with estimated wire loads, and azot_ctrl
is the routed block of the flow. The table gives each drawn block as signed
off by its own configuration.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - DRC
     - LVS
     - Own row
   * - azot_bootstrap
     - 1083.8 um2
     - clean (KLayout, Magic)
     - match
     - Ron at most 23.5 ohm over 0.5 to 1.3 V (limit 40 ohm)
   * - azot_sampcap
     - 4257.3 um2
     - clean (KLayout, Magic)
     - match
     - Cs_p to Cs_n ratio error at most 0.015 % (limit 0.1 %)
   * - azot_ctrl
     - 60 um x 60 um die
     - 0 routing DRC and antenna violations after the stock flow
     - not run (the flow's LVS fails as installed)
     - flow rows in section 8

.. image:: azot_sampcap.png
   :width: 45%

.. image:: azot_bootstrap.png
   :width: 45%

.. image:: azot_ctrl.png
   :width: 45%

8. Performance
--------------

Every row of the specification is listed below with its figure at tt and
at the worst corner. The figures come from the clean-clone CI run of
commit 406b19b on 2026-12-24 (``.ci/run``, whose ``make test`` runs
``signoff run signoff/azot.toml``), every row of this section. The curves
of sections 10 to 12 are drawn from the same run by ``doc/plots.py``. The source column says
where each figure comes from:

- *macro*: the whole ``azot``, with the analog core and azot_ctrl as the
  routed kit cells at transistor level;
- *core*: ``azot_core`` alone;
- in both, ``azot_bootstrap`` and ``azot_sampcap`` are simulated from their
  extracted layouts and the other analog cells from their schematics with
  estimated wire loads;
- *model*: the Python model (``azot/model.py``) with its parameters from
  block runs of the same netlists at the same corner;
- *RTL* and *routed block*: azot_ctrl in Icarus and after the flow.

The offset rows hold 16 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst
     - At
     - Source
   * - function_tt, function: held error over a full-scale staircase
     - at most 3 mV
     - 0.462 mV
     - 0.509 mV
     - ff_hot
     - macro
   * - power
     - at most 3 mW at tt
     - 1.761 mW
     - 
     - 
     - macro
   * - settling: error 90 ns into hold after a full-scale step
     - at most 0.4 mV
     - 0.0008 mV
     - 0.0019 mV
     - ss_cold
     - core
   * - settling_8msps (stretch): the same at 8 MS/s
     - at most 0.4 mV
     - 0.0136 mV
     - 0.0507 mV
     - ss_hot
     - core
   * - thd, thd_tt: full-scale sine at 2.42 MHz
     - at most -62 dBc
     - -122.4 dBc
     - -107.9 dBc
     - ss_cold
     - core
   * - offset_trimmed: after trim at 27 C and 1.8 V
     - +-0.6 mV
     - -0.397 to 0.364 mV
     - -0.397 mV
     - sample 16
     - core
   * - offset_trimmed_drift: the same code at -40 and 125 C, 1.62 and 1.98 V
     - +-1.5 mV
     - 
     - -0.651 mV
     - -40 C, 1.62 V, sample 16
     - core
   * - trim_range: half the span of codes 0 to 31
     - at least 12 mV
     - 12.87 mV
     - 12.86 mV
     - ff_hot
     - macro
   * - trim_step: mean step of one code
     - 0.7 to 0.9 mV
     - 0.830 mV
     - 0.829 to 0.830 mV
     - every corner
     - macro
   * - phase_margin: differential loop in hold
     - at least 60 deg
     - 73.9 deg
     - 69.4 deg
     - ss_cold
     - core
   * - cm_phase_margin: common-mode loop in hold
     - at least 45 deg
     - 75.3 deg
     - 73.2 deg
     - ss_hot
     - core
   * - cm_output: output common mode with a 100 mV input common-mode step
     - at most 15 mV
     - 1.22 mV
     - 2.66 mV
     - ff_cold
     - core
   * - startup: bias cell from a fast supply ramp
     - at most 2 us
     - 0 us
     - 0 us
     - every corner
     - bias cell and OTA
   * - model_sndr: SNDR at full scale, noise estimated from .noise
     - at least 60 dB
     - 68.15 dB
     - 65.74 dB
     - ff_hot
     - model
   * - model_thd_tt
     - at most -62 dBc
     - -123.0 dBc
     - 
     - 
     - model
   * - thd_agreement_db: model against transistors at tt
     - at most 2 dB
     - 0.66 dB
     - 
     - 
     - model and core
   * - logic_bench: testbench failures
     - 0
     - 0
     - 
     - 
     - RTL
   * - logic_reset: outputs unknown after reset
     - 0
     - 0
     - 
     - 
     - RTL
   * - flow_setup_slow, flow_setup_fast: setup slack
     - at least 0 ns
     - 77.33 ns (ss), 78.91 ns (ff)
     - 
     - 100 ns clock
     - routed block
   * - flow_hold_slow, flow_hold_fast: hold slack
     - at least 0 ns
     - 0.338 ns (ss), 0.159 ns (ff)
     - 
     - 
     - routed block
   * - flow_violations: routing DRC, antenna, slew and capacitance
     - 0
     - 0
     - 
     - 
     - routed block
   * - stress: largest Vgs, Vgd or Vds of a 1.8 V device above vdd
     - at most 0 mV
     - 102.6 mV
     - 123.8 mV
     - ss_cold
     - core, **missed**

The stress row is missed after three recorded attempts
(``doc/failures.rst``, note 14). The excess sits at the clock generator's
last feedback stages and the p2b driver at the p2 edge. The setup slack at
the macro's own clocks is 97.3 ns at 125 ns and 157.3 ns at 200 ns (ss).

The project adds rows of its own for cases that the specification's rows
would not catch. They come from the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst
     - At
     - Source
   * - trim_bits: codes 1, 2, 4, 8 and 16 off the line through 0 and 31
     - at most 0.5 steps
     - 0.0002
     - 0.0008
     - ff_cold
     - macro
   * - startup_slow_ramp: bias cell after a 10 ms ramp
     - at most 2 us
     - 0 us
     - 0 us
     - every corner
     - bias cell and OTA
   * - startup_release: bias cell released from zero current
     - at most 2 us
     - 0.29 us
     - 0.41 us
     - ss_cold
     - bias cell and OTA
   * - cm_track_phase_margin: common-mode loop in track
     - at least 45 deg
     - 80.8 deg
     - 79.1 deg
     - ss_cold
     - core
   * - booster_phase_margin: NMOS gain boosters, main loop closed
     - at least 45 deg
     - 82.3 deg
     - 81.6 deg
     - ff_cold
     - core
   * - cascode_loop_phase_margin: PMOS cascode-boost loops
     - at least 45 deg
     - 87.8 deg
     - 87.6 deg
     - ff_hot
     - core
   * - replica_phase_margin: common-mode replica
     - at least 45 deg
     - 80.0 deg
     - 78.1 deg
     - ff_cold
     - core
   * - diode_loop_phase_margin: cascoded bias diodes
     - at least 45 deg
     - 90.4 deg
     - 90.4 deg
     - every corner
     - core
   * - bias_loop_gain_margin: constant-gm bias loop
     - at least 3 dB
     - 5.19 dB
     - 4.92 dB
     - ff_hot
     - core
   * - loops_operating_points: reached only by the transient fallback
     - 0
     - 0
     - 0
     - every corner
     - core
   * - vcmx_overshoot: overshoot over the dip at the start of track
     - at most 0.2
     - 0.127
     - 0.138
     - ss_hot
     - core
   * - vcmx_settle: back within 1 mV, 62.5 ns track at 8 MS/s
     - at most 62 ns
     - 32.6 ns
     - 48.6 ns
     - ss_cold
     - core
   * - cm_return_ratio_min: smallest \|1+T\| of the common-mode loop in hold
     - at least 0.5
     - 0.85
     - 0.85
     - tt, every corner within 0.02
     - core
   * - model_sndr_margin: model SNDR with 3 dB to spare
     - at least 63 dB
     - 68.15 dB
     - 65.74 dB
     - ff_hot
     - model
   * - gain_agreement: model OTA gain against the loop bench
     - at most 2 dB
     - 0.23 dB
     - 0.96 dB
     - ss_hot
     - model and core
   * - powerup: holds from supply up until every hold is valid
     - at most 32
     - 11
     - 13
     - ss_cold
     - core
   * - aperture: clk falling to top-plate switches off
     - 0.2 to 2 ns
     - 0.572 ns
     - 0.420 ns
     - ff_hot
     - core
   * - p1_after_p1e
     - 0.3 to 1.5 ns
     - 0.798 ns
     - 0.603 ns
     - ff_cold
     - core
   * - p2_after_p1
     - 0.5 to 2 ns
     - 1.061 ns
     - 1.886 ns
     - ss_cold
     - core
   * - p2_after_clk
     - at most 5 ns
     - 2.475 ns
     - 3.877 ns
     - ss_cold
     - core
   * - p1_after_p2
     - at least 0.5 ns
     - 1.280 ns
     - 0.771 ns
     - ff_hot
     - core
   * - thd_mismatch: 2 fixed-seed samples
     - at most -62 dBc
     - 
     - -120.8 dBc
     - sample 2
     - core
   * - cm_output_mismatch: 16 samples at tt and at ff_cold
     - at most 15 mV
     - 
     - 5.84 mV
     - ff_cold, sample 10
     - core
   * - trim_range_mismatch: 4 samples
     - at least 12 mV
     - 
     - 12.86 mV
     - sample 3
     - core
   * - trim_step_mismatch: 4 samples
     - 0.7 to 0.9 mV
     - 
     - 0.8298 to 0.8315 mV
     - samples 4 and 1
     - core
   * - trim_bits_mismatch: 4 samples
     - at most 0.5 steps
     - 
     - 0.0029
     - sample 3
     - core

The THD figures are converged at tt (``doc/design_review.rst``,
section 3). Over the corners the THD ranges from -130.8 dBc at ff_cold to
-107.9 dBc at ss_cold. The worst of the eight crossing corners is
-98.6 dBc at ff_hot_low (``doc/crossings.rst``). The ff_cold figure is
floor-limited: it stands 5.5 dB above the power that the spectrum's floor
alone puts in the harmonic bins (-136.3 dBc). The other corners stand
18 to 29 dB above theirs. The model gives -123.0 dBc at tt, 0.66 dB from
the transistors (goal ``thd_agreement_db``). In block runs of the same
commit it gives -113.8 dBc at ss_hot, -108.3 dBc at ss_cold, -121.0 dBc
at ff_hot and -136.2 dBc at ff_cold.

9. Power
--------

The table gives the average power drawn from vdd and the three reference
pins over five cycles at full rate, from the function bench on the macro.
The specification limits power at tt only. The bias cell is a constant-gm
cell on a poly resistor, so its current follows the resistor and the
process, and ff_hot draws 1.75 times the tt power. The design budget is
2 mW at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Power
     - 1.761 mW
     - 1.062 mW
     - 1.627 mW
     - 2.042 mW
     - 3.086 mW

10. Offset and trim
-------------------

The trim procedure (``python3 -m azot.trim``) takes the offsets read at
codes 4 and 27 at 27 C and 1.8 V, and returns the code. Over the 16
mismatch samples of the offset rows, in the run of commit 406b19b, the
untrimmed offset at code 16 spans -2.63 to 3.44 mV (mean 0.49 mV, sample
standard deviation 1.99 mV), read from the line through the two offsets
that the procedure takes. The codes found there were 12 (twice), 13 (three
times), 14, 15 (twice), 16 (twice), 17 (twice), 18 (three times) and 19.
Every trimmed offset lies within -0.397 and 0.364 mV.
The DAC's step is 0.830 mV at tt and moves by less than 0.2 % over the
corners.

.. image:: trim.png
   :width: 60%

.. image:: offset.png
   :width: 60%

11. Noise and linearity model
-----------------------------

The model holds each sample of the full-scale sine as the sine plus the
front end's error at that phase, through the hold stage's static
transfer, plus noise. The front end's error is read from a block run of
the sampling network (real switches, clock generator, bias and trim DAC,
with an ideal amplifier in place of the hold stage) on the thd bench's
own sine and step control, so that it holds the switches' lag, the
injection and the tracking memory of the bootstrapped switches, which
neither a DC level nor a ramp shows (``doc/failures.rst``, note 27). The
sample is read 90 % into the hold, before the hold stage has fully
settled, so the residue that the core leaves at that instant is added at
the output. Its parameters come from block runs of the same netlists at
each corner (``bench/model.py``). The settling block holds the core at
fifteen levels and reads each hold at the read instant and 200 ns later.
A DC input takes the static front end instead: the lag of the
bootstrapped switch's on-resistance and the 100 ohm source driving the
bottom plate, and the injection read at nine DC levels; their THD on the
sine is given as a breakdown.
The hold block is the loop bench's network, with the real CMFB in its hold
state and the real off switches. The noise is an estimate from ``.noise``,
because ngspice has no periodic noise analysis. The table gives the block
figures at tt from the run of commit 406b19b.

.. list-table::
   :header-rows: 1

   * - Block figure
     - tt
   * - switch on-resistance over the input range, at most
     - 19.6 ohm
   * - bottom-plate time constant with the source
     - 146 ps
   * - OTA gain at mid-scale and at the swing edge
     - 85.2 dB, 84.7 dB
   * - signal-dependent injection over full scale, at most
     - 1.1 uV
   * - DAC step and INL
     - 0.830 mV, 0.0005 steps
   * - sampled noise, .noise estimate (2kT/(beta Cs))
     - 97 uV rms (102 uV)
   * - noise frozen in hold, .noise estimate
     - 134 uV rms
   * - settling residue at the read instant over full scale, at most
     - 1.2 uV
   * - THD of the front, hold and settling terms alone
     - -123.1, -129.8, -131.4 dBc
   * - THD of the front end's static lag and DC injection alone
     - -134.6, -137.8 dBc

The OTA's gain is checked against the loop bench at mid-swing and at both
swing ends. Its dominant pole lies near 5 kHz, so the static gain is
brought to 10 kHz by the loop's own roll-off from 10 Hz before the two are
compared (row ``gain_agreement``). The worst gain at the swing edge is
79.8 dB at ss_hot.

The hold noise is split by device group in the next table, from ``.noise``
of the hold block at tt and at ff_hot, the corner with the most noise.
These figures are estimates. Groups add as powers, and "other" holds the
real switches, the clock generator and the rest of the total. The sinks'
degeneration resistors are in "OTA resistors".

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - tt
     - ff_hot
   * - sinks
     - folding current sinks on cmfb
     - 61.0 uV
     - 81.4 uV
   * - OTA resistors
     - sink degeneration, replica and booster-reference poly
     - 57.6 uV
     - 76.2 uV
   * - pair
     - input pair
     - 55.9 uV
     - 71.9 uV
   * - NMOS cascodes
     - boosted cascodes
     - 52.8 uV
     - 68.2 uV
   * - PMOS sources
     - folding current sources
     - 45.6 uV
     - 59.7 uV
   * - cascode boost
     - PMOS cascode-boost loops
     - 31.2 uV
     - 37.8 uV
   * - boosters
     - NMOS gain boosters with their tails and mirrors
     - 28.2 uV
     - 44.7 uV
   * - PMOS cascodes
     - boosted cascodes
     - 26.0 uV
     - 41.2 uV
   * - other
     - switches, clock generator, rest
     - 20.6 uV
     - 27.4 uV
   * - CMFB
     - switched-capacitor CMFB
     - 12.0 uV
     - 14.3 uV
   * - DAC
     - trim DAC
     - 2.3 uV
     - 2.5 uV
   * - total
     -
     - 134.3 uV
     - 178.6 uV

The hold noise stays under 200 uV at every corner, and the model SNDR
is 65.7 dB at ff_hot, its worst corner. The spectrum below compares the
transistor record (64 samples) with the noiseless model (4096 samples) at
tt.

.. image:: spectrum.png
   :width: 60%

12. Settling
------------

The step bench holds -FS for two samples and then samples +FS into a hold
stretched to 300 ns. The error against the end of that hold is read 90 ns
into the hold. The plot is the tt run on the core in the run of commit
406b19b.

.. image:: settling.png
   :width: 60%

13. Power-up and ready
----------------------

The supply and the reference levels ramp from zero in 1 us with every node
at zero and no operating point, ``rst_n`` is released 10 ns after the ramp,
and the clock runs throughout. The held output is valid (within 3 mV of the
input and 15 mV of the common-mode target) after the number of holds below,
and ``ready`` rises 64 holds after the supply is up. The second start puts
the CMFB node at vdd, its worst charge. The figures come from
``make powerup-ready`` on the whole macro, run once on 2026-12-23 (about
50 minutes a corner on one core). The ``powerup`` row of CI runs the same
start on the core alone at every corner, where the worst is 17 holds at
ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start
     - Valid from hold
     - ready from hold
     - Holds after ready out of limits
   * - tt
     - all nodes at zero
     - 13
     - 64
     - 0
   * - tt
     - CMFB node at vdd
     - 11
     - 64
     - 0
   * - ss_cold
     - all nodes at zero
     - 16
     - 64
     - 0
   * - ss_cold
     - CMFB node at vdd
     - 13
     - 64
     - 0

14. Verification status
-----------------------

``signoff run signoff/azot.toml`` ends SIGNOFF OPEN, with the stress row as
the only item that fails, and ``signoff/azot_bootstrap.toml``,
``signoff/azot_sampcap.toml`` and ``signoff/crossings.toml`` end SIGNOFF
PASS. The planted faults (a trim DAC with two bits swapped, an OTA bias
device drawn ten times too long, a ready counter one cycle short, and a
swapped row of the capacitor array) are each caught. The table lists what
is not covered by CI, and why.

.. list-table::
   :header-rows: 1

   * - Item
     - Status
   * - power-up of the whole macro to ready
     - run once by ``make powerup-ready`` at tt and ss_cold (section 13),
       too long for CI
   * - full-scale step in hold (``holdstep`` bench)
     - no row, run with ``signoff sim`` only; at tt the small step
       overshoots by 0 %, settles to 1 % in 5.9 ns, and moves the booster
       gates by 1.0 mV and the booster reference by 5.2 mV over the hold
   * - device stress
     - missed after three attempts, listed in ``signoff/pending``
   * - random ratio of the capacitor array (stretch)
     - 0.127 % at 3 sigma against a 0.1 % budget, listed in
       ``signoff/pending``
   * - OTA, CMFB, trim DAC, clock generator, bias cell and top-plate
       switches
     - simulated from schematics with estimated wire loads; not drawn
   * - azot_ctrl LVS
     - not run, because the flow's own LVS fails as installed
   * - periodic noise
     - not available in ngspice; noise is an estimate from ``.noise``
