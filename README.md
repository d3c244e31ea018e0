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

The macro `azot` (`spice/azot.spice`) holds the analog core `azot_core` and
the control logic `azot_ctrl`, the latter as the routed netlist of kit
standard cells. Its pins are listed below. The converter supplies `vcm`,
`vrefp` and `vrefn` from its own reference buffer. Every bench feeds each of
them through 50 ohm with a 2 pF kit MIM at the pin, as the buffer's output
resistance and decoupling, so the trim DAC's code-dependent charge is seen.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | only supply |
| inp, inn | analog in | 0.9 V +- 0.3 V each, common mode 0.8 to 1.0 V | differential input |
| outp, outn | analog out | 0.8 V +- 0.3 V each | held output, 1 pF load per side |
| vcm | analog in | 0.8 V | output common-mode target |
| vrefp, vrefn | analog in | 1.1 V, 0.5 V | trim DAC references |
| clk | digital in | 5 MHz, 50 % duty | high is track, the falling edge samples |
| trim0 to trim4 | digital in | static | offset code, 0 to 31, registered at each rising clock edge |
| rst_n | digital in | active low | resets azot_ctrl |
| ready | digital out | | high from the 64th rising edge after reset is released |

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

azot_ctrl is placed and routed by the stock ORFS flow for sky130hd on a
60 um square die, with no routing DRC or antenna violation. The macro's
benches simulate its routed netlist as the kit's standard cells at
transistor level.

![azot_ctrl](doc/azot_ctrl.png)

## 4. Results

Every row of the specification, with its figure at tt and at the worst
corner and the run it comes from, is in the datasheet,
`doc/datasheet.rst`, with power at every corner, the offset spread before
trim, the model's block figures and the curves. In short, every row is met
except `stress`, which is missed after three recorded attempts: a 1.8 V
device in the clock generator sees up to 123.7 mV over vdd at ss_cold. The
THD is -122.4 dBc at tt and -107.9 dBc at worst (ss_cold). The model's
SNDR is 65.7 dB at worst (ff_hot) against 60 dB, with 179 uV rms of hold
noise, and its THD at tt, -123.0 dBc, lies 0.66 dB from the
transistors'. Every local loop of the hold stage has at least 78 deg of phase
margin. Power is 1.76 mW at tt. Items not met or not built are listed in
`signoff/pending`, which CI prints.

## 5. Use

Two commands cover the work. The first runs the main job, the whole-macro
staircase at the typical corner; the second runs every test and the whole
sign-off, as CI does.

```
make typical
make test
```

`make test` runs pytest, netlists every leaf from xschem into
`build/netlist/`, takes azot_ctrl through the ORFS flow into `build/flow/`
and writes its routed netlist as kit cells, draws the layouts into
`build/gds/` with Magic, and runs `signoff run` on every configuration in
`signoff/`. The project needs `signoff`, the sign-off command installed on
the machine. Its last line decides: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.

More targets are run by hand:

| Target | Does |
|---|---|
| `make logic` | the Icarus testbenches of azot_ctrl |
| `make flow` | the ORFS flow of azot_ctrl into `build/flow/` |
| `make layout` | the GDS of the drawn cells |
| `make plots` | the layout PNGs in `doc/` |
| `make curves` | the datasheet's curves in `doc/`, from the last `signoff run` of `signoff/azot.toml` (needs matplotlib) |
| `make crossings` | the short benches and the THD bench at the eight crossing corners, rewriting `doc/crossings.rst` |
| `make powerup-ready` | the whole macro from power-up to ready at tt and ss_cold, about an hour a corner |

The trim procedure takes the offsets read at codes 4 and 27 at 27 C and 1.8 V:

```
python3 -m azot.trim OFFSET_AT_4_MV OFFSET_AT_27_MV
```

## 6. Files

The project's folders are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | `azot_core.spice` and `azot.spice`, the levels above the leaves |
| rtl/ | `azot_ctrl.sv` and its Icarus testbenches |
| flow/ | the ORFS configuration of azot_ctrl and the script that writes its SPICE |
| layout/ | Magic Tcl scripts of the drawn cells and the PNG script |
| bench/ | one ngspice deck or script per bench |
| azot/ | trim procedure, spectrum measurement and the model |
| signoff/ | configurations, the copied limits and the pending list |
| tests/ | pytest, planted faults in `tests/faults` |
| doc/ | datasheet, design review, design failure notes, crossing corners, plots |

## 7. Tools

The flow uses xschem, ngspice 45, Magic, Netgen, KLayout, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`
as installed on the machine, with the SKY130 PDK under `$PDK_ROOT`, and
Python 3 with NumPy and pytest. The layout PNGs are drawn with the klayout
module of `$PYTHON_EXE`, and the datasheet's curves with matplotlib.
