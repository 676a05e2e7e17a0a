# LOVSA

LOVSA is an integer-N sub-sampling PLL on ASAP7 that makes the 6.0 to 8.0 GHz forwarded clock of a
12 to 16 GT/s half-rate die-to-die PHY. A three-stage inverter ring is sampled directly by the
250 MHz reference, so no divider sits in the locked loop, and the detector and pump noise reach the
output without the factor N². A counter-based frequency-locked helper picks the ring's band, trims the
loop gain and hands over to the sampling loop once the frequency is exact. The supply is 0.7 V ±5%
over −40 to 125 °C, and N runs from 24 to 32 in 250 MHz channels.

```
 ref (50 ohm, 30 ps) --> REFBUF --samp/samp_b--> SSPD --vs--> PUMP --icp--> LPF --vtune--+
                           |      \--pulse------------------^                 ^          |
                           |                                       force --------+          v
                           +--refclk--> CTRL (SV) --band[5:0]---------------------------> RING --> OUTBUF --> clk_p/clk_n
                                         ^   |  \--trim[7:0], fcode, force, pump_en        |
                                         |   +--lock, status, register port                |
                                         +------- stage[3:0], copy[3:1]    <-- PRESCALER <-+
                           BIAS --> vstab, vring, vref, ibias, vforce (to RING, PUMP, LPF)
```

## Results

| Figure | tt | ss | ff | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| Settled phase error, closed loop at 8 GHz with the logic in d_cosim (ps) | 0.47 | 0.18 | 1.18 | at most 2 | schematic | loop |
| Prescaler edges against N/16 a reference cycle, over whole windows (counts) | 0 | 0 | 0 | 0 | schematic | loop |
| The logic's ring count per reference cycle against N (counts) | 0 | 0 | 0 | | schematic | loop |
| Reference spur (dBc) | −65.8 | −59.8 | −60.3 | at most −32 | schematic | loop |
| Power at 8 GHz, locked (mW) | 3.96 | 3.46 | 4.89 | at most 20 at tt | schematic | loop |
| Pump code of the closed run, the logic's from the model's cold start | 77 | 144 | 50 | | model and schematic | loop |
| Settled within 2 ps after a 20 ps phase error (ns) | 39 | 35 | 39 | | schematic | loop |
| Closed run: edges to the step (settled), in all (ns simulated) | 37; 212 | 37; 212 | 38; 216 | | schematic | loop |
| Model against transistors on a 3 ps step inside the closed run, largest difference (% of the step) | 7.2 | 7.3 | 4.6 | at most 20 | model and schematic | loop |
| Bandwidth: model's loop at the run's codes / implied by the transistor step (MHz) | 18.5 / 17.6 | 18.5 / 17.6 | 20.1 / 21.4 | 15 to 25 | model and schematic | loop |
| Cold start with the rail's noise, worst of nine channels and the bowed path (µs) | 5.64 | 5.78 | 5.55 | at most 7 | model | model |
| Relock after a one-step N change, worst (µs) | 3.48 | 3.57 | 3.57 | at most 4 | model | model |
| Relock by a single write from 24 to 32 or 32 to 24, worst (µs) | 2.42 | 3.43 | 3.48 | at most 4 | model | model |
| Relock after a 2 µs dropout, worst (µs) | 2.40 | 3.45 | 3.56 | at most 4 | model | model |
| Bandwidth over the channels (MHz) | 17.3 to 18.2 | 17.7 to 20.5 | 19.8 to 21.8 | 15 to 25 | model | model |
| Detector gain K_PD at 6 / 7 / 8 GHz, whole-deck sweep (V/rad) | 0.64 / 0.58 / 0.51 | 0.39 / 0.33 / 0.28 | 0.97 / 0.88 / 0.81 | | schematic | model |
| Peaking, worst (dB) | 0.67 | 0.49 | 0.89 | at most 1.5 | model | model |
| Random jitter 10 kHz to 100 MHz, estimate from the noise budget, worse of N = 24 and 32 (ps rms) | | 0.99 | | at most 4 at ss (stretch 3) | model | model |
| Frequency error of a 256-cycle count from the rail's noise, loop open (MHz rms) | 0.20 | 0.21 | 0.17 | | model | model |
| Jitter for a 1 mV, 1 MHz supply sine (ps peak to peak) | 0.21 | 0.47 | 0.13 | stretch, at most 5 | model | model |
| Logic bench, failed cases of 62 | 0 | | | 0 | model | logic |
| Outputs unknown after reset | 0 | | | 0 | Icarus | logic |
| Routed logic: violations / setup slack, slow / hold slack, fast (ns) | 0 / 0.547 / 0.022 | | | 0 / at least 0 / at least 0 | layout | flow |
| Ring, code 0 at 0.15 V to code 63 at 0.50 V (GHz) | 4.16 to 12.26 | 3.86 to 10.24 | 4.37 to 15.16 | at most 6.0 to at least 8.0 | schematic | osc |
| Smallest band overlap in 6 to 8 GHz (% of a step) | 64.0 | 57.5 | 66.4 | at least 25 | schematic | osc |
| Fine span in 6 to 8 GHz (band steps) | 1.67 to 1.71 | 1.59 to 1.64 | 1.70 to 1.75 | 1.25 to 2.0 | schematic | osc |
| Duty at 8 GHz over ten mismatch seeds (%) | 46.9 to 52.0 | 45.9 to 52.0 | 46.9 to 51.6 | 45 to 55 | schematic | osc |
| K_VCO near 7 GHz, secant of the trim points (GHz/V) | 0.58 | 0.57 | 0.62 | stretch | schematic | osc |
| Fine path linearity at 6 / 7 / 8 GHz (%) | 0.7 / 1.7 / 4.2 | 4.8 / 5.7 / 7.0 | 1.1 / 1.2 / 2.0 | ±4 (plan) | schematic | osc |
| Supply pushing near 7 GHz (MHz/mV) | −0.09 | 0.16 | −0.08 | stretch | schematic | osc |
| CPU of the loop / model / oscillator bench (min) | 24.3 / 13.6 / 9.8 | 22.4 / 28.2 / 9.7 | 25.4 / 14.0 / 12.6 | | | |
| CPU of the flow bench (min) | 18.8 | | | | | |
| Whole of `.ci/run` on eight cores: wall time; CPU (min) | 65.6; 252 | | | at most 75 on two cores; about 150 (plan) | | |

The rows come from `signoff run signoff/lovsa.toml` as `.ci/run` ran it on a clean clone of commit
38ff3a8 with an empty HOME on eight otherwise idle cores; that run ended SIGNOFF PASS with 22 of 22 rows and 4 of 4 faults, and 880 tests passed (the lock's
comparison is not made in a clone outside the project's folder). The oscillator rows and
the flow's cell count and slacks are the same as in the run of commit d2fab1c, whose oscillator bench
and logic are the same code. The ring runs from a rail that the bias block regulates from a quiet
threshold-gap reference: 10 to 19 nV/√Hz on the rail up to 1 MHz at the three corners (bias testbench
on commit 1f61a1f), so the noise budget at ss gives 0.99 ps of random jitter (0.60 ps of it the rail's), and a 256-cycle count wanders
0.17 to 0.21 MHz rms with the loop open. Every cold-start, relock and dropout case of the model carries
that noise as a seeded sequence, and every calibration row holds with it. The quiet rail costs about
2.7 mW more in the bias block (its testbench's idle power on commit 1f61a1f), so the IP draws 3.5 to 4.9 mW against 20. The closed transistor run takes
the band and pump code that the logic chose in the model's cold start, starts its rail at its running
level, settles within 38 reference cycles and takes its 3 ps step inside the same run; its step implies
a bandwidth within 5% of the model's loop at tt and ss and 6% above it at ff. The detector gain itself
still spreads from −43% to +52% of tt (the logic's table scales the pump code for it), and at the
fast-hot crossing, which the table was not fitted on, the bandwidth falls to 13.6 MHz, while the
slow-cold crossing keeps 15.2 MHz (`make model-crossings` on commit bffd81f, Crossing runs, *Model
bench at two crossings*). The whole of `.ci/run` took 65.6 minutes
and 252 CPU-minutes on eight cores, against the plan's 75 minutes on two cores and about 150
CPU-minutes (pending row budget-ci-cpu); the noise budget alone adds about 16 CPU-minutes to the
model bench at ss, and again in the pump fault, which reruns it. The datasheet gives the figures
behind each row, `doc/wires2x.rst` the rows with doubled wire loads (not rerun on the present design),
and the pending list (`signoff/pending`) the rows still open with their causes.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The lock transient above is the closed transistor loop at tt, from the tt run of the same sign-off
run (`make loop` runs the same bench at tt alone): the phase
error of each reference cycle against its value at the end of the run, and `vtune` at each reference
edge.

Figures tagged *schematic* come from ngspice on the hand-written transistor netlists with estimated
wire loads and no layout. Figures tagged *model* come from the real-number model, whose parameters the
model bench measures from the transistor blocks at the same corner, running the real control logic.

## Getting started

The project needs `signoff`, the sign-off command that judges every row of the specification
(`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45,
the ASAP7 kit under `$PDK_ROOT`, Verilator 5 (for the model and the d_cosim library), Icarus Verilog
(for the reset test), Yosys with `read_slang` (for the logic's synthesis check), the OpenROAD flow
scripts at `$FLOW_HOME` with the asap7 platform (for the routed logic), the klayout module in
`$PYTHON_EXE` (for the layout plot), GNU make and Python 3 with `venv`. Python packages come from `requirements.txt` and are installed into `.venv` by the make
targets. `make all` builds the Python environment, lints and synthesises the logic, builds its d_cosim
library and builds the model.

Run the main job, the locked loop on transistors at the typical corner. It builds what it needs,
says where its log is, shows the simulated time of the closed run as it goes (about 15 to 23 minutes
on one core in all), prints the bench's verdict and writes the lock transient to
`doc/plots/lock_transient_tt.png`:

    make loop

Run the tests:

    make test

`make signoff` runs `signoff run signoff/lovsa.toml` whole, as CI does in `.ci/run`, and `make
blocks CORNER=ss` runs every block testbench at one corner. `make flow` places and routes the logic and
prints the flow bench's figures, and `make flow-plot` draws the routed layout. `make step-plot` draws the small-step
responses of the last loop bench runs, and `make bringup BEH=ring,pump` runs the loop with the listed
blocks as behavioural stand-ins. `make crossings JOBS=4` runs every block testbench at tt, ss, ff and
the four crossings of the specification's ranges and writes their table to
`build/crossings/crossings.rst`, from which `doc/crossings.rst` takes it. `make wires2x` runs the
whole sign-off with single and with doubled wire loads and writes `doc/wires2x.rst` from the two
runs' figures.

## Layout

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit per block, and the wire-load scale files |
| `rtl/` | The control logic `lovsa_ctrl` in SystemVerilog, its d_cosim wrapper and its make rules |
| `model/` | The real-number SystemVerilog model of the loop and the assertions bound to the logic |
| `flow/` | The OpenROAD flow script of the logic, its configuration, constraints, report reader and layout plot |
| `noise/` | The noise budget: phase-noise equations, the budget table and its plot |
| `benches/` | Block testbenches, the behavioural stand-ins, the loop, model, oscillator and logic benches, the reset test, the crossing runs, the doubled-load report and their measurement code |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, port note, design review, logic and model references, failure notes and plots |
| `tests/` | Tests of the measurement code, typed-in parameter sets (`cases/`), planted faults (`faults/`) and the logic's smoke test |

