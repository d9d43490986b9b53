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
such a run "on the schematic"), and the model's rows on the real-number model, whose
parameters are characterised from that netlist at the same corner and sample. Every
figure below comes from the CI run of commit dd22311 (`.ci/run` on a clean clone with the
distribution's directories first on PATH and an empty HOME, which runs `signoff run` on
both configurations inside `make test`), unless it names another run. In that run both
configurations ended SIGNOFF PASS with exit 0: all 22 rows of `signoff/vmps.toml` passed
and its four planted faults were caught (spec check 1569 s, faults check 2255 s, 66
minutes in all on 8 cores, with nothing else running). `doc/datasheet.md` gives every row of the specification per corner with its source.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| RMS phase error, 32 states, extracted array | 2.5 deg | 0.81 | 0.64 | 0.74 | 0.81 |
| RMS gain error, the same states | 0.5 dB | 0.20 | 0.20 | 0.19 | 0.20 |
| Worst RMS phase error, 2.2 to 2.7 GHz, codes and trims fixed | 3.5 deg | 3.09 | 2.57 | 3.05 | 2.69 |
| Lowest gain of the 32 states, input pins to the 50 ohm loads | -6 dB at ss_hot | | -5.28 | | |
| States within 5.625 deg in the transient sweep | 32 | 32 | 32 | 32 | 32 |
| Swapped decisions wrong, without a transition or without the decision flag | 0 | 0 | 0 | 0 | 0 |
| Power of core and buffer | 45 mW at tt | 42.16 | | | |
| I/Q phase left by the calibration, model, worst of four samples | 2 deg | 0.32 | 0.18 | 0.71 | 0.65 |
| I/Q gain left by the calibration, model, worst of four samples | 0.4 dB | 0.116 | 0.056 | 0.165 | 0.111 |
| Calibration clocks, model, worst of four samples | 200 | 174 | 174 | 174 | 174 |
| RMS phase error at 9 dB back-off, model, worst of four samples | 3 deg | 1.60 | 1.60 | 1.72 | 1.60 |

The corners are the locked ones: tt (1.8 V, 27 C), ss_hot (ss, 1.7 V, 125 C, low
passives), ss_cold (ss, 1.7 V, -40 C, high passives) and ff_cold (ff, 1.9 V, -40 C, low
passives). All 16 model samples ended with cal_done, so every calibration figure above
belongs to a part that calibrated; a sample that ends with cal_error gives no figure and
fails its rows. The phase and function benches take their trims from the model's
calibration of their own corner: RS1 8, 4, 5 and 9 and RC 9, 11, 4 and 11 at tt,
ss_hot, ss_cold and ff_cold (the phase bench does not print the coarse code). At tt
the RS1 null lies between codes 8 and 9: the CI run of commit f99b0f1 picked 9 and read
0.62 deg. Since the top level's instance order changed (Design failures, Model's
detector and comparator drew their own mismatch), the .ac results at tt move by about
0.02 deg, 8 is picked and the error reads 0.81 deg.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Model against transistors, RMS phase difference over the 32 states, tt | 1 deg | 0.34 deg | phase bench |
| RMS phase error, worst of six mismatch samples, tt | 2.5 deg | 0.94 deg | phase bench |
| RMS gain error, worst of six mismatch samples, tt | 0.5 dB | 0.20 dB | phase bench |
| Gain of state 0, sigma over six mismatch samples, tt | 0.25 dB | 0.18 dB | phase bench |
| Insertion phase of state 0, sigma over six mismatch samples, tt | 0.5 deg | 0.41 deg | phase bench |
| Input P1dB, tt (stretch) | -10 dBm | -2.41 dBm | p1db bench |
| Logic bench failures, in Icarus | 0 | 0 | logic bench |
| Outputs unknown after reset, in Icarus | 0 | 0 | logic bench |
| Routing violations, OpenROAD flow on sky130hd | 0 | 0 | flow bench |
| Worst setup and hold slack, slow and fast corners, 5% derate | 0 ns | 2.12 ns, 0.161 ns | flow bench |

The function bench takes its code lines from `rtl/vmps_codes.sv` in ngspice's d_cosim
(Icarus), through bridges and kit inverters, and steps the 32 states every 6 ns from a
50 ohm source at 0 V DC with -10 dBm of tone. Its holds, reset and compares follow the
logic's timing, and it reads cmp_out and cmp_valid where the logic samples them. Its two
swapped-order decision pairs apply at most 0.3 dB of I/Q gain and 1.5 deg of quadrature
error around the calibrated trims.

### Calibration

The calibration picks a 2-bit coarse phase range, then searches the phase trim (RS1
lines) and the gain trim (RC), checks each compare's decision flag, and raises cal_error
where the tone check fails, a compare finds no decision twice, or a trim at an end code
fails its limit decision (doc/architecture.rst). The block bench reach finds both trims'
nulls together at least two codes from every end at the four locked corners, the five
crossings and two corners of the coil's tolerance (`make reach` on commit 81de86a, whose
cells are the present ones). The calibration record on the present cells and model
(`doc/calibration_record.rst`, commit dd22311) holds 48 seeded samples at tt and 40 at
ss_cold so far, each run as `make calrecord` runs it, and every one ends with cal_done
within the calibration rows (worst 1.21 deg, 0.165 dB, 174 clocks). The earlier record
(100 samples at ss_hot and a few at the other corners, commits 5bed09f and 6fd2ef3) and
the crossing samples (`doc/crossing_calibration.rst`, 64 samples on commits 6fd2ef3 and
2b1b05b), all with cal_done within the rows, predate the detector's and comparator's
share of the shifter's mismatch draw and the comparator's drive through the rectifier.
The rest of the 100 samples at each locked corner and the 20 at each crossing are to be
run (`signoff/pending`).

### Block figures

| Figure | Target | Figure | Bench, run |
|---|---|---|---|
| b0 split against an exact half, worst path and code | 0.5 deg, 0.1 dB | 0.33 deg, 0.061 dB | vga_b0 at the four corners and five crossings, commit 16e079d's cells |
| Trims' joint nulls, distance to the nearest end | 2 codes | 2.33 codes | reach at eleven points, commit 81de86a (the cells of c50ede9) |
| Detector slope at both code pairs' drive, no mismatch | 30 mV/dB | 18.0 (ss_hot, missed) and 34.5 to 52.0 mV/dB elsewhere | det_slope at nine corners, commit 65aa124 |
| Comparator, time left before cmp_clk falls after a 2 mV decision through the rectifier | 2 ns | 23.9 ns or more | cmp_decision at nine corners, commit 65aa124 |
| Comparator offset on its deck, one sigma of eight samples, 1.2 V | 1 mV | 0.71 mV (tt) | cmp_offset, commit fc28e3c |
| gm bias settled within 1 mV after a 100 ns supply ramp | 64 clocks | 38 (tt), 46 (ss_cold) | powerup, commit c50ede9 |
| Current mismatch of one steering unit, six samples | 0.06 LSB | 0.044 to 0.056 LSB | unit_sigma, commit e61f0ff |

The drift record (`make drift`, `doc/drift_record.rst`) calibrates at -40, 27 or 125 C and
runs the 32 states at all three: the RMS phase error stays at or under 1.14 deg at tt, ss
and ff and 1.7 V, so a temperature change needs no new calibration.

### Drawn steering array

![vmps_steer](doc/vmps_steer.png)

The array is 230 x 62 um. `signoff/steer.toml` passes DRC in KLayout and Magic, LVS in
netgen and both DNL rows at every corner, and catches its planted layout fault. The
layout script prints each feed's resistance (4.3 to 5.5 ohm from the centre tap), and
`make r16` puts them into the schematic: at tt they moved the DNL from 0.033 to
0.046 LSB and the RMS phase error from 0.71 to 0.74 deg on commit 0a10a86, before the RC
base was re-centred (`doc/feed_resistance.rst`).

### Open items

Every row of the specification is met in CI. What stays open is the project's own, and
stands in `signoff/pending` (CI prints it first): the calibration record's 100 samples at
each locked corner and 20 at each crossing on the present cells and model, the
detector's slope at ss_hot (16.4 mV/dB with no mismatch, after four attempts), the
comparator's common kick on the floating holds (102 to 176 mV, after three attempts)
and its offset there under mismatch, and two consistency items of the block decks.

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
| `benches/crossings/`, `benches/r16/`, `benches/drift/` | configurations of the records kept outside CI |
| `codes/` | the generated code tables of the phase states |
| `vmps/` | the code-table generator, the model's characterisation, the trim search, the phase and gain error measurement, bench helpers, the records' and datasheet's writers |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`cases/`, with the logic bench's parameter files) and planted faults (`faults/`) |
| `doc/` | datasheet, architecture, design review, design failures, and the calibration (locked corners and crossings), crossings, drift and feed-resistance records |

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
make calcross   # the same calibration on 20 samples at each crossing and coil corner, into doc/crossing_calibration.rst
make crossings  # each block's shortest bench at the crossings, into doc/crossings.rst
make reach      # the QAF trims' joint nulls and tables at the locked corners, crossings and coil corners
make r16        # DNL and phase with the drawn feeds' resistance, into doc/feed_resistance.rst
make drift      # calibration at one temperature, the 32 states at others, into doc/drift_record.rst
make logic_sweep  # the calibration logic over a grid of nulls on ideal blocks
make datasheet  # the datasheet's results table and curves from a signoff run (RUN, RUN_NAME)
```

`make` keeps the exit status of `signoff sim`. The Makefile puts the first Icarus Verilog
of version 13 or newer on PATH into `build/tools` and puts that first, and stops with an
error where there is none. `.ci/run` installs what the tests use and runs `make test`. The
records are not part of CI.
