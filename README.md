# Vector-modulated phase shifter, 2.45 GHz, SKY130

A receive-path phase shifter for a 2.45 GHz beamforming array in SKY130, on a 1.7 to
1.9 V supply from -40 to 125 C. A quadrature all-pass filter (QAF) with two 4-bit trims
splits the differential input into I and Q. Two current-reused two-stage VGAs weight
them with signed codes and sum their currents in one pair of res_high_po loads, and a
common-source buffer drives the two 50 ohm loads. 32 phase states cover 0 to 360 deg in
11.25 deg steps. An envelope detector with two held levels and a StrongARM comparator
serve the start-up calibration of the trims.

```
rfin_p/n -> DC block -> QAF --I--> gm_i --xi--+
(50 ohm)    coil off core,                     steer (I and Q interleaved,    load
            Cc, RS1, RS2, RC, trims     +----> 2 x 31 units) --out_p/n--+--> buf --> rfout_p/n (50 ohm)
                           --Q--> gm_q --xq--+                          +--> det --> cmp --> cmp_out
```

Each VGA has a first stage of four equal gm cells, one of which a commutator adds or
subtracts (b0), so the first stage gives gm or gm/2. Above it sits a signed 5-bit
current-steering stage of 31 units (3 LSB units and 7 MSB cells of four). The weight of
a path is G = s (1 + b0)/2 (2 N_P - 31) LSB, and the sign swaps every unit, so +G and
-G use the same units.

## Results at the typical corner

All figures are on the schematic (no block is drawn yet), from the configuration
`signoff/vmps.toml`. The corner tt is the typical process at 1.8 V and 27 C.

| Figure | Limit | tt | Run |
|---|---|---|---|
| RMS phase error, 32 states at 2.45 GHz, after the trim search | 2.5 deg | 0.79 deg | phase |
| The same, worst of six seeded mismatch samples | 2.5 deg | 0.93 deg | phase, `--samples 6` |
| RMS gain error, the same states | 0.5 dB | 0.22 dB | phase |
| The same, worst of six seeded mismatch samples | 0.5 dB | 0.24 dB | phase, `--samples 6` |
| Worst RMS phase error from 2.2 to 2.7 GHz, codes and trims fixed | 3.5 deg | 2.12 deg (at 2.2 GHz) | phase |
| Lowest gain of the 32 states, input pins to the 50 ohm loads | -6 dB at ss_hot | +0.99 dB (-4.71 dB at ss_hot) | phase |
| I/Q gain and phase left by the trim search | | -0.06 dB, -0.54 deg | phase |
| Gain of QAF, VGAs and buffer, state 0 | | -6.83, +5.12, +3.46 dB | phase |
| States within 5.625 deg in the transient sweep | 32 | 32 | function |
| Swapped detector and comparator decisions that disagree or show no transition | 0 | 0 of 4 | function |
| Power of core and buffer | 45 mW | 38.0 mW | function |
| gm gate level from a 0 V source | | 0.79 V | function |
| Smallest steering margin, Vds - Vdsat, tone on | | 655 mV | function |
| Input P1dB (stretch) | -10 dBm | -5.35 dBm | p1db |
| Current mismatch of one steering unit | 0.06 LSB | 0.045 to 0.056 LSB | unit_sigma block bench, `--samples 6` |

The figures come from the benches of `signoff run signoff/vmps.toml`, which `make test`
runs, on the commit that carries this table. The unit mismatch comes from the block
bench `signoff sim benches/blocks/blocks.toml unit_sigma --corner tt --samples 6`. The
phase bench first finds the trims with the calibration's decisions applied to .ac
levels of the same netlist and seed (RC at code 10 and RS1 at code 3 at tt), then runs
the 32 states. The function bench is a transient from a 50 ohm source at 0 V DC with
-10 dBm of tone, the control lines driven by kit inverters, and the trims at mid code.
The whole CI run (`.ci/run` on a clean clone) took 10.5 minutes on 8 cores in its last run.

At the other corners the same run gives:

| Corner | RMS phase | RMS gain | Band RMS phase | Lowest gain | Trims RC, RS1 | I/Q left | Function states |
|---|---|---|---|---|---|---|---|
| ss_hot (ss, 1.7 V, 125 C, low passives) | 1.58 deg | 0.28 dB | 3.02 deg | -4.71 dB | 12, 0 | 0.02 dB, 4.0 deg | 25 |
| ss_cold (ss, 1.7 V, -40 C, high passives) | 3.80 deg | 0.63 dB | 5.42 deg | +3.36 dB | 15, 15 | -1.51 dB, -3.7 deg | 23 |
| ff_cold (ff, 1.9 V, -40 C, low passives) | 1.95 deg | 0.34 dB | 3.31 deg | +1.54 dB | 8, 0 | -0.04 dB, 5.3 deg | 24 |

The phase trim ends at one of its codes at all three corners, and at ss_cold the gain
trim does too, so the QAF is left off quadrature. Three rows are missed at ss_cold.
The trims' span, and at ss_cold their switches, which
are nearly off there, are the open faults behind it (`doc/failures.rst`). The function bench
runs with the trims at mid code, so it misses states at these corners. Its four
detector and comparator decisions are right at every corner, and its power is 35.3 to
40.2 mW.

The other corners and the rows that are not met yet are listed in `signoff/pending`,
which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `vmps.spice` |
| `cells/gen/` | the generator of the steering array's netlist |
| `benches/` | the sign-off benches (`phase`, `function`, `p1db`) and their scripts |
| `benches/blocks/` | block benches used in design, with their configuration `blocks.toml` |
| `codes/` | the generated code tables of the phase states |
| `vmps/` | the code-table generator, the phase and gain error measurement and bench helpers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | architecture, design review and design failures |

## Tools

The project needs ngspice (45), Python 3 with pytest, GNU make and `signoff`, the
project's sign-off command. `signoff run signoff/vmps.toml` simulates every row of the
specification at its corners and ends with one verdict line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Use

```
make          # simulates the shifter at tt and prints the 32-state table
make test     # what CI runs: tables, unit tests, then signoff run on signoff/vmps.toml
make blocks   # the block benches at one corner (CORNER=ss_hot and so on)
```

`make` keeps the exit status of `signoff sim`, which is non-zero while a row of the
phase bench has no figure (model_agreement, until the model exists). `.ci/run`
installs what the tests use and runs `make test`.
