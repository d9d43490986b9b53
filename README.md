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
figure below comes from the CI run of commit 8804c48 (`.ci/run` on a clean clone, which
runs `signoff run` on both configurations inside `make test`), unless it names another
run. That run ended SIGNOFF PASS for both configurations, with the three planted faults
of `signoff/vmps.toml` and the layout fault of `signoff/steer.toml` caught, and took 31
minutes on the 8 cores of this machine (spec check 1064 s, faults check 633 s).
`doc/datasheet.md` gives every row of the specification per corner with its source, and
the main curves.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| RMS phase error, 32 states, extracted array | 2.5 deg | 0.57 | 0.59 | 0.74 | 0.56 |
| RMS gain error, the same states | 0.5 dB | 0.20 | 0.20 | 0.20 | 0.21 |
| Worst RMS phase error, 2.2 to 2.7 GHz, codes and trims fixed | 3.5 deg | 2.04 | 1.94 | 2.52 | 1.82 |
| Lowest gain of the 32 states, input pins to the 50 ohm loads | -6 dB at ss_hot | | -5.12 | | |
| States within 5.625 deg in the transient sweep | 32 | 32 | 32 | 32 | 32 |
| Swapped decisions wrong or without a transition | 0 | 0 | 0 | 0 | 0 |
| Power of core and buffer | 45 mW at tt | 38.96 | | | |
| I/Q phase left by the calibration, model, worst sample | 2 deg | 0.45 | 0.40 | 0.39 | 0.59 |
| I/Q gain left by the calibration, model, worst sample | 0.4 dB | 0.076 | 0.050 | 0.087 | 0.164 |
| Calibration clocks, model, worst sample | 200 | 154 | 174 | 184 | 154 |
| RMS phase error at 9 dB back-off, model, worst sample | 3 deg | 1.67 | 1.59 | 1.62 | 1.69 |

The corners are the locked ones: tt (1.8 V, 27 C), ss_hot (ss, 1.7 V, 125 C, low
passives), ss_cold (ss, 1.7 V, -40 C, high passives) and ff_cold (ff, 1.9 V, -40 C, low
passives). The model rows run four seeded mismatch samples at each corner and give the
worst. The phase and function benches take their trims from the model's calibration of
their own corner: RS1 8, 0, 14, 1 and RC 10, 1, 13, 3 at tt, ss_hot, ss_cold and ff_cold.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Model against transistors, RMS phase difference over the 32 states, tt | 1 deg | 0.34 deg | phase bench |
| RMS phase error, worst of six mismatch samples, tt | 2.5 deg | 0.86 deg | phase bench |
| RMS gain error, worst of six mismatch samples, tt | 0.5 dB | 0.21 dB | phase bench |
| Input P1dB, tt (stretch) | -10 dBm | -4.27 dBm | p1db bench |
| Logic bench failures, in Icarus | 0 | 0 | logic bench |
| Outputs unknown after reset, in Icarus | 0 | 0 | logic bench |
| Routing violations, OpenROAD flow on sky130hd | 0 | 0 | flow bench |
| Worst setup and hold slack, slow and fast corners, 5% derate | 0 ns | 5.07 ns, 0.067 ns | flow bench |

The function bench takes its code lines from `rtl/vmps_codes.sv` in ngspice's d_cosim
(Icarus), through bridges and kit inverters, and steps the 32 states every 6 ns from a
50 ohm source at 0 V DC with -10 dBm of tone. Its two swapped-order decision pairs apply
at most 0.3 dB of I/Q gain and 1.5 deg of quadrature error around the calibrated trims.

### Calibration over 100 mismatch samples

`make calrecord` runs the model's calibration on 100 seeded mismatch samples at each
corner, each characterised from its own transistors (`doc/calibration_record.rst`, runs
on commit 1cd0186, which has the same cells, logic and model as the CI run):

| Corner | Samples run | cal_done | Within the cal rows | Worst phase | Worst gain | Most clocks |
|---|---|---|---|---|---|---|
| tt | 100 | 100 | 100 | 0.49 deg | 0.14 dB | 164 |
| ss_hot | 100 | 91 | 91 | 1.08 deg | 0.18 dB | 174 |
| ss_cold | 100 | 99 | 99 | 0.80 deg | 0.14 dB | 194 |
| ff_cold | 100 | 100 | 100 | 1.71 deg | 0.20 dB | 154 |

At ss_hot nine samples end with cal_error at codes 0 and 0 (a null beyond code 0), and
at ss_cold one sample ends with cal_error at codes 15 and 15 (trim_centre, below). Every
run gave a figure.

### Block figures

Block figures, each from `signoff sim benches/blocks/blocks.toml BENCH` on commit
e61f0ff, before the RC base was re-centred:

| Figure | Target | Figure | Bench |
|---|---|---|---|
| b0 split against an exact half, worst path and code | 0.5 deg, 0.1 dB | 0.25 deg, 0.07 dB (ss_cold) | vga_b0, four corners |
| Detector slope at both code pairs' drive | 30 mV/dB | 33.1 mV/dB (ss_cold) to 44.8 | det_slope, four corners |
| Detector's held levels at both code pairs' drive | under about 0.8 V at ss_cold | 0.54 to 0.57 V (ss_cold), 0.50 to 1.01 V at the four corners | det_slope, four corners |
| Comparator offset, one sigma of eight samples | 1 mV | 0.93 mV (tt) | cmp_offset |
| Current mismatch of one steering unit, six samples | 0.06 LSB | 0.044 to 0.056 LSB | unit_sigma |

The detector figures come from the runs of commit 1cd0186, which has the same detector
and bias. The comparator's offset at ss_cold (0.94 mV over eight samples) was read on the
detector's own branch before it was merged, with the same comparator.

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
stands in `signoff/pending` (CI prints it first):

- The trims' nulls sit near their ends at ss_hot, ss_cold and ff_cold (trim_centre), so
  mismatch can put a null beyond a trim: cal_error ends nine of 100 samples at ss_hot
  and one at ss_cold in the calibration record. Its attempts are in `doc/failures.rst`.
  The QAF now has a 2-bit coarse phase range and its gain trim on the coil's input, and
  the reach bench (`make reach`) finds both nulls at least two codes from the trims'
  ends at four of eleven points on commit 2a7375d. The gain null follows the phase null
  through RS1 and needs a coarse range of its own (Architecture, Spread and reach of the
  trims). The figures above come from the design before that change.
- At the crossings outside the locked corners (`doc/crossings.rst`, `make crossings`,
  runs on commit 1cd0186) the phase null lies 0.91 deg beyond RS1 at (ff, 1.7 V, 125 C,
  high passives), the Q path's b0 gain error reads 0.109 dB against 0.1 dB at (ss, 1.7 V,
  125 C, high passives), and at (ss, 1.7 V, -40 C, low passives) the held levels sit at
  0.82 to 0.87 V, where the comparator does not decide, so the phase bench has no figure
  there. Each of these has three recorded attempts in `doc/failures.rst` (Crossings
  outside the locked corners); none met its row without missing another figure.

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
| `doc/` | datasheet, architecture, design review, design failures, and the calibration, crossings, drift and feed-resistance records |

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
