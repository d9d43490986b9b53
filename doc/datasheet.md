# VMPS245: 2.45 GHz vector-modulated phase shifter, SKY130

VMPS245 is a receive-path phase shifter for one element of a 2.45 GHz beamforming array.
It takes a differential input from a 50 ohm source and gives 32 phase states over 0 to
360 deg in 11.25 deg steps, at full gain or 9 dB under it, into two 50 ohm loads. A start-up
calibration trims its quadrature filter until I and Q are equal in gain and 90 deg apart.
The IP is built in SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd logic) for a 1.7 to
1.9 V supply from -40 to 125 C.

```
rfin_p/n -> DC block -> QAF --I--> gm_i --xi--+
(50 ohm)    coil off core,                     steer (I and Q interleaved,    load
            Cc, RS1, RS2, RC, trims     +----> 2 x 31 units) --out_p/n--+--> buf --> rfout_p/n (50 ohm)
                           --Q--> gm_q --xq--+                          +--> det --> cmp --> cmp_out
vmps_ctrl: phase_state, backoff, calibration -> segments, sign, b0, trims, holds, comparator clock
```

A quadrature all-pass filter (QAF) splits the input into I and Q. Each path has a first
stage of four equal gm cells, one of which a commutator adds or subtracts (b0), and a signed
current-steering stage of 31 units. The weight of a path is G = s (1 + b0)/2 (2 N_P - 31)
units, so a phase state is a pair of weights (G_I, G_Q) taken from a fixed table. Both
paths sum their currents in one pair of res_high_po loads, and a common-source buffer
drives the outputs. An envelope detector with two held levels and a StrongARM comparator
serve the calibration and are powered down after it.

## Views

| View | Where | What it is |
|---|---|---|
| Schematic | `cells/*.spice` | one hand-written SPICE subcircuit a block, top level `cells/vmps.spice` |
| Layout | `layout/vmps_steer.py` | the steering array, drawn by a klayout.db script; the other blocks are schematic |
| Logic | `rtl/*.sv` | vmps_codes, vmps_cal and the control top vmps_ctrl, synthesisable SystemVerilog |
| Model | `model/vmps_model.sv` | real-number SystemVerilog model of the shifter, its trims, detector and comparator |
| Code tables | `codes/vmps_codes.csv` | the maximum-gain and back-off tables, made by `vmps/codes.py` |

## Pins

### Analog block (vmps)

| Pin | Direction | Function |
|---|---|---|
| rfin_p, rfin_n | in | RF input, 0 V DC, from a 50 ohm source a side; 12.8 pF MIM DC blocks inside (80 x 80 um cap_mim_m3_1) |
| rfout_p, rfout_n | out | RF output, open drains, each loaded by 50 ohm to vdd |
| iref | in | bias reference, 20 uA into the pin |
| i_s0..9, i_sb0..9, q_s0..9, q_sb0..9 | in | steering segments of each path (0..2 LSB units, 3..9 MSB cells of four), straight and crossed |
| bi0, bi0b, bq0, bq0b | in | b0 of each path and its complement |
| rs1_t0..3, rc_t0..3 | in | QAF trims, binary, RS1 sets the I/Q angle and RC the I/Q gain |
| cp_t0, cp_t1 | in | QAF coarse phase range, cp = 2 cp_t1 + cp_t0, a higher code raises the I/Q angle; reset code 2 |
| hold_a, hold_b, det_reset, det_en | in | detector holds, reset of the held level, detector enable |
| cmp_clk | in | comparator clock, a decision on each rising edge |
| cmp_out | out | 1 when the code held on hold_a drove the larger tone |
| cmp_valid | out | 1 once the comparator has decided while cmp_clk is high, 0 while cmp_clk is low |
| vdd, vss | supply | 1.7 to 1.9 V |

The QAF coil (3.3 nH, Q = 10 at 2.45 GHz) sits outside the core between lc_p/li_p and
lc_n/li_n of the QAF; the benches use the lumped model `vmps_coil`. Every control pin is
driven by a sky130_fd_sc_hd cell on vdd. The integrator must hold:

| Coil figure | Nominal | Tolerance |
|---|---|---|
| Inductance | 3.3 nH | +/-5% |
| Self-resonance | 12 GHz (50 fF in the model) | 10 GHz or above |
| Capacitance of each of the four coil pins to ground (pad, ESD, board) | 130 fF | +/-20 fF |

### Control logic (vmps_ctrl)

| Pin | Direction | Function |
|---|---|---|
| clk | in | 40 MHz reference clock, rising edge |
| rst_n | in | asynchronous reset, active low |
| cal_start | in | a rising edge starts the calibration; one that comes less than 66 clocks after rst_n rises waits for the power-up count |
| phase_state[4:0] | in | phase state, 11.25 deg a step; a higher state advances the output (the phase of rfout over rfin rises by 11.25 deg a state) |
| backoff | in | 1 selects the 9 dB back-off table |
| cmp_out | in | from the analog block |
| cmp_valid | in | from the analog block: 1 once the comparator has decided while cmp_clk is high, 0 while cmp_clk is low |
| i_s, i_sb, q_s, q_sb [9:0], bi0, bi0b, bq0, bq0b | out | codes, registered |
| rs1_t[3:0], rc_t[3:0] | out | trims, 8 and 8 after reset |
| cp_t[1:0] | out | coarse phase range, 2 after reset; a higher code raises the I/Q angle |
| hold_a, hold_b, det_reset, det_en, cmp_clk | out | detector and comparator control |
| cal_done | out | the calibration ended without error; a trim that ended at code 0 or 15 passed its limit decision (Calibration) |
| cal_error | out | the tone check failed (trims at 8 and 8, coarse code 2), a compare found no decision twice, or a trim at code 0 or 15 failed its limit decision |

A change of phase_state or backoff reaches the code outputs one clock later. During a
calibration the codes follow the sequencer, and phase_state takes effect again when it
ends.

## Operating range

| Parameter | Range |
|---|---|
| Supply vdd | 1.7 to 1.9 V |
| Temperature | -40 to 125 C |
| Frequency | 2.45 GHz; the band row covers 2.2 to 2.7 GHz with trims fixed |
| Calibration tone | -10 dBm available from the 50 ohm source at 2.45 GHz |
| Bias reference | 20 uA |
| Clock | 40 MHz |

## Calibration

The calibration runs once after power-up with the calibration tone at the input. Each
decision holds the detector level of code vector A on hold_a and of vector B on hold_b,
compares them, then holds them the other way round and compares again. The two
comparisons cancel the comparator's offset and the difference between the two hold
paths. Two comparisons that disagree say which vector drove the larger tone. Two that
agree are a tie, which means the difference is inside the offset, and the search ends
its pass on the code it is trying.

| Step | A against B | Trim | Decisions |
|---|---|---|---|
| Tone check | I at 23 against I at 21 | | 1 |
| Coarse | I+Q against I-Q, both at weight 23, RS1 at 4 and RC at 8 | cp, binary from code 0 | 2 |
| Phase | I+Q against I-Q, both at weight 23 | RS1, binary from code 0 | 4 |
| Gain | I-only against Q-only | RC, binary from code 0 | 4 |
| Second pass | the same, within 3 codes of the first result, clamped to 0..15 | RS1, then RC | up to 3 + 3 |
| Limit check | a pair that balances just inside the row's limit on ideal paths, at the found codes | RS1, RC, each at code 0 or 15 | up to 2 |

cmp_out and cmp_valid are read together. A compare without a decision is repeated once
on the same holds, and a second miss ends with cal_error, because a comparator that did
not fire keeps the state of its last decision. The tone check needs both orders to name
I at 23 units, the weakest drive that the search compares near its nulls and so its
highest held level. No tone or a weak tone gives cal_error with the trims at 8 and 8.
The second passes take up what the other trim's first pass turned: RC moves the angle by
0.4 to 2.4 deg and RS1 the gain by 0.2 to 0.7 dB over their ranges. The search keeps the
largest code whose decision asks for more, so the residual is up to one step of each trim
(RS1 0.54 to 1.59 deg, RC 0.12 to 0.24 dB). A trim that ends at code 0 or 15 gets one more
decision on a vector pair, and the vector on the passing side must win in both orders.
On ideal paths the pairs balance at an I/Q angle of 91.85 or 88.15 deg, or at Q 0.378 dB
above or below I. On the circuit a path's gain per unit of weight moves with both paths'
codes, so the acute and gain above pairs can pass a residual past the rows' limits, and
the obtuse and gain below pairs can fail one that meets them.

The phase step comes before the gain step, so that the gain trim's first pass sees the
phase trim's code. The tone check compares two tones rather than a tone against the reset
level, because the held level falls as the tone rises and the reset sits above every
held level, with or without a tone.

A decision takes ten clocks: two for each hold and one for each compare. A hold opens
with det_reset on a rising edge, the reset ends half a clock later, and the hold closes
on the falling edge of its second clock, so the held level tracks for one clock and no
other edge coincides with a closing hold. The comparator decides while cmp_clk is high, from
half a clock after the second hold closed, and the sequencer reads cmp_out and cmp_valid
one clock later, on the edge where cmp_clk falls. cal_start passes two synchronising flops and rst_n is released through two,
and a level held high through reset starts nothing.

After rst_n is released the logic counts 64 clocks (1.6 us) before it lets a calibration
start, because the gm gates take their bias through 20 kohm behind 6 pF. A cal_start edge
within the count is kept and acted on when the count ends. The block bench powerup ramps
the supply and the reference from 0 in 100 ns with the logic held in reset, and reads the
gm gates within 1 mV of their final level 941 ns after the ramp at tt and 1145 ns at
ss_cold (38 and 46 clocks, commit c50ede9). The calibration clock counts below are taken from the
cal_start edge after the count. With two wake-up clocks for the detector after det_en, a calibration
takes at most 194 clocks (4.9 us at 40 MHz) from the edge of cal_start to cal_done or
cal_error by the count of its 19 decisions, and two more for each repeated compare. det_en is low again at the end.

![calibration trace](datasheet_calibration.png)

## Drift with temperature

A part calibrated at one temperature and run at another keeps its phase accuracy over the
whole range. The record below calibrates the model at -40, 27 or 125 C, with its
parameters from the transistors at that temperature, and runs the 32 states of the
shifter with those trims at all three temperatures, at 1.7 V with nominal passives and no
mismatch (`make drift` on commit b5f29e5, with the present cells and model;
`doc/drift_record.rst`). The RMS phase error stays at or under 1.14 deg against 2.5 deg,
so no temperature change within -40 to 125 C needs a new cal_start. Mismatch samples and
the passive corners were not run in this record.

| Process | Calibrated at | Run at -40 C | Run at 27 C | Run at 125 C |
|---|---|---|---|---|
| tt | -40 C | 0.75 | 0.82 | 1.09 |
| tt | 27 C | 0.92 | 0.86 | 0.91 |
| tt | 125 C | 0.96 | 0.80 | 0.69 |
| ss | -40 C | 0.67 | 0.73 | 0.98 |
| ss | 27 C | 0.92 | 0.92 | 1.07 |
| ss | 125 C | 0.90 | 0.80 | 0.80 |
| ff | -40 C | 0.86 | 0.94 | 1.14 |
| ff | 27 C | 0.72 | 0.70 | 0.81 |
| ff | 125 C | 0.97 | 0.83 | 0.71 |

## Results

The RMS phase and gain errors are taken over the 32 states about their mean, so no state
is the reference. Each figure names its source: the model, the whole circuit with the
steering array as extracted from its layout (capacitance only) and the other blocks on
their schematics ("extracted array"), Icarus for the logic, or the OpenROAD flow. The
noise of the comparator in the model is an estimate from .noise, because ngspice has no
periodic noise analysis. Rows with seeded mismatch give the worst of their samples.

<!-- RESULTS -->
<!-- Generated by vmps/datasheet.py from the CI run of commit dd22311; do not edit by hand. -->

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|---|
| RMS phase error, 32 states, 2.45 GHz, maximum gain, after calibration, extracted steering array | at most 2.5 | deg | 0.813 | 0.643 | 0.737 | 0.814 | extracted array, CI run of commit dd22311 |
| RMS phase error as above, worst of six mismatch samples at the typical corner | at most 2.5 | deg | 0.937 (worst of 6) |  |  |  | extracted array, CI run of commit dd22311 |
| RMS gain error, the same 32 states, after calibration, extracted steering array | at most 0.5 | dB | 0.197 | 0.196 | 0.194 | 0.197 | extracted array, CI run of commit dd22311 |
| RMS gain error as above, worst of six mismatch samples at the typical corner | at most 0.5 | dB | 0.204 (worst of 6) |  |  |  | extracted array, CI run of commit dd22311 |
| Worst RMS phase error from 2.2 to 2.7 GHz, codes and trims fixed at their 2.45 GHz values | at most 3.5 | deg | 3.09 | 2.57 | 3.05 | 2.69 | extracted array, CI run of commit dd22311 |
| Lowest voltage gain of the 32 maximum-gain states, input pins to the 50 ohm loads, extracted steering array | at least -6 | dB |  | -5.28 |  |  | extracted array, CI run of commit dd22311 |
| RMS difference between model and transistor phases over the 32 states | at most 1 | deg | 0.337 |  |  |  | extracted array, CI run of commit dd22311 |
| Stretch: RMS phase error at maximum gain, extracted, typical corner | at most 1.5 | deg | 0.813 |  |  |  | stretch, extracted array, CI run of commit dd22311 |
| I/Q phase imbalance left by the start-up calibration of a mismatch sample, model | at most 2 | deg | 0.318 (worst of 4) | 0.179 (worst of 4) | 0.713 (worst of 4) | 0.646 (worst of 4) | model, CI run of commit dd22311 |
| I/Q gain imbalance left by the start-up calibration of a mismatch sample, model | at most 0.4 | dB | 0.116 (worst of 4) | 0.056 (worst of 4) | 0.165 (worst of 4) | 0.111 (worst of 4) | model, CI run of commit dd22311 |
| Calibration clocks from start to done, model | at most 200 | clocks | 174 (worst of 4) | 174 (worst of 4) | 174 (worst of 4) | 174 (worst of 4) | model, CI run of commit dd22311 |
| RMS phase error, 32 states at 9 dB gain back-off, after calibration, model | at most 3 | deg | 1.6 (worst of 4) | 1.6 (worst of 4) | 1.72 (worst of 4) | 1.6 (worst of 4) | model, CI run of commit dd22311 |
| States of a transient sweep whose output phase lies within 5.625 deg of its step, from a 50 ohm source | at least 32 | states | 32 |  |  |  | extracted array, CI run of commit dd22311 |
| The same transient sweep at every corner | at least 32 | states | 32 | 32 | 32 | 32 | extracted array, CI run of commit dd22311 |
| Swapped-order detector and comparator decisions on transistors that disagree with the imbalance applied | at most 0 | decisions | 0 | 0 | 0 | 0 | extracted array, CI run of commit dd22311 |
| Supply power of core and buffer, averaged over the transient sweep | at most 45 | mW | 42.2 |  |  |  | extracted array, CI run of commit dd22311 |
| Stretch: input 1 dB compression point at 2.45 GHz, maximum gain, schematic | at least -10 | dBm | -2.41 |  |  |  | stretch, extracted array, CI run of commit dd22311 |
| Failed checks of the self-checking bench around the model | at most 0 | failures | 0 |  |  |  | Icarus, CI run of commit dd22311 |
| Outputs that are unknown after reset | at most 0 | outputs | 0 |  |  |  | Icarus, CI run of commit dd22311 |
| Routing violations after the stock OpenROAD flow | at most 0 | violations | 0 |  |  |  | OpenROAD, CI run of commit dd22311 |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | ns | 2.12 |  |  |  | OpenROAD, CI run of commit dd22311 |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | ns | 0.161 |  |  |  | OpenROAD, CI run of commit dd22311 |

<!-- END OF RESULTS -->

### Known limitations

- The calibration record on the present cells and model holds 48 seeded samples at tt
  and 40 at ss_cold so far, all ending with cal_done within the calibration rows (worst
  1.21 deg, 0.165 dB and 174 clocks; commit dd22311, `doc/calibration_record.rst`). The
  earlier record (100 samples at ss_hot) and the crossing samples (64 over the crossings
  and the two coil corners, `doc/crossing_calibration.rst`), all with cal_done within the
  rows, were made before the detector and comparator took the shifter's mismatch draw
  and before the comparator's characterisation went through the rectifier. The rest of
  the 100 samples at each locked corner and the 20 at each crossing are to be run. The
  trims' joint nulls were found without mismatch at the locked corners, the crossings
  and the two coil corners on the present cells (`make reach`, commit 81de86a), and the
  crossings record of each block's shortest bench is from commit 65aa124.
- The detector's slope misses the plan's 30 mV/dB at ss_hot, where the shifter drives it
  with the least amplitude: 16.4 mV/dB at the single codes' drive with no mismatch, and
  15.4 to 20.1 mV/dB over four seeded samples (commit 6ab95fe, whose draws differ from
  today's). Every other corner and crossing holds
  32.9 mV/dB or more. The model's calibration still ends with cal_done within the rows
  there (all four mismatch samples of the model bench in the CI run of commit dd22311,
  at 0.18 deg and 0.06 dB at worst), because the comparator resolves 0.05 mV on the
  floating holds.
- The comparator's input pair moves both floating holds by 102 to 176 mV in common while
  it decides; the differential part is 0.5 mV or less.
- With no tone at all, the tone check passes by chance in about 6% of parts (an estimate
  made for the earlier logic, not rerun).

### Curves

The 32 states at maximum gain, and their phase and gain errors, from the phase bench at
each corner, with the trims that the model's calibration found there:

![states](datasheet_states.png) ![errors](datasheet_errors.png)

RMS phase error from 2.2 to 2.7 GHz with the codes and trims fixed at their 2.45 GHz
values:

![band](datasheet_band.png)

The model's 32 states at maximum gain and at 9 dB back-off after the calibration of one
mismatch sample at tt:

![back-off](datasheet_backoff.png)

The drawn steering array, I and Q units interleaved, MSB cells split about the centre and
the feeds entering at the centre:

![steering array](vmps_steer.png)
