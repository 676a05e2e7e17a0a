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
| Settled phase error, closed loop at 8 GHz with the logic in d_cosim (ps) | 0.47 | 0.13 | 1.13 | at most 2 | schematic | loop |
| Prescaler edges against N/16 a reference cycle, over whole windows (counts) | 0 | 0 | 0 | 0 | schematic | loop |
| The logic's ring count per reference cycle against N (counts) | 0 | 0 | 0 | | schematic | loop |
| Reference spur (dBc) | −65.8 | −59.3 | −60.4 | at most −32 | schematic | loop |
| Power at 8 GHz, locked (mW) | 1.23 | 1.03 | 1.56 | at most 20 at tt | schematic | loop |
| Pump code of the closed run, the logic's from the model's cold start | 76 | 146 | 50 | | model and schematic | loop |
| Settled within 2 ps after a 20 ps phase error (ns) | 39 | 35 | 43 | | schematic | loop |
| Closed run: edges to the step (settled), in all (ns simulated) | 38; 216 | 37; 212 | 38; 216 | | schematic | loop |
| Model against transistors on a 3 ps step inside the closed run, largest difference (% of the step) | 7.3 | 7.3 | 4.5 | at most 20 | model and schematic | loop |
| Bandwidth: model's loop at the run's codes / implied by the transistor step (MHz) | 18.2 / 17.2 | 18.0 / 17.6 | 20.3 / 22.0 | 15 to 25 | model and schematic | loop |
| Cold start, worst of nine channels and the bowed path (µs) | 5.54 | 6.59 | 6.37 | at most 7 | model | model |
| Relock after a one-step N change, worst (µs) | 3.39 | 3.37 | 3.37 | at most 4 | model | model |
| Relock by a single write from 24 to 32 or 32 to 24, worst (µs) | 2.27 | 3.33 | 3.10 | at most 4 | model | model |
| Relock after a 2 µs dropout, worst (µs) | 2.22 | 3.34 | 3.34 | at most 4 | model | model |
| Bandwidth over the channels (MHz) | 16.6 to 18.2 | 18.0 to 21.7 | 19.8 to 22.6 | 15 to 25 | model | model |
| Detector gain K_PD at 6 / 7 / 8 GHz, whole-deck sweep (V/rad) | 0.64 / 0.58 / 0.51 | 0.39 / 0.33 / 0.28 | 0.99 / 0.87 / 0.81 | | schematic | model |
| Peaking, worst (dB) | 0.69 | 0.48 | 0.88 | at most 1.5 | model | model |
| Random jitter 10 kHz to 100 MHz, estimate from the noise budget, worse of N = 24 and 32 (ps rms) | | not measured | | at most 4 at ss (stretch 3) | model | model |
| Jitter for a 1 mV, 1 MHz supply sine (ps peak to peak) | 0.29 | 0.67 | 0.05 | stretch, at most 5 | model | model |
| Logic bench, failed cases of 57 | 0 | | | 0 | model | logic |
| Outputs unknown after reset | 0 | | | 0 | Icarus | logic |
| Routed logic: violations / setup slack, slow / hold slack, fast (ns) | 0 / 0.761 / 0.024 | | | 0 / at least 0 / at least 0 | layout | flow |
| Ring, code 0 at 0.15 V to code 63 at 0.50 V (GHz) | 4.16 to 12.27 | 3.87 to 10.27 | 4.36 to 15.16 | at most 6.0 to at least 8.0 | schematic | osc |
| Smallest band overlap in 6 to 8 GHz (% of a step) | 63.6 | 55.0 | 66.8 | at least 25 | schematic | osc |
| Fine span in 6 to 8 GHz (band steps) | 1.67 to 1.72 | 1.57 to 1.65 | 1.71 to 1.78 | 1.25 to 2.0 | schematic | osc |
| Duty at 8 GHz over ten mismatch seeds (%) | 46.6 to 52.2 | 45.5 to 52.2 | 46.8 to 51.9 | 45 to 55 | schematic | osc |
| K_VCO near 7 GHz, secant of the trim points (GHz/V) | 0.57 | 0.56 | 0.62 | stretch | schematic | osc |
| Supply pushing near 7 GHz (MHz/mV) | −0.11 | 0.23 | 0.03 | stretch | schematic | osc |
| CPU of the loop / model / oscillator bench (min) | 22.8 / 7.9 / 8.9 | 19.8 / 7.6 / 7.5 | 20.2 / 9.1 / 9.3 | | | |
| CPU of the flow bench (min) | 16.3 | | | | | |
| Whole of `.ci/run` pinned to two cores: wall time; CPU (min) | 101; 179 | | | at most 75; about 150 (plan) | | |

The rows come from `signoff run signoff/lovsa.toml` as `.ci/run` ran it on a clean clone of commit
e816542 with an empty HOME, pinned to two cores (`CI=true taskset -c 0,1 bash .ci/run`) on an
otherwise idle machine; that run ended SIGNOFF OPEN with 21 of 22 rows and 4 of 4 faults, 734 tests
passed. The ring runs from a rail that the bias block regulates from a threshold-gap reference, so
supply pushing is under 0.3 MHz/mV and every mismatch seed reaches 8 GHz with its duty inside the row.
The closed transistor run takes the band and pump code that the logic chose in the model's cold
start, starts its rail at its running level, settles within 38 reference cycles and takes its 3 ps
step inside the same run; its step implies a bandwidth within 6% of the model's loop at tt and ss
and 9% above it at ff. The detector gain itself still spreads from −41% to +49% of tt (the logic's
table scales the pump code for it), and at the slow-cold and fast-hot crossings, which the table was
not fitted on, the bandwidth falls to 14.8 and 13.1 MHz (Crossing runs, *Model bench at two
crossings*). The noise budget was not made in this run, because the ring source's kick plan left
gaps in the ISF of a ring started from the operating point. With the plan taken from the ring's own
edges, the model bench at ss on commit 20dce3b gives 4.79 ps at N = 32 and 4.06 ps at N = 24, 81% of
the variance from the bias block's reference on the rail (datasheet, *Noise budget*). The whole of `.ci/run` took 101 minutes
and 179 CPU-minutes against the plan's 75 and about 150 (pending row budget-ci-cpu); the clean clone
of commit 34f7d9d took 446 CPU-minutes. The datasheet gives the figures behind each row,
`doc/wires2x.rst` the rows with doubled wire loads, and the pending list (`signoff/pending`) the rows
still open with their causes.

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

