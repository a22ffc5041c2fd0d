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
sign-off run, commit 53eddd3), whose `signoff run signoff/ulualf.toml` leaves
its table in `build/signoff/ulualf/spec/table.md`. Transistor figures are
schematic results (ngspice 45, BSIM-CMG through OSDI, junction areas from the
kit's geometry, estimated wire loads).
Model results come from the behavioural loop fitted at the corner to that
corner's block simulations, with the logic through d_cosim.

| Row | tt | ss | ff | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| range_low, range_high: output range inside the window | 1.69, 7.77 GHz | 1.54, 5.75 GHz | 2.34, 9.91 GHz | at most 2.5, at least 5.0 GHz | oscillator | schematic |
| band_overlap: least overlap of adjacent bands | 23.4 % | 18.1 % | 25.7 % | at least 10 % | oscillator | schematic |
| bandwidth_n16, bandwidth_n8 after trim | 9.09, 9.48 MHz | 9.24, 9.24 MHz | 9.36, 9.26 MHz | 6 to 14 MHz | model | model |
| peaking_n16, peaking_n8 after trim | 0.68, 0.66 dB | 0.55, 0.55 dB | 0.87, 0.88 dB | at most 1.5 dB | model | model |
| cold_start with band search and gain trim | 3.49 us | 3.33 us | 3.73 us | at most 5 us | model | model |
| jitter: 10 kHz to 100 MHz at 5 GHz, estimate | | 2.31 ps | | at most 5 ps (ss) | jitter | model and noise budget |
| spur: reference spur at 5 GHz | -77.4 dBc | -84.6 dBc | -72.0 dBc | at most -35 dBc | pump | schematic |
| static_phase_error: mean and 3 sigma over 20 seeds | 11.15 ps | 14.15 ps | 9.99 ps | at most 15 ps | mismatch | schematic |
| power: all analog blocks in lock at 5 GHz | 0.936 mW | | | at most 13 mW | cycles | schematic |
| lock_typical, lock_corners: locked after a 100 ps step from lock | 1 | 1 | 1 (settling run) | 1 | loop | schematic; ff model |
| lock_phase_error: last 32 reference cycles | 0.77 ps | 3.33 ps | 5.30 ps (settling run) | at most 20 ps | loop | schematic; ff model |
| model_agreement: model against transistors on the step | 2.77 % | 2.68 % | 4.39 % (against the settling run) | at most 20 % | loop | model and schematic |
| lock_cycles: ten cycles from lock, count and sign | 1 | 1 | 1 | 1 | cycles | schematic |
| logic_bench, logic_cases, logic_reset | 0 failures (one listed miss), 23 cases, 0 unknowns | | | 0, at least 8, 0 | logic | model; Icarus |
| flow_setup, flow_hold: worst slack, slow and fast corners, 5 % derate | +40.5 ps, +15.9 ps | | | at least 0 | flow | routed layout |
| flow_violations: detailed-route violations | 0 | | | 0 | flow | routed layout |

The loop bench has changed since that run. Its model is now that of the model
bench from its own lock point, the agreement is a share of the 100 ps step, and
the run ends 64 reference cycles after the step. Its own runs of commit
a6a3c60 gave model_agreement 3.98, 3.96 and 4.34 % and a residual of 4.89,
6.78 and 7.03 ps at tt, ss and ff (schematic, and the settling run at ff),
locked at every corner (datasheet, section 4.3).

All 23 binding rows of the integer mode are met at every corner with junction
areas on every transistor (section 2 of the datasheet), and every stretch row
that has a figure holds with every wire load doubled. The closest binding row is
the static phase error at ss, 14.15 ps against 15 ps. At ss with wire = 2 the
pump and mismatch benches found no zero-charge offset, so spur_wire2 and
static_phase_error_wire2 have no figure there (signoff/pending). The whole
transistor loop takes about 17 minutes of one core at tt in that run (9.5 ms a
time point), and the routed control logic 37.0 um square with 4639 instances
(the `flow` bench, about 11.5 minutes of one core). The whole `.ci/run` took 26
minutes of wall time on 8 cores and 118 minutes of CPU. The oscillator bench
also runs at the four crossing points of the specification's ranges (`make
crossings`), where the range and overlap rows hold (datasheet, section 6).

The fractional-N mode (N = NI + F / 2^16) is the work now. Its four rows
(frac_cycles, frac_cold_start, frac_spur, frac_jitter) have no figure yet and
stand in `signoff/pending`, which CI prints, so the sign-off ends in SIGNOFF
OPEN. The list also holds the project's own items: the fractional mode's
stretch rows and fault, the pump bench's search at ss with wire = 2, the rows at the trim's worst
(found in the review of the release), the loop bench's CPU against its line, the ring's
gain linearity against the plan's 20 % (three recorded attempts), the listed
miss of the logic bench (six_steps), and the pump's enable kick. The datasheet (`doc/datasheet.rst`) gives every row at
every corner with its run and its margin at wire = 1 and 2, the figures of
every block and of each crossing of the specification's ranges, the model and
its fits, the control logic, its register map and its layout, and the CPU of
each bench.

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
