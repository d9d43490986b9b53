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

## Results

The steering array vmps_steer is drawn and simulated as extracted from its layout
(capacitance only); every other block is on its schematic. The configuration
`signoff/vmps.toml` runs the shifter's rows on that netlist (signoff's row lines call
such a run "on the schematic"). The first figure of each cell comes from the CI run of
commit e61f0ff (`signoff run signoff/vmps.toml` and `signoff run signoff/steer.toml`,
inside `make test`). The figures in parentheses come from
`signoff sim signoff/vmps.toml phase --schematic --corner C --samples 0` on the same
commit, with the array's schematic, which has carried no wire loads since it was drawn.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| RMS phase error, 32 states, after the trim search | 2.5 deg | 0.78 (0.71) | 0.71 (0.59) | 0.94 (0.73) | 0.77 (0.70) |
| RMS gain error, the same states | 0.5 dB | 0.20 (0.21) | 0.20 (0.20) | 0.20 (0.20) | 0.20 (0.21) |
| Worst RMS phase error, 2.2 to 2.7 GHz, codes and trims fixed | 3.5 deg | 2.39 (2.32) | 2.16 (1.99) | 2.77 (2.52) | 2.24 (2.18) |
| Lowest gain of the 32 states, input pins to the 50 ohm loads | -6 dB at ss_hot | +0.55 (+1.84) | -5.05 (-3.59) | +2.92 (+4.32) | +1.83 (+2.81) |
| States within 5.625 deg in the transient sweep | 32 | 32 | 32 | 32 | 32 |
| Swapped decisions wrong or without a transition | 0 | 0 | 0 | 0 | 0 |
| Power of core and buffer | 45 mW at tt | 38.75 | 36.73 | 35.89 | 40.90 |

The corners are the locked ones: tt (1.8 V, 27 C), ss_hot (ss, 1.7 V, 125 C, low
passives), ss_cold (ss, 1.7 V, -40 C, high passives) and ff_cold (ff, 1.9 V, -40 C, low
passives). The power at the three other corners comes from the same function runs and is
not a row there. The trims found at tt, ss_hot, ss_cold and ff_cold are RC 10, 3, 14, 3
and RS1 7, 0, 13, 0.

| Row at tt, seeded mismatch | Limit | Figure | Run |
|---|---|---|---|
| RMS phase error, worst of six samples | 2.5 deg | 1.12 deg | CI run, phase |
| RMS gain error, worst of six samples | 0.5 dB | 0.21 dB | CI run, phase |
| Input P1dB (stretch) | -10 dBm | -4.52 dBm | CI run, p1db |
| Largest DNL of the extracted weights, no mismatch | 0.25 LSB | 0.015 to 0.025 LSB over the corners | CI run, steer dnl |
| Sigma of the last-carry DNL, 30 samples | 0.25 LSB | 0.036 LSB | CI run, steer dnl |

The function bench finds the trims of its corner with the same search as the phase bench,
then steps the 32 states every 6 ns from a 50 ohm source at 0 V DC with -10 dBm of tone,
the control lines driven by kit inverters. Its two swapped-order decision pairs apply
0.20 to 0.30 dB of I/Q gain and 1.20 to 1.41 deg of quadrature error around the found
trims, sized from .ac runs of the same netlist (CI run, function).

Block figures, each from `signoff sim benches/blocks/blocks.toml BENCH` on commit
e61f0ff:

| Figure | Target | Figure | Bench |
|---|---|---|---|
| b0 split against an exact half, worst path and code | 0.5 deg, 0.1 dB | 0.25 deg, 0.07 dB (ss_cold) | vga_b0, four corners |
| Detector slope at both code pairs' drive | 30 mV/dB | 30.4 mV/dB (ss_cold) to 37.1 | det_slope, four corners |
| Comparator offset, one sigma of eight samples | 1 mV | 0.93 mV (tt) | cmp_offset |
| Current mismatch of one steering unit, six samples | 0.06 LSB | 0.044 to 0.056 LSB | unit_sigma |

The detector figures come from the runs of commit a16b9b0, which has the same cells.
The comparator's offset at ss_cold (0.94 mV over eight samples) was read on the
detector's own branch before it was merged, with the same comparator.

The whole CI run (`.ci/run` on a clean clone of e61f0ff, with the distribution's python3
first on PATH and an empty HOME) took 920 s (15.3 minutes) on 8 cores.

### Drawn steering array

![vmps_steer](doc/vmps_steer.png)

The array is 230 x 62 um. `signoff/steer.toml` passes DRC in KLayout and Magic, LVS in
netgen and both DNL rows at every corner, and catches its planted layout fault. The
layout script prints each feed's resistance (4.3 to 5.5 ohm from the centre tap), and
`make r16` puts them into the schematic: at tt they move the DNL from 0.033 to 0.046 LSB
and the RMS phase error from 0.71 to 0.74 deg (`doc/feed_resistance.rst`).

### Open items

The rows above are met, but four items are open and stand in `signoff/pending`. The
trim search ends at code 0 of RS1 at ss_hot and ff_cold, and at codes 13 and 14 at
ss_cold, because each trim also moves the other figure. At the crossings outside the
locked corners (`doc/crossings.rst`, `make crossings`) the phase null lies 0.69 deg
beyond the RS1 trim at (ff, 1.7 V, 125 C, high passives), the Q path's b0 gain error
reads 0.111 dB against 0.1 dB at (ss, 1.7 V, 125 C, high passives), and at (ss, 1.7 V,
-40 C, low passives) the detector holds its levels at 0.93 to 1.01 V, where the
comparator does not decide. The model, the calibration logic, the flow and the datasheet
are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `vmps.spice` |
| `cells/gen/` | the generator of the steering array's netlist |
| `layout/` | the klayout.db script that draws the steering array, its picture and a capacitance report |
| `rtl/` | the calibration logic: `vmps_codes`, `vmps_cal` and the top `vmps_ctrl` |
| `model/` | the real-number model `vmps_model` and its own testbench |
| `benches/` | the sign-off benches (`phase`, `function`, `p1db`, `model`) and their scripts |
| `benches/model/`, `benches/logic/`, `benches/flow/` | the calibration testbench, the logic's self-checking bench, and the OpenROAD flow of `vmps_ctrl` |
| `benches/blocks/` | block benches used in design, with their configuration `blocks.toml` |
| `benches/steer/` | the DNL bench of the drawn steering array |
| `benches/crossings/`, `benches/r16/` | configurations of the records kept outside CI |
| `codes/` | the generated code tables of the phase states |
| `vmps/` | the code-table generator, the model's characterisation, the trim search, the phase and gain error measurement, bench helpers, the records' and datasheet's writers |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`cases/`, with the logic bench's parameter files) and planted faults (`faults/`) |
| `doc/` | datasheet, architecture, design review, design failures, and the calibration, crossings and feed-resistance records |

## Tools

The project needs ngspice (45), Icarus Verilog (13), Yosys with its slang front end, the
stock OpenROAD flow (`$FLOW_HOME`, OpenROAD-flow-scripts with the sky130hd platform),
Python 3 (pytest and matplotlib go into a virtual environment), KLayout's Python module
(`$PYTHON_EXE`, by default /opt/eda/bin/python), Magic, netgen, GNU make and `signoff`,
the project's sign-off command. `signoff run CONFIG` simulates every row of the
specification at its corners, checks a drawn block's DRC and LVS, and ends with one
verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

## Use

```
make            # simulates the shifter at tt and prints the 32-state table
make test       # what CI runs: tables, the drawn array, unit tests, then signoff run on each configuration
make model      # the model's calibration at one corner (CORNER=ss_hot and so on)
make logic      # the logic's self-checking bench in Icarus
make flow       # vmps_ctrl through the OpenROAD flow, with its slack at the slow and fast corners
make layout     # draws the steering array into build/gds/vmps_steer.gds
make blocks     # the block benches at one corner
make calrecord  # the calibration of 100 mismatch samples at each corner, into doc/calibration_record.rst
make crossings  # each block's shortest bench at the crossings, into doc/crossings.rst
make r16        # DNL and phase with the drawn feeds' resistance, into doc/feed_resistance.rst
make datasheet  # the datasheet's results table and curves from a signoff run (RUN, RUN_NAME)
```

`make` keeps the exit status of `signoff sim`. `.ci/run` installs what the tests use and
runs `make test`. The records are not part of CI.
