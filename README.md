# ulualf

ulualf is a 2.5 to 5.0 GHz integer-N charge-pump PLL for the core clocks of a
many-core accelerator, designed on the ASAP7 predictive FinFET kit at
0.7 V ±5 % from −40 to 125 °C. It multiplies a 312.5 MHz reference by
N = 2M (M = 4 to 8). An always-on replica pump path finds the voltage at which
the up and down currents balance, and an active loop filter holds the pump
output at that voltage, so current matching no longer depends on the control
voltage and the control voltage can swing over most of the supply.

Every analog block is a hand-written SPICE subcircuit of kit transistors with
ideal resistors and capacitors (`ip/`). The control logic (`rtl/`,
synthesisable SystemVerilog) runs the start-up presets, the band search, the
gain trim and the lock detector, and holds the registers. The behavioural model
(`model/`, `ulualf/model.py`) closes the loop around that logic through
d_cosim, with every parameter fitted at the corner to that corner's block
simulations (`ulualf/fits.py`).

## Block diagram

```
 REF_IN --> [pfd] --UP/DN--> [cp] --VCP--> [alf] --VCTRL--+--> [ring] --> [outbuf] --> CLK_OUT
   312.5 MHz  ^               ^ VREF        ^ presets     |      ^ VBAND      |
              |               | CODE[5:0]   |             |   [band_dac]      v
              +------ FB -----|-------------|----------- [div] <-- BAND[3:0]  +--> CLK_DIV2
                              |             |             ^ M[3:0]
                 [bias] ------+---[vpre]----+             |
                   | VLO VMID VHI VPA VPB                 |
                   v                                      |
                 [cmp] --CMP_HI/CMP_LO--> [ctrl] -- BAND, CODE, M, presets, VPRE select
```

## Results

The figures below come from one run of `.ci/run` on a clean clone (the
sign-off run, commit a403c1b), whose `signoff run signoff/ulualf.toml` leaves
its table in `build/signoff/ulualf/spec/table.md`. Transistor figures are
schematic results (ngspice 45, BSIM-CMG through OSDI, junction areas from the
kit's geometry, estimated wire loads).
Model results come from the behavioural loop fitted at the corner to that
corner's block simulations, with the logic through d_cosim. The bandwidth,
peaking, spur, static phase error and jitter rows are judged where the gain
trim can leave the loop at its worst.

| Row | tt | ss | ff | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| range_low, range_high: output range inside the window | 1.69, 7.77 GHz | 1.54, 5.75 GHz | 2.34, 9.91 GHz | at most 2.5, at least 5.0 GHz | oscillator | schematic |
| band_overlap: least overlap of adjacent bands | 23.4 % | 18.1 % | 25.7 % | at least 10 % | oscillator | schematic |
| bandwidth_n16, bandwidth_n8: worst of the as-trimmed lock and a lock at each window edge | 6.41, **5.65** MHz | **5.68**, 6.78 MHz | 6.85, **5.48** MHz | 6 to 14 MHz | model | model |
| peaking_n16, peaking_n8, same three locks | 0.91, 1.01 dB | 0.80, 0.70 dB | 1.13, 1.37 dB | at most 1.5 dB | model | model |
| cold_start with band search and gain trim | 3.49 us | 3.30 us | 3.73 us | at most 5 us | model | model |
| jitter: 10 kHz to 100 MHz at 5 GHz, worst of 0.73, 1 and 1.34 times the loop gain, estimate | | 2.68 ps | | at most 5 ps (ss) | jitter | model and noise budget |
| spur: reference spur at 5 GHz, worse of the lowest and highest trimmed code | -73.1 dBc | -78.9 dBc | -69.8 dBc | at most -35 dBc | pump | schematic |
| static_phase_error: mean and 3 sigma over 20 seeds at the lowest trimmed code | 9.48 ps | 12.05 ps | 9.76 ps | at most 15 ps | mismatch | schematic |
| power: all analog blocks in lock at 5 GHz | 1.003 mW | | | at most 13 mW | cycles | schematic |
| lock_typical, lock_corners: locked after a 100 ps step from lock | 1 | 1 | 1 (settling run) | 1 | loop | schematic; ff model |
| lock_phase_error: last 32 reference cycles | 5.24 ps | 7.41 ps | 4.34 ps (settling run) | at most 20 ps | loop | schematic; ff model |
| model_agreement: the model bench's model from its own lock point against transistors on the step, share of the step | 3.66 % | 3.79 % | 7.33 % (against the settling run) | at most 20 % | loop | model and schematic |
| lock_cycles: ten cycles from lock, count and sign | 1 | 1 | 1 | 1 | cycles | schematic |
| logic_bench, logic_cases, logic_reset | 0 failures (one listed miss), 23 cases, 0 unknowns | | | 0, at least 8, 0 | logic | model; Icarus |
| flow_setup, flow_hold: worst slack, slow and fast corners, 5 % derate | +40.5 ps, +15.9 ps | | | at least 0 | flow | routed layout |
| flow_violations: detailed-route violations | 0 | | | 0 | flow | routed layout |

The bandwidth rows are missed (bold) where a band search leaves the lock at a
window edge, 5.48 to 5.68 MHz against 6 MHz, because the ring's gain falls
there to about half its gain at mid-window while the trim counts the half
secant between VPA and VPB. Every as-trimmed lock gives 9.0 to 9.9 MHz. The
three attempts are recorded in the note on the bandwidth with lock at a window
edge, and both rows stand in `signoff/pending`. Every other binding row of the
integer mode is met at every corner, with junction areas on every transistor
(section 2 of the datasheet). The closest of them is the peaking at N = 8 at
ff, 1.37 dB against 1.5 dB. The static phase error at ss, 15.72 ps at code 29
before, is met since the pump's replica leg was made four times larger (note on
the static phase error at the lowest code). With every wire load doubled the
bandwidth at N = 8 is missed as well (5.19 MHz at ff), and the static phase
error at ss has no figure, because one seed found no zero-charge offset
(signoff/pending). A second clean-clone `.ci/run` (commit 01ea016, the same design, the same
figures) took 36 minutes of wall time on 8 cores and 181 minutes of CPU. The oscillator bench also runs at the four
crossing points of the specification's ranges (`make crossings`), where the
range and overlap rows hold (datasheet, section 6).

The fractional-N mode (N = NI + F / 2^16) is the work now. Its four rows
(frac_cycles, frac_cold_start, frac_spur, frac_jitter) have no figure yet and
stand in `signoff/pending`, which CI prints, so the sign-off ends in SIGNOFF
OPEN. The list also holds the project's own items: the fractional mode's
stretch rows and fault, the mismatch bench's search at ss with wire = 2, the
benches' CPU against their lines, the ring's gain linearity against the plan's
20 % (three recorded attempts), the listed miss of the logic bench
(six_steps), and the pump's enable kick. The datasheet (`doc/datasheet.rst`)
gives every row at every corner with its run and its margin at wire = 1 and 2,
the figures of every block and of each crossing of the specification's ranges,
the model and its fits, the control logic, its register map and its layout,
and the CPU of each bench.

## Set-up

Build, lint the logic and run the tests, then any bench at one corner:

```
make build
make lint
make test
make model CORNER=ss        # fits and cold starts, about 3 minutes of one core
make logic-bench            # the logic's cases around the model, about 7 minutes of CPU
make logic                  # the unit, gain trim and reset testbenches in Icarus, about a minute
make loop CORNER=tt         # the whole transistor loop and its model, about 22 minutes of one core
make oscillator CORNER=ff   # 16 bands at five VCTRL points, the latched start and the supply pushing, about a minute
make crossings              # every block bench and the oscillator bench at the four crossing points, two at once
make margins RUN="sign-off run of commit X"   # rows and wire-load margins from the last sign-off
python3 -m ulualf.ripple --run "sign-off run of commit X"   # supply ripple that the jitter row allows, from the last sign-off
make start-offset           # the loop at ss from its lock voltage and 3 mV above it (review R7)
make sta                    # synthesis and static timing of the logic at both corners, under a minute
make flow                   # the control logic through the OpenROAD flow, about 11 minutes on one core
make layout-png             # doc/ctrl_layout.png from the routed GDS, with KLayout
```

`.ci/run` does all of it from a clean clone: installs what it uses, builds,
lints, runs `make test` and the whole sign-off, and prints the pending list.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every simulation |
| ASAP7 kit under `$PDK_ROOT` (BSIM-CMG OSDI model, model cards, cell netlists) | devices and the kit buffer cells |
| OpenVAF | compiles the model's Verilog-A oscillator and op-amp (`make build`) |
| Icarus Verilog 13 (iverilog, vvp, and ngspice's ivlng for d_cosim) | the logic in the model, its reset test and unit testbench |
| Verilator 5 and Yosys with read_slang | the logic's lint and synthesis check (`make lint`) |
| OpenROAD and its flow scripts for asap7 (`$FLOW_HOME`), OpenSTA (`sta`), KLayout | place and route of the control logic (`flow/run`), static timing of its synthesised netlist (`make sta`), its picture |
| Python 3.11 with numpy, matplotlib and pytest (`requirements.txt`) | benches, measurements, tests, plots |
| `signoff` | the project's sign-off command |

`signoff run signoff/ulualf.toml` judges every row of the specification at
every corner. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`. CI
(`.ci/run`) installs what it uses, builds, lints, runs `make test` and the
whole sign-off, and prints the pending list.

The datasheet is `doc/datasheet.rst`, the plan review `doc/design_review.rst`,
and the design failures met so far are noted in `doc/notes/`.
