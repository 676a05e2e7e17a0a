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
                                         +------- stage[3:0] (f/2 .. f/16) <-- PRESCALER <-+
                           BIAS --> vref, ibias, iring, vforce (to SSPD, PUMP, RING, LPF)
```

## Results

| Figure | tt | ss | ff | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Settled phase error, closed loop at 8 GHz (ps) | 1.04 | 1.57 | 0.34 | at most 2 | schematic | `signoff run`, loop bench |
| Prescaler edges against N/16 a reference cycle (counts) | 0 | 0 | 0 | 0 | schematic | `signoff run`, loop bench |
| Reference spur (dBc) | −55.7 | −57.7 | −58.7 | at most −32 | schematic | `signoff run`, loop bench |
| Power at 8 GHz, locked (mW) | 0.52 | 0.44 | 0.62 | at most 20 at tt | schematic | `signoff run`, loop bench |
| Settled within 2 ps after a 20 ps step (ns) | 99 | 127 | 27 | | schematic | `signoff run`, loop bench |
| Detector gain at 8 GHz (V/rad) | 0.48 | 0.27 | 0.83 | | schematic | `signoff run`, loop bench |
| K_VCO at the 8 GHz preset (GHz/V) | 0.51 | 0.23 | 1.03 | | schematic | `signoff run`, loop bench |
| CPU of the closed transistor run (min) | 22.5 | 22.2 | 23.6 | | `signoff run`, loop bench |
| Ring, code 0 to 63 at vtune 0.325 V (GHz) | 4.81 to 10.72 | 4.18 to 8.55 | 4.92 to 12.25 | 6.0 to 8.0 covered | schematic | `benches/ring_tb.sp` |
| Ring, supply pushing at 7 GHz (MHz/mV) | 7.8 | 8.7 | 3.6 | stretch | schematic | `benches/ring_tb.sp` |

The loop bench figures come from `signoff run signoff/lovsa.toml` as `.ci/run` runs it, and the
typical column agrees with `make loop`. The block figures come from each block's testbench at the
corner. The oscillator, model, logic and flow rows of the specification are not built yet.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The lock transient above is the closed transistor loop at tt from `make loop`: the phase error of each
reference cycle against its value at the end of the run, and `vtune` at each reference edge.

Figures tagged *schematic* come from ngspice on the hand-written transistor netlists with estimated
wire loads and no layout. No figure comes from the model yet, because the model does not exist yet.
Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

## Getting started

The project needs `signoff`, the sign-off command that judges every row of the specification
(`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45,
the ASAP7 kit under `$PDK_ROOT`, GNU make and Python 3 with `venv`. Python packages come from
`requirements.txt` and are installed into `.venv` by the make targets.

Run the main job, the locked loop on transistors at the typical corner. It prints its figures and
writes the lock transient to `doc/plots/lock_transient_tt.png`:

    make loop

Run the tests:

    make test

`make signoff` runs `signoff run signoff/lovsa.toml` whole, as CI does in `.ci/run`, and
`make wires2x` runs it with every wire load doubled. `make blocks CORNER=ss` runs every block
testbench at one corner, and `make bringup BEH=ring,pump` runs the loop with the listed blocks as
behavioural stand-ins.

## Layout

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit per block, and the wire-load scale files |
| `benches/` | Block testbenches, the behavioural stand-ins, the loop bench and its measurement code |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, port note, design review, control logic description, failure notes and plots |
| `tests/` | Tests of the measurement code |

The control logic, the model, the noise budget and the flow script are not built yet, and each stands
on the pending list.
