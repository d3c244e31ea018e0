<!-- ======================================================================== -->
<!-- README.md   AZOT track-and-hold hard macro                               -->
<!-- ======================================================================== -->

# AZOT

AZOT is a 5 MS/s fully differential track-and-hold hard macro on SKY130 at
1.8 V. It feeds a 10-bit converter with a 1.2 V peak-to-peak differential
full scale, and it settles and stays linear from -40 to 125 C and from 1.62
to 1.98 V. Each input is sampled on the bottom plate of a 1 pF capacitor
through a bootstrapped switch, whose gate follows the input with a constant
overdrive. In hold the same capacitor is flipped round a fully differential
folded-cascode OTA, so the gain is one without a capacitor ratio. A 5-bit
capacitive DAC trims the offset from pins, and a Python procedure finds the
trim code from two tester readings.

## 1. Block diagram

The diagram shows one half of the differential path and the shared blocks.

```
               p1                           p2
  inp ──100 Ω──[azot_bootstrap]──┬──────[azot_bootstrap]──┐
                                 │ bot_p                   │
                              ═══╪═══ Cs_p 1 pF            │
                                 │ top_p                   │
  vcmx ───────[azot_switches]────┼──[azot_trimdac]         │
                 p1e             │     vrefp vrefn         │
                                 └──(-)[azot_ota](+)───────┴──► outp ── 1 pF
                                            ▲ cmfb ────────────► outn ── 1 pF
                              outp, outn ──[azot_cmfb]◄── vcm
  clk ──[azot_clkgen]──► p1, p1b, p1e, p2, p2b
  vdd ──[azot_bias]────► ibias, vcmx
```

## 2. Pins

The pins of `azot_core` are listed below. The converter supplies `vcm`,
`vrefp` and `vrefn` from its own reference buffer. Every bench feeds each of
them through 50 ohm with a 2 pF kit MIM at the pin, as the buffer's output
resistance and decoupling, so the trim DAC's code-dependent charge is seen.
The trim DAC's vrefp and vrefn switches never conduct together.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | only supply |
| inp, inn | analog in | 0.9 V +- 0.3 V each, common mode 0.8 to 1.0 V | differential input |
| outp, outn | analog out | 0.8 V +- 0.3 V each | held output, 1 pF load per side |
| vcm | analog in | 0.8 V | output common-mode target |
| vrefp, vrefn | analog in | 1.1 V, 0.5 V | trim DAC references |
| clk | digital in | 5 MHz, 50 % duty | high is track, the falling edge samples |
| trim0 to trim4 | digital in | static | offset code, 0 to 31, offset rises with the code |

## 3. Layout

The bootstrapped switch and the sampling capacitor array are drawn, each by
a short Magic Tcl script that places the kit's own device generators. Each
has a configuration of kind analog of its own, and `signoff/azot.toml`
simulates both from their extracted netlists (capacitance only) inside every
core bench. The other cells are still schematics. The table below gives the
drawn cells as signed off by `signoff run` on 2026-12-23.

| Cell | Area | Wiring | DRC | LVS | Own row |
|---|---|---|---|---|---|
| azot_bootstrap | 1083.8 um2 | 99.9 fF | clean (KLayout, Magic) | match | Ron at most 23.5 ohm at 0.5 to 1.3 V (limit 40 ohm) |
| azot_sampcap | 4257.3 um2 | 333.6 fF | clean (KLayout, Magic) | match | Cs_p to Cs_n ratio error at most 0.015 % (limit 0.1 %) |

The array holds 80 units of 25 fF in eight rows of ten, ordered p n n p n p
p n from the bottom, inside a ring of 40 dummy units tied to vss. Both
halves share one centroid and one second moment, and each has one edge row.
The summing-node top plates are wired on metal5 and the driven bottom plates
on metal3 and metal2. Magic counts metal4 over metal3 through every MIM
plate, which the kit's MIM model already includes, so the extracted Cs reads
about 5 % high (1.076 pF a side at tt). The trim DAC, which is not drawn,
carries the same extracted load on every unit, so its step stays a ratio of
units.

![azot_sampcap](doc/azot_sampcap.png)

![azot_bootstrap](doc/azot_bootstrap.png)

## 4. Results

Every row of the specification is listed below with its figure at tt and at
the worst corner of the run. All figures come from one whole `make test`
(the run that CI makes, `.ci/run` on a clean clone) on 2026-12-23. The core
is simulated with `azot_bootstrap` and `azot_sampcap` from their extracted
layouts and every other cell from its schematic, which signoff reports as
"on the schematic" until every cell is drawn. The status column says
"extracted core" for such a figure. The offset rows are over 16 fixed-seed
mismatch samples at tt, and the mismatch rows over 8.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| function_tt, held error | at most 3 mV | 0.484 mV | 0.484 mV | tt | met, extracted core |
| function, held error | at most 3 mV | 0.484 mV | 0.588 mV | ff_hot | met, extracted core |
| power | at most 3 mW at tt | 1.761 mW | 1.761 mW | tt | met, extracted core |
| settling, error 90 ns into hold | at most 0.4 mV | 0.0001 mV | 0.0049 mV | ff_hot | met, extracted core |
| settling_8msps (stretch) | at most 0.4 mV | 0.0005 mV | 0.0047 mV | ff_hot | printed, gates nothing |
| thd | at most -62 dBc | -93.4 dBc | -93.4 dBc | tt (-93.5 to -106.1 dBc at the other corners) | met, extracted core |
| thd_tt | at most -62 dBc | -93.4 dBc | -93.4 dBc | tt | met, extracted core |
| offset_trimmed | +-0.6 mV | -0.398 to 0.365 mV | -0.398 mV | 27 C, 1.8 V, sample 2 | met, extracted core |
| offset_trimmed_drift | +-1.5 mV | -0.843 to 0.686 mV | -0.843 mV | -40 C, 1.62 V, sample 7 | met, extracted core |
| trim_range, half span | at least 12 mV | 12.87 mV | 12.86 mV | ff_hot | met, extracted core |
| trim_step | 0.7 to 0.9 mV | 0.830 mV | 0.830 mV | ss_cold | met, extracted core |
| phase_margin | at least 60 deg | 78.1 deg | 78.0 deg | ss_cold | met, extracted core |
| cm_phase_margin | at least 45 deg | 72.5 deg | 71.3 deg | ss_cold | met, extracted core |
| cm_output | at most 15 mV | 4.39 mV | 4.57 mV | ff_cold | met, extracted core |
| startup | at most 2 us | 0 us | 0 us | every corner | met, schematic (bias cell and OTA only) |
| model_sndr | at least 60 dB | | | | not built yet |
| model_thd_tt | at most -62 dBc | | | | not built yet |
| thd_agreement_db | at most 2 dB | | | | not built yet |
| logic_bench, logic_reset | 0 | | | | not built yet |
| flow_* slack and violations | at least 0 ns, 0 | | | | not built yet |

The project adds rows of its own, for cases that the specification's rows
would not catch. They are listed below from the same run.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| trim_bits, every bit alone | at most 0.5 steps | 0.0005 | 0.0019 | ss_cold | met, extracted core |
| startup_slow_ramp, 10 ms ramp | at most 2 us | 0 us | 0 us | every corner | met, schematic |
| startup_release, from the zero-current state | at most 2 us | 0.26 us | 0.40 us | ss_cold | met, schematic |
| cm_track_phase_margin | at least 45 deg | 74.5 deg | 73.3 deg | ss_cold | met, extracted core |
| powerup, holds until every hold is in limits | at most 32 | 14 | 17 | ss_cold | met, extracted core |
| aperture | 0.2 to 2 ns | 0.572 ns | 0.421 ns | ff_hot | met, extracted core |
| p1_after_p1e | 0.3 to 1.5 ns | 0.799 ns | 0.602 ns | ff_cold | met, extracted core |
| p2_after_p1 | 0.5 to 2 ns | 1.061 ns | 1.887 ns | ss_cold | met, extracted core |
| p2_after_clk | at most 5 ns | 2.475 ns | 3.878 ns | ss_cold | met, extracted core |
| p1_after_p2 | at least 0.5 ns | 1.277 ns | 0.775 ns | ff_hot | met, extracted core |
| stress, 1.8 V devices above vdd | at most 0 mV | 102.4 mV | 123.7 mV | ss_cold | missed after three attempts, listed |
| thd_mismatch | at most -62 dBc | | -88.6 dBc | tt, sample 2 | met, extracted core |
| cm_output_mismatch | at most 15 mV | | 13.4 mV | tt, sample 4 | met, extracted core |
| trim_range_mismatch | at least 12 mV | | 12.86 mV | tt, sample 8 | met, extracted core |
| trim_step_mismatch | 0.7 to 0.9 mV | | 0.831 mV | tt, sample 2 | met, extracted core |
| trim_bits_mismatch | at most 0.5 steps | | 0.006 | tt, sample 7 | met, extracted core |

The clock windows are taken where each switch channel starts or stops
conducting, on a core in its settled state. The phase margins are the worst
of the quiescent point and the outputs held at 0.5 and 1.1 V, on the core's
real cells. The THD figures are not converged: the tt figure moved from
-117 to -93 dBc between runs of the same circuit with small changes
elsewhere, so they show the limit is met but do not rank the corners. The
`holdstep` bench (a 20 mV step and a full-scale step in hold) has no row,
so `signoff run` does not run it. It is run with
`signoff sim signoff/azot.toml holdstep`, which was run on 2026-12-23 at
the five corners on the same circuit. No 20 mV step overshot by more than
0.03 %, in line with the phase margins. The full-scale step overshoots at
the start of hold by 176 mV a side at ss_cold, 157 mV at ff_cold and
110 mV at tt, and is settled to the row's 0.4 mV well before 90 ns.

The drawn cells and the eight crossing corners pass their own
configurations in the same run: `signoff/azot_bootstrap.toml`,
`signoff/azot_sampcap.toml` and `signoff/crossings.toml` end in SIGNOFF
PASS. The crossings are tabulated in `doc/crossings.rst`. Items not met or
not built yet are listed in `signoff/pending`, which CI prints.

## 5. Use

Two commands cover the work. The first runs the main job, the whole-circuit
staircase at the typical corner; the second runs every test and the whole
sign-off, as CI does.

```
make typical
make test
```

`make test` runs pytest, netlists every leaf from xschem into
`build/netlist/`, draws the layouts into `build/gds/` with Magic, and runs
`signoff run` on every configuration in `signoff/`. The project needs
`signoff`, the sign-off command installed on the machine. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`.

Three more targets are run by hand. `make layout` writes the GDS of the
drawn cells, `make plots` draws their PNGs into `doc/`, and `make crossings`
runs the short benches at the eight crossing corners and rewrites
`doc/crossings.rst`.

The trim procedure takes the offsets read at codes 4 and 27 at 27 C and 1.8 V:

```
python3 -m azot.trim OFFSET_AT_4_MV OFFSET_AT_27_MV
```

## 6. Files

The project's folders are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | `azot_core.spice`, the level above the leaves |
| layout/ | Magic Tcl scripts of the drawn cells and the PNG script |
| bench/ | one ngspice deck or script per bench |
| azot/ | trim procedure and spectrum measurement |
| signoff/ | configurations, the copied limits and the pending list |
| tests/ | pytest, planted faults in `tests/faults` |
| doc/ | design review, design failure notes, crossing corners, layout plots |

## 7. Tools

The flow uses xschem, ngspice 45, Magic, Netgen, KLayout and `signoff` as
installed on the machine, with the SKY130 PDK under `$PDK_ROOT`, and Python 3
with NumPy and pytest. The PNGs are drawn with the klayout module of
`$PYTHON_EXE`.
