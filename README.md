# LOVSA

LOVSA is an integer-N sub-sampling PLL on ASAP7 that makes the 6.0 to 8.0 GHz forwarded clock of a
12 to 16 GT/s half-rate die-to-die PHY. A three-stage inverter ring is sampled directly by the
250 MHz reference, so no divider sits in the locked loop, and the detector and pump noise reach the
output without the factor N². A counter-based frequency-locked helper picks the ring's band, trims the
loop gain and hands over to the sampling loop once the frequency is exact. The supply is 0.7 V ±5%
over −40 to 125 °C, and N runs from 24 to 32 in 250 MHz channels.

```
 ref (50 ohm, 30 ps) --> REFBUF --samp/samp_b--> SSPD --vs--> PUMP --icp--> LPF --vtune--+
                           |      \--pulse---------------------^             ^           |
                           |                                      force -----+           v
                           +--refclk--> CTRL (SV) --band[5:0]-------------------------> RING --> OUTBUF --> clk_p/clk_n
                                         ^   |  \--trim[7:0], fcode, force, pump_en       |
                                         |   +--lock, status, register port               |
                                         +------- stage[3:0], copy[3:1]    <-- PRESCALER <-+
                           BIAS --> vstab, vring, vref, ibias, vforce (to RING, PUMP, LPF)
```

## Results

Each row of the specification is given with its worst figure over the corners tt, ss and ff (the
corner in parentheses) and its limit. The figures come from the release run, `signoff run
signoff/lovsa.toml --release` on a clean clone of commit b3fa92b, but for the supply pushing, the random
jitter and the supply sine. Those come from the oscillator and model benches (`signoff sim`) at tt, ss
and ff on commit de9b54b, whose design is that of b3fa92b and which reads the supply pushing once the
rail has settled.

| Row | Worst | Limit |
|---|---|---|
| Lowest reachable frequency, code 0 at 0.15 V (GHz) | 4.37 (ff) | at most 6.0 |
| Highest reachable frequency, code 63 at 0.50 V (GHz) | 10.24 (ss) | at least 8.0 |
| Smallest overlap of adjacent bands in 6.0 to 8.0 GHz (% of a step) | 57.5 (ss) | at least 25 |
| Fine span, every band in 6.0 to 8.0 GHz (band steps) | 1.75 (ff) | 1.25 to 2.0 |
| Output duty at 8 GHz over ten mismatch seeds (%) | 45.9 (ss) | 45 to 55 |
| K_VCO near 7 GHz (GHz/V) | 0.569 to 0.618 | stretch, no limit |
| Supply pushing near 7 GHz (MHz/mV) | 0.120 to 0.738 | stretch, no limit |
| Cold start to within 2 ps (µs) | 5.78 (ss) | at most 7 |
| Relock after a one-step N change (µs) | 3.57 (ss, ff) | at most 4 |
| Relock after a 2 µs reference dropout (µs) | 3.56 (ff) | at most 4 |
| Closed-loop bandwidth, every channel (MHz) | 17.3 (tt) | 15 to 25 |
| Closed-loop peaking, every channel (dB) | 0.89 (ff) | at most 1.5 |
| Random jitter 10 kHz to 100 MHz, estimate (ps rms) | 1.01 (ss) | at most 4 at ss, stretch 3 |
| Jitter for a 1 mV, 1 MHz supply sine (ps peak to peak) | 2.19 (ss) | stretch, at most 5 |
| Settled phase error of the closed transistor loop at tt (ps) | 0.47 (tt) | at most 2 |
| Settled phase error of the closed transistor loop (ps) | 1.18 (ff) | at most 2 |
| Prescaler edges against N/16 a reference cycle (counts) | 0 | 0 |
| Reference spur (dBc) | −59.8 (ss) | at most −32 |
| Power at 8 GHz, locked (mW) | 3.96 (tt) | at most 20 at tt |
| Model against transistors on a 3 ps step (% of the step) | 7.3 (ss) | at most 20 |
| Logic bench, failed cases of 62 | 0 | 0 |
| Outputs unknown after reset | 0 | 0 |
| Routed logic: violations / setup slack / hold slack (ns) | 0 / 0.547 / 0.022 | 0 / at least 0 / at least 0 |

The bandwidth row is missed at ff_hot_low, 13.55 MHz, and stays on the pending list.

The release run ended SIGNOFF PASS, with 22 of 22 rows and 4 of 4 planted faults. Every row of the
table is met with single wire loads, and the stretch rows gate nothing. The rows still open stand on
the pending list (`signoff/pending`) with their causes. They are rows of the plan (the detector gain's
spread over the corners, the fine path's linearity, the force DAC, the rail's offset under mismatch),
the crossings of the specification's ranges and the CPU budget. The
[Datasheet](doc/datasheet.rst) gives the figures behind each row at each corner and the run that made
them. [Doubled wire loads](doc/wires2x.rst) gives every row with single and with all wire loads
doubled, from two runs on a clean clone of commit 24f3dc9, whose design is that of the release run,
where all 22 rows were met with both loads.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The lock transient above is the closed transistor loop at tt from the loop bench of the release run:
the phase error of each reference cycle against its value at the end of the run, and `vtune` at each
reference edge.

Figures from the loop and oscillator benches come from ngspice on the hand-written transistor
netlists with estimated wire loads and no layout. Figures from the model bench come from the
real-number model, whose parameters the bench measures from the transistor blocks at the same
corner, running the real control logic.

## Getting started

The project needs `signoff`, the sign-off command that judges every row of the specification
(`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45,
the ASAP7 kit under `$PDK_ROOT`, Verilator 5 (for the model and the d_cosim library), Icarus Verilog
(for the reset test), Yosys with `read_slang` (for the logic's synthesis check), the OpenROAD flow
scripts at `$FLOW_HOME` with the asap7 platform (for the routed logic), the klayout module in
`$PYTHON_EXE` (for the layout plot), GNU make and Python 3 with `venv`. The Python packages of
`requirements.txt` are installed into `.venv` by the make targets.

Set up and run the main job, the whole sign-off:

    make all && signoff run signoff/lovsa.toml

Run the tests:

    make test

`make all` builds the Python environment, lints and synthesises the logic, builds its d_cosim library
and builds the model. `signoff run` then runs the loop, model and oscillator benches at tt, ss and ff,
the logic bench, the flow and the four planted faults, and ends with its verdict. It writes its logs
and figures to `build/signoff/lovsa`, which each run empties first. `.ci/run` checks the system
packages, does the same three steps and prints the time of the whole. With the whole sign-off in it,
`.ci/run` took 36.0 minutes and 172 CPU-minutes on eight idle cores on commit 7221893. Pinned to two
cores (`taskset -c 0,1`), commit 617ddf3 took 98.5 minutes and 185 CPU-minutes. On commit 27c4b01 it
took 74.3 minutes and 352 CPU-minutes on eight cores of a machine that ran the same unchanged work
about twice as slowly, of which the supply pushing's settled levels add about 15.

On a fresh clone of commit be96213, whose design and benches are those of b3fa92b, with an empty HOME
and only `PATH`, `PDK_ROOT`, `FLOW_HOME` and `PYTHON_EXE` set, `make all` and `make test` took 1.6
minutes together, and the 887 tests passed. `signoff sim signoff/lovsa.toml logic --corner tt --out
build/signoff/logic_tt` then ran the logic bench's 62 cases and the reset test in 1.3 minutes and met
both of its rows. The whole sign-off was not run there, and the figures on this page come from the
release and CI runs named above.

`make loop` runs the loop bench alone at tt (`CORNER=ss` for another corner), prints the closed run's
simulated time as it goes and writes the lock transient to `doc/plots/lock_transient_tt.png`. A
single bench runs with `signoff sim signoff/lovsa.toml BENCH --corner C --out build/signoff/NAME`,
which prints the bench's rows but is not a sign-off. `make blocks CORNER=ss` runs every block
testbench at one corner. `make flow` places and routes the logic and prints the flow bench's figures,
and `make flow-plot` draws the routed layout. `make step-plot` draws the small-step responses of the
last loop bench runs, and `make bringup BEH=ring,pump` runs the loop with the listed blocks as
behavioural stand-ins. `make crossings JOBS=4` runs every block testbench at tt, ss, ff and the four
crossings of the specification's ranges and writes the table of [Crossing runs](doc/crossings.rst).
`make wires2x` runs the whole sign-off with single and with doubled wire loads and writes [Doubled
wire loads](doc/wires2x.rst) from the two runs' figures.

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

