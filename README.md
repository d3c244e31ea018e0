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
`vrefp` and `vrefn` from its own reference buffer.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | only supply |
| inp, inn | analog in | 0.9 V +- 0.3 V each, common mode 0.8 to 1.0 V | differential input |
| outp, outn | analog out | 0.8 V +- 0.3 V each | held output, 1 pF load per side |
| vcm | analog in | 0.8 V | output common-mode target |
| vrefp, vrefn | analog in | 1.1 V, 0.5 V | trim DAC references |
| clk | digital in | 5 MHz, 50 % duty | high is track, the falling edge samples |
| trim0 to trim4 | digital in | static | offset code, 0 to 31, offset rises with the code |

## 3. Results

Every row of the specification is listed below with its figure at tt and at
the worst corner of the run. All figures come from one whole
`signoff run signoff/azot.toml` (the run that CI makes) on 2026-12-22, and
all are from the schematic: no cell is drawn yet, so none is extracted. The
offset rows are over 16 fixed-seed mismatch samples at tt.

| Row | Limit | tt | Worst | At | Status |
|---|---|---|---|---|---|
| function_tt, held error | at most 3 mV | 0.448 mV | 0.448 mV | tt | met, schematic |
| function, held error | at most 3 mV | 0.448 mV | 0.494 mV | ff_hot | met, schematic |
| power | at most 3 mW at tt | 1.757 mW | 1.757 mW | tt | met, schematic |
| settling, error 90 ns into hold | at most 0.4 mV | below 0.0001 mV | 0.0051 mV | ff_hot | met on the schematic, the extracted core is not drawn yet |
| settling_8msps (stretch) | at most 0.4 mV | 0.0013 mV | 0.0055 mV | ff_cold | printed, gates nothing |
| thd | at most -62 dBc | -85.0 dBc | -85.0 dBc | tt (-92.0 to -99.0 dBc at the other corners) | met, schematic |
| thd_tt | at most -62 dBc | -85.0 dBc | -85.0 dBc | tt | met, schematic |
| offset_trimmed | +-0.6 mV | -0.370 to 0.407 mV | 0.407 mV | 27 C, 1.8 V, sample 13 | met, schematic |
| offset_trimmed_drift | +-1.5 mV | -0.809 to 0.927 mV | 0.927 mV | 125 C, 1.98 V, sample 13 | met, schematic |
| trim_range, half span | at least 12 mV | 12.84 mV | 12.82 mV | ff_hot | met, schematic |
| trim_step | 0.7 to 0.9 mV | 0.828 mV | 0.829 mV | ss_cold | met, schematic |
| phase_margin | at least 60 deg | 79.0 deg | 76.9 deg | ff_hot | met, schematic |
| cm_phase_margin | at least 45 deg | 71.2 deg | 68.3 deg | ss_hot | met, schematic |
| cm_output | at most 15 mV | 2.85 mV | 5.69 mV | ff_cold | met, schematic |
| startup | at most 2 us | 0 us | 0 us | every corner | met, schematic |
| model_sndr | at least 60 dB | | | | not built yet |
| model_thd_tt | at most -62 dBc | | | | not built yet |
| thd_agreement_db | at most 2 dB | | | | not built yet |
| logic_bench, logic_reset | 0 | | | | not built yet |
| flow_* slack and violations | at least 0 ns, 0 | | | | not built yet |

The project adds rows of its own, for cases that the specification's rows
would not catch: every trim bit alone (`trim_bits`), start-up after a 10 ms
ramp and from a released zero-current state, the common-mode loop in track,
and the clock generator's five windows. Every one is met on the schematic in
the same run. Items not met or not built yet are listed in `signoff/pending`,
which CI prints.

## 4. Use

Two commands cover the work. The first runs the main job, the whole-circuit
staircase at the typical corner; the second runs every test and the whole
sign-off, as CI does.

```
make typical
make test
```

`make test` runs pytest, netlists every leaf from xschem into
`build/netlist/`, and runs `signoff run signoff/azot.toml`. The project needs
`signoff`, the sign-off command installed on the machine. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is listed in `signoff/pending`.

The trim procedure takes the offsets read at codes 4 and 27 at 27 C and 1.8 V:

```
python3 -m azot.trim OFFSET_AT_4_MV OFFSET_AT_27_MV
```

## 5. Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | `azot_core.spice`, the level above the leaves |
| bench/ | one ngspice deck or script per bench |
| azot/ | trim procedure and spectrum measurement |
| signoff/ | configuration, the copied limits and the pending list |
| tests/ | pytest, planted faults in `tests/faults` |
| doc/ | design review and design failure notes |

## 6. Tools

The flow uses xschem, ngspice 45 and `signoff` as installed on the machine,
with the SKY130 PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest.
