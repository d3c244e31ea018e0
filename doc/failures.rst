.. ============================================================================
.. failures.rst   Design failures and their fixes
.. ============================================================================

Design failures
===============

Each note gives what failed, its cause and its fix. Figures are from
schematic simulation.

1. CMFB state lost in the operating point
-----------------------------------------

The first whole-circuit runs started with the output common mode near 0 V
and took more than ten cycles to recover, so every held value of the
function bench was wrong. The CMFB keeps the common mode as charge on Cc and
Cr, and an operating point has no way to find it. The benches now start
from the settled state: ``cmfb`` at the replica level ``cmref`` from a first
operating point, and both outputs at vcm. The powerup bench shows that the
whole core reaches that state from every node at zero, and from the CMFB
node at vdd, within 17 holds at every corner.

2. Replica of the common-mode reference rang at 250 MHz
-------------------------------------------------------

With the clock stopped in track, ``cmref`` swung from 0.37 to 0.89 V and the
output common mode moved by 20 mV at 250 MHz. The cascoded replica diode of
the OTA (drain of the cascode to the gate of the sink) forms a two-pole loop,
and the CMFB kicks the node every cycle. A 0.2 pF MIM now holds ``cmref``.
The loop bench measures the common-mode loop in track as well, because the
AC loop of the hold phase did not show this.

3. Output common mode moved between track and hold
--------------------------------------------------

The cmfb bench read 14 to 30 mV of common-mode error at the end of every
hold at tt, against 15 mV. Cr was refreshed in hold and shared with Cc in
track, so the loop corrected the track level, and the hold level moved by
the change of sink current between the two phases divided by the Cc to
``cmfb`` pin divider (about 1/3). Cr now shares with Cc in hold and is
refreshed in track, and the error fell to 2.8 mV at tt.

4. OTA gain collapsed at the swing edges at ss_hot
--------------------------------------------------

The first OTA gave 44.7 dB at 0.8 +- 0.3 V per side at ss_hot, against 62
dB. The PMOS cascode went into triode at 1.1 V because its bias diode left
the current source 0.4 V of Vds when hot. The PMOS cascodes are now boosted
and biased by a diode stacked on a triode device, which holds the source's
Vds at Vdsat plus 60 to 100 mV at every corner. The NMOS cascodes were
boosted already. The gain at the swing edges is now 72.9 dB at ss_hot.

5. Clock feedthrough stressed the bootstrapped switch
-----------------------------------------------------

In the first bootstrapped switch the resting internal nodes were tied to
the rails, so clock feedthrough pushed three 1.8 V devices 20 to 55 mV past
vdd, and the M5 release device 200 mV past it at ss_cold. The gate discharge
now drains into the ``on`` line and the M5 release pulls up from ``onb``, so
those nodes follow the clock edges. About 1.2 mV of excess is left for a few
picoseconds at the ``on`` edge and is listed as open.

6. Clock gap short at ff_cold
-----------------------------

With every switch of the core as its load, p2 rose 0.53 ns after p1 fell at
ff_cold, against 0.5 ns. The two feedback inverters that set this gap were
lengthened from 0.5 to 0.6 um, which gives 0.59 ns at ff_cold and 1.2 ns at
ss_cold.

7. Via on the MIM contact read back as slivers
----------------------------------------------

Magic's full rules flagged 120 marks of MIM contact width on the first
sampling array. A via4 stacked on the capm contact comes back from GDS as
slivers of contact. The units are now generated with the contact over half
of the plate, the via4 lands on the other half and metal4 covers the whole
plate.

8. Unequal top-plate parasitics in the array
--------------------------------------------

With the row order p n n p p n n p both edge rows belonged to the P half,
and the extracted top_p had 23 fF to ground against 15 fF for top_n. The
order is now p n n p n p p n, which gives each half one edge row and the
same second moment, and the two top plates extract to 18.9 and 18.7 fF.

9. Unequal cross coupling in the array
--------------------------------------

Every row had its bottom-plate band and top-plate strap on the same side,
so the coupling from one half's bottom plate to the other half's top plate
was 2.65 fF against 1.88 fF. The upper four rows now take the wiring of the
lower four mirrored, which gives 2.23 against 1.98 fF.

10. Metal1 enclosure of via1 on the switch's fingers
----------------------------------------------------

Magic flagged 88 marks of metal1 overlap of via1 on the first bootstrapped
switch, because a 0.26 um via1 sat on the generator's 0.23 um metal1
stripes. Each via1 is now drawn with its own metal1 pad, 0.06 um past the
cut along the stripe.

11. Clock windows closed at the switches
----------------------------------------

Taken at the switches instead of at vdd/2 on the phase lines, the p2
switches turned on 0.23 ns before the p1 switches turned off at ff_hot, and
the top-plate to p1 window reached 2.24 ns at ss_hot. Each discharge device
dumps its boosted gate into the ``on`` line, and the p1 driver let that line
sit at up to 0.22 V while the gates drained. The p1 and p1b drivers are now
16 um wide, the p1e to p1 chain uses short channels, and each non-overlap
feedback chain is four short inverters with gate loads. Every window now
holds at the five corners, with p1 back to 77 to 145 mV after it falls.

12. Long-channel delay stages overshot the rails
------------------------------------------------

The first longer feedback chains used 1.0 and 1.2 um channels. Driven by
fast edges, their gate-to-drain coupling and weak holding pushed their
outputs up to 0.42 V outside the rails. Short stages loaded by the gates of
long devices give the same delay with far less overshoot.

13. NAND middle node below ground
---------------------------------

In each non-overlap NAND the node between the two series NMOS floated and
was kicked below ground when the bottom input fell last. The feedback input
now drives the top device of the stack.

14. Device stress row missed
----------------------------

The stress bench reads every 1.8 V device of the core at a 5 ps step
around every recorded edge. The row holds the worst terminal voltage at or
below vdd and is missed at every corner after three attempts, all on the
extracted switches and array except the first.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ff_hot
     - ff_cold
     - tt
     - ss_cold
     - ss_hot
     - Worst device
   * - Stronger p1 and p1b drivers, long-channel feedback chains, wire loads
     - 419.5 mV
     - 384.8 mV
     - not run
     - not run
     - not run
     - long-channel feedback inverter kicked by the p1b edge
   * - Four short feedback stages with gate loads
     - 174.1 mV
     - 188.5 mV
     - 161.1 mV
     - 149.3 mV
     - 134.1 mV
     - middle node of a non-overlap NAND
   * - Feedback input on top of each NAND stack
     - 114.9 mV
     - 120.3 mV
     - 102.4 mV
     - 123.7 mV
     - 90.3 mV
     - last feedback stage, p2b driver and the bootstrapped switch's M6 at
       the p2 edge

Any CMOS gate overshoots its supply when its input edge couples through the
gate-to-drain capacitance faster than the pull-up holds the output. A lone
minimum inverter at ff_hot already goes 5.5 mV above vdd with a 1 ns input
edge and 37 mV with 100 ps. Stronger last feedback stages and p1b and p2b
driven from the delay chain were not tried. The row stays open in
``signoff/pending`` with its best figure.

15. Trim span under 12 mV with the drawn array
----------------------------------------------

Once the sampling array was simulated from its extraction, the half span of
the trim fell to 11.82 to 12.11 mV at the crossing corners, against 12 mV.
Extraction adds 1.84 fF of plate-to-plate wiring to every 25 fF unit of Cs
(73.8 fF a side), while the trim DAC, which is not drawn, had none, so the
step lost the ratio of units that it is built on. Every unit of the DAC now
carries the same extracted plate-to-plate load as an estimated wire load,
which brings the step back to 0.829 to 0.831 mV at tt, ss_cold and ff_hot.
Part of the extracted load is Magic counting metal4 over metal3 through the
MIM plate, which the kit's MIM model already includes, so Cs itself reads
about 5 % high in every run that uses the extracted array.

16. THD read the simulator's floor
----------------------------------

The tt figure of the thd bench moved between -85, -93 and -117 dBc from
run to run of the same circuit. At ngspice's default tolerances each
sampling instant carries a few picoseconds of numerical error that follows
the input slope, so every bin of the 64-point spectrum stood near -102 dBc
and the THD was a sum of floor bins. The bench now runs with reltol 5e-5,
abstol 5e-13, vntol 5e-7 and chgtol 5e-15, where halving them again moves
the figure by 0.07 dB (``doc/design_review.rst``, section 3). The spectrum
measurement prints the floor beside the THD.

17. OTA gain read high in the model's hold block
------------------------------------------------

The first hold block of the model gave an OTA gain of 81 dB. Its summing
nodes had 1 Gohm DC paths, and leakage moved their common mode away from
the hold level, where the folding devices sat in a better place than in
the circuit. The block was then set to the summing nodes' hold level
through 2 Mohm DC paths, which loaded the outputs and gave 62 to 66 dB,
too low (``doc/design_review.rst``, finding 27), and then through
100 Mohm paths, with an ideal common-mode source and no off switches,
which read up to 5.9 dB above the loop bench at ff_hot (finding 35). The
hold block now runs on the loop bench's own network, with the real CMFB
in its hold state and the real off switches, held by the same rounds of
operating points, each within 1 mV of its target. Its gain agrees with the
loop bench's within 0.21 to 0.96 dB at every corner (row
``gain_agreement``).

18. Hold noise three times its budget
-------------------------------------

The model's hold block gives 293 uV rms of noise frozen in hold at tt and
385 uV at ff_hot, from ``.noise`` of the hold stage, against about 120 uV
in the plan. The folding current sinks give 56 % of it. The model SNDR still
meets 60 dB, with 0.4 dB to spare at ff_hot. The redesign of notes 21
and 25 degenerates the sinks with 160 ohm of poly, loads each output with
0.45 pF and compensates the boosters, so the hold loop crosses over at 55
to 96 MHz in place of 90 to 162 MHz. The model's hold block now gives
139 uV at tt and 185 uV at ff_hot.

19. One trim deck for the core and the macro
--------------------------------------------

The trim bench first chose its DUT with ``.if`` on a parameter, so that the
DAC's mismatch and crossing rows could run on the core alone. In ngspice
the ``.if`` block broke the kit's own parameters (``Undefined parameter
[rrdl]``) and no run started. The core alone now has its own short deck,
``bench/trimcore.spice``, which shares its stimulus and reads with
``bench/trim.spice`` through ``bench/trim_circuit.spice``.

20. The routing flow raced inside a parallel sign-off
-----------------------------------------------------

Once ``make signoff`` ran its four configurations side by side (``-j 4 -k
-O``), the ``flow`` bench failed in a clean-clone CI run with ``No rule to
make target .../2_1_floorplan.sdc``. The stock flow's make inherited the
caller's ``MAKEFLAGS`` and ran its stages in parallel, so one stage looked
for a file that another had not yet written. ``flow/run.sh`` now clears
``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL`` before it calls the flow. A run
with ``MAKEFLAGS="-j4 -k -O"`` set then finished the flow, and the next
clean-clone CI run passed.

21. First hold-stage redesign over the power budget
---------------------------------------------------

The first redesign for noise and loop margins degenerated the sinks with
160 ohm of poly, loaded each output with 0.45 pF, compensated each booster
with 0.4 pF at its output and ran the replica at one eighth of the sinks.
At tt the boosters had 83.6 deg, the replica 52.1 deg and the main loop
77.6 deg at 91 MHz, and the hold noise fell to 146 uV rms. The function
bench drew 2.67 mW, over the 2 mW budget, because the tail ran at 560 uA,
the PMOS sources at 290 uA and the replica at an eighth. The second
redesign runs the tail at 400 uA, the sources at 150 uA and the replica at
a sixteenth with its own sixteen-fold resistor. It draws 1.72 mW at tt.

22. Output common mode off by the replica's ratio
-------------------------------------------------

With the replica cut to one sixteenth of the sinks, the cmfb bench read
5.1 mV of common-mode error at tt, 4.2 mV of it a fixed gap between the
sinks' gate in hold and cmref. Channel-length modulation in the tail and
the sinks asks about 6 % more current of the replica than its width ratio
gives, and the first sizing allowed only 2.8 %. M20 is now 6 % wider than
one sixteenth of the sources, and the gap is 0.7 mV.

23. vcmx returned after the 8 MS/s track had ended
--------------------------------------------------

The vcmx follower's kick at the start of track returned within 1 mV only
after 70.9 ns at ss_cold, against the 62.5 ns track at 8 MS/s. The dip
itself recovers within 1 ns, and the tail is a 5.7 mV overshoot that
decays over about 25 ns while the follower's gate moves by less than
1 mV, so a larger gate capacitor (four times) or a larger vcmx capacitor
(two times) did not shorten it. The follower now runs at twice its current
and width, at the same current density, which brings the overshoot to
4.3 mV and the return to 48.6 ns at ss_cold and 44.2 ns at ss_hot.

24. No probe opens the vcmx follower
------------------------------------

A Tian probe in series with the follower's source terminal reads the same
T of -139.7 dB as the probe at its gate. The follower senses and drives
that one terminal, so its feedback lies inside the device and no wire
carries it. The follower is held by its step at the start of track
instead, with rows on its overshoot and its return.

25. Slow tail in the 8 MS/s step
--------------------------------

With 0.4 pF on each cascode-bias loop's gate, the step bench read
0.179 mV at 8 MS/s at ss_hot, against 0.0195 mV at 5 MS/s. The error
decayed with a 15 ns time constant from 25 ns into hold, a doublet at the
cascode-bias loops' 9.6 MHz crossover, far below the main loop's 55 MHz.
Cutting the booster capacitors to 0.1 pF left it at 0.192 mV, and cutting
the cascode-bias capacitors C10 and C11 to 0.1 pF brought it to 0.052 mV.

26. The gain check at 10 kHz read the OTA's roll-off
----------------------------------------------------

Read as the model's static OTA gain against the loop gain at 10 kHz over
the feedback factor, the check gave 5.3 to 6.8 dB at every corner. The
redesigned OTA has 82 to 87 dB of gain and its dominant pole near 5 kHz,
so the loop gain has already fallen by 4.3 to 6.6 dB at 10 kHz. The
model bench now also reads the loop gain at 10 Hz and brings the static
gain to 10 kHz by that roll-off before it compares. At 10 Hz the loop's
OTA gain matches the static transfer within 0.1 dB at all three points.

27. The model missed the transistors' THD
-----------------------------------------

After the hold-stage redesign the model gave -129.5 dBc at tt against
-122.4 dBc from the thd bench, and -126.6 against -107.9 dBc at ss_cold.
At ss_cold the transistors' spectrum held HD3, HD5, HD7 and HD9 within
20 dB of each other, the mark of a sharp curve, and it did not change with
a 78 kHz sine. The step bench reads only the full-scale step, which had
settled to 0.4 uV, but steps of 0.2 V left 4 uV at the read instant, with
a tail of about 12 ns. The model read the hold stage's transfer from a
slow ramp and so never saw it. The model bench now holds the core at
fifteen levels, reads each hold where the thd bench does and again 200 ns
later, and the model adds that residue at the output
(``bench/model_settling.spice``). In the clean-clone CI run of e6653ce the
model gives -109.4 dBc at ss_cold, -120.4 dBc at ff_hot and -132.9 dBc at
ff_cold, within 2.1 dB of the transistors.

At tt and ss_hot it still reads 10.3 and 5.8 dB low. There the model
matches the core held at DC levels, but a 78 kHz sine at tt gives
-138.0 dBc against -122.4 dBc at 2.42 MHz, so the term left is in the
front end and grows with frequency. The capacitance of the bottom plate
and of the input pin, read by AC at nine levels, curves too little to
explain it. This was the second recorded attempt at the
``thd_agreement_db`` goal.

The third attempt read the front end alone: the model's sampling network,
real switches with an ideal amplifier, driven by the thd bench's sine
with its step control. At tt it gives -123.1 dBc against the core's
-122.4 dBc, so the term is all in the sampling network. A fit of its 64
held samples on the input v and its slope s leaves 0.30 uV rms, and a
v^2 s term takes that to 0.06 uV: the error follows the slope, and grows
with the level. Ramps at the sine's largest slope through nine levels
did not show it. With the ramp starting 25 ns before the sampling edge,
the lag over +-0.525 V moved by only 0.025 ps, a sixth of what the sine
needs, and starting it 90 ns before moved the lag by 0.7 ps and its part
even in the slope from 4.4 to 26.7 uV. The switches' tracking has a
memory of tens of ns, so neither a DC level nor a ramp stands for the
sine, whose slope turns over within one track phase. The model now reads
the front end on the sine itself (``bench/model_front.spice``): the held
record less the sine is the front end's error at each of 64 phases, read
between them by trigonometric interpolation, and the hold stage's
transfer and residue act on it as before. Lag and injection at DC stay as
a breakdown. In the clean-clone CI run of 406b19b the model gives
-123.0 dBc at tt, 0.66 dB from the transistors' -122.4 dBc, and block runs
of the same commit give -113.8 dBc at ss_hot (transistors -113.5),
-108.3 dBc at ss_cold (-107.9), -121.0 dBc at ff_hot (-118.5) and
-136.2 dBc at ff_cold, where the transistors' -130.8 dBc stands only
5.5 dB above what their spectrum's floor alone puts in the harmonic bins.

28. The common-mode figure held the simulator's error
-----------------------------------------------------

The cmfb bench ran at ngspice's default reltol of 1e-3, which left up to
1.9 mV of numerical error in ``cm_error_mv`` (1.213 mV at ff_cold, where a
0.05 ns step at tight tolerances gives 2.658 mV). A coarser step had moved
the figure from 1.69 to 1.09 mV and was rejected for it, though the error
was in the old deck. The bench now runs at the thd bench's tolerances with
steps of up to 2 ns, where halving the tolerances moves the figure by less
than 2 uV, and the old deck at tight tolerances agrees with it within
24 uV at tt and ff_cold.
