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

RESULTS_TABLE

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

`.ci/run` installs what the tests use and runs `make test`.
