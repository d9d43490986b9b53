Architecture
============

The shifter is a vector modulator. A quadrature all-pass filter (QAF) splits the
differential input into I and Q, two variable-gain amplifiers weight them and sum their
currents in one pair of res_high_po loads, and a common-source buffer drives the two
50 ohm loads. A phase state picks one pair of signed VGA codes from a fixed table.

.. code-block:: text

   rfin_p/n --> DC block --> QAF --I--> gm_i --xi--+
   (50 ohm)     coil off core,                      steer (I and Q interleaved,    load
                Cc, RS1, RS2, RC, trims     +-----> 2 x 31 units) --out_p/n--+--> buf --> rfout_p/n
                            --Q--> gm_q --xq--+                              +--> det --> cmp --> cmp_out

Supply and levels
-----------------

We design for vdd from 1.7 to 1.9 V and -40 to 125 C. Every logic input is a full
swing level from sky130_fd_sc_hd cells on vdd. The bias comes from an external
20 uA reference current that flows into ``iref``.

=============  =======================  ===========================================
Net            Level at tt              Set by
=============  =======================  ===========================================
vcm            0.78 V, no DC            replica stack of gm, switch and steering
                                        device in vmps_bias, decoupled
QAF nodes      0 V                      RC returns each QAF output to vss
i_*, q_*       vcm                      gm gates, 20 kohm from vcm behind 6 pF
xi_*, xq_*     0.41 V                   vsteer less the steering device's Vgs
vsteer         1.42 V                   steering replica on a res_high_po in
                                        vmps_bias, decoupled
out_p, out_n   1.31 V                   8 mA of the two VGAs in 122 ohm
rfout_p/n      1.47 V                   buffer drains into the 50 ohm loads to vdd
va, vb         1.02 to 1.06 V           detector hold capacitors, lower for a
                                        larger tone
=============  =======================  ===========================================

vbuf and vdet are the gate-source voltages of an nfet_01v8 with L = 0.15 um at 60 and
13 uA per um of width (vdet's from ten 1 um fingers, for its mismatch), and the buffer
and detector mirror them.

Cells
-----

Every leaf block is one subcircuit in one file under ``cells/``. The top level
``cells/vmps.spice`` instantiates them and is not listed as a leaf.

===========  ==========================================================  =================================================
Cell         Ports                                                       Contents
===========  ==========================================================  =================================================
vmps_coil    a b                                                         lumped off-core coil, Q = 10 at 2.45 GHz
vmps_qaf     in_p in_n lc_p lc_n li_p li_n i_p i_n q_p q_n vcm           DC blocks, RS1 and RS2, Cc, RC, both 4-bit trims,
             rs1_t0 .. rs1_t3 rc_t0 .. rc_t3 vss                         coupling to the gm gates
vmps_gm      in_p in_n x_p x_n b0 b0b vdd vss                            four equal gm cells, one commutated by b0
vmps_steer   xi_p xi_n xq_p xq_n out_p out_n i_s0 .. i_s9                2 x 31 steering units with segment drivers
             i_sb0 .. i_sb9 q_s0 .. q_s9 q_sb0 .. q_sb9 vsteer vss
vmps_load    out_p out_n vdd                                             res_high_po loads of the summed output
vmps_bias    iref vcm vsteer vbuf vdet vdd vss                           mirrors and replicas from the 20 uA reference
vmps_buf     in_p in_n rfout_p rfout_n vbuf vdd vss                      AC-coupled common-source buffer, open drains
vmps_det     in_p in_n hold_a hold_b reset en va vb vdet vdd vss         gain stage, rectifier, two held levels
vmps_cmp     in_p in_n clk out valid vdd vss                             StrongARM comparator, SR latch, decision flag
===========  ==========================================================  =================================================

Two ports differ from the first plan:

- vmps_gm has a ``vdd`` port. The series switches of the three fixed gm cells need a
  gate level equal to the one that b0 or b0b gives the commutator, so that all four
  cells see the same stack.
- The coil is split into two vmps_coil instances, one per side. The QAF's coil branch
  is a series element from ``lc_p`` to ``i_p`` (and ``lc_n`` to ``i_n``), so a single
  two-terminal coil between ``lc_p`` and ``lc_n`` would not form the filter.

QAF
---

Each side has two branches from the DC-blocked input. The coil branch runs through
RS1 and the 4.7 nH coil (``lc`` to ``li``) to the I output, and the capacitor branch
through RS2 and Cc to the Q output. RC returns each output to vss, so the filter sits
at 0 V DC and every trim switch has the whole supply as gate drive. The gm gates take
the filter's outputs through 6 pF MIM capacitors and their bias from vcm through
20 kohm. A 0.3 pF shunt on the I side makes the I path track the on-chip R and C as
the Q path does, which keeps the I/Q angle at mid code within 11.2 deg over the four
corners. The RC trim acts on the I-side RC resistors and the RS1 trim on RS1 of both
sides.

Codes
-----

A path's weight is G = s (1 + b0)/2 (2 N_P - 31) in units of one LSB current, with
N_P from 16 to 31. The segment lines of one path are ``s0`` to ``s9``: ``s0`` to
``s2`` are the three LSB units and ``s3`` to ``s9`` the seven MSB cells of four units.
A segment with ``s`` high and ``sb`` low steers straight (x_p to out_p, x_n to out_n),
and the opposite steers crossed. Sign is applied by swapping ``s`` and ``sb`` on every
unit, so +G and -G use the same units.

Trims
-----

The trim tables are taken on the whole shifter (block bench qaf_trim). RS1 is the phase
trim: it spans 13.8 to 14.8 deg in steps of 1.53 deg or less, and a higher code raises
the angle of Q from I. RC is the gain trim: it spans 2.4 to 2.9 dB in steps of 0.23 dB
or less. Each trim also moves the other figure (RS1 the gain by 2 to 3 dB, RC the angle
by 3 to 5 deg), so the search sets the phase trim first, then the gain trim, then both
again within two steps.

The b0 commutator moves one gm cell's drain between x_p and x_n. Each gm drain follows
its x node through a triode switch, so without care the gate sees a Miller load that
changes with b0 and turns the path. A 13.4 fF MIM capacitor from each gm gate to the
opposite drain of its cell cancels that load.

Detector and comparator
-----------------------

The detector has three gain stages, AC-coupled from out_p/out_n through 100 fF, and a
rectifier that takes the full swing of each side. A clamp diode holds the top of each
coupled drain one diode above a base node, and a second diode pulls ``rect`` down to
the bottom, so the held level falls by twice the amplitude a side as the tone grows.
The base is a diode of its own, so with no tone ``rect`` sits three diode drops above
vss. All five diodes are nfet_01v8_lvt, and the two clamps have their body tied to the
base, which means they must be drawn in an isolated p-well. The held levels then sit
where the comparator's NMOS pair conducts well at every corner, and both rise when cold.

A 69 uA pfet pulls ``rect`` up. More current lifts the held levels towards vdd at
ss_hot, where the detector's gain and the held levels' distance from vdd are smallest,
and less lets the levels settle too slowly at ss_cold. A 2 kohm filter ahead of the
hold switches keeps the tone's ripple off the held level, and ``reset`` pulls the
filter node to vdd through a pfet, above every held level. The hold switches are
transmission gates with 24 um pfets, because at ss_cold the levels sit near 1.2 V,
where the nfets are off. Each hold is a 0.8 pF MIM capacitor. The held level falls as
the tone grows, so the comparator takes vb on its positive input and ``cmp_out`` is high
when the code held on va gives the larger tone.

The comparator is a StrongARM with an NMOS pair of 64/0.3 um (nfet_01v8) and an NMOS
tail switch. The reset pfets release two inverter delays before the tail turns on. Each
latch node drives one inverter, the inverters set a NOR SR latch, and their exclusive OR
is the decision flag ``valid``. Both latch nodes rest high during reset and fall together
early in the evaluation, so ``valid`` rises only once the latch has resolved, and a
compare without a decision leaves ``valid`` low while ``out`` keeps its last state.

As the tail turns on, the pair's channel charge and its falling source and drains pull
both floating holds down together by 89 to 168 mV over the nine corners in the
block bench cmp_decision. The held levels sit at 1.0 V or more at every corner, so the
pair still decides within 1 ns under that kick, and the kick that differs between the two
inputs is cancelled by the swapped order of the calibration's compares, as the offset
is. A neutralisation by a clock edge through MIM capacitors was tried and dropped,
because the capacitors' mismatch raised the offset (Design failures, Comparator kick on
the floating holds).

=====  =========  ==========================================================================
Port   Direction  Function
=====  =========  ==========================================================================
in_p   in         positive input (vb at the top level)
in_n   in         negative input (va at the top level)
clk    in         decides while high, resets while low
out    out        SR latch, 1 when in_p was above in_n at the last decision
valid  out        1 once the latch has decided while clk is high, 0 while clk is low,
                  full swing, drives one sky130_fd_sc_hd__buf_2
=====  =========  ==========================================================================

The block bench cmp_decision drives the comparator from the detector's own hold
switches and capacitors, with the detector's gain stages off and a source on its filter
node, so each hold takes an exact level and then floats. The control lines come through
sky130_fd_sc_hd__buf_2 cells with the logic's phases: a hold opens with ``det_reset`` on
a rising edge of the 40 MHz clock, the reset ends on the falling edge and the hold
closes 25 ns later, B follows A, and cmp_clk is high for the fifth clock. ``out`` and
``valid`` are read at the rising edge on which cmp_clk falls. The bench first runs the
whole shifter and the detector with the same phases to find the held levels at the
I-only and sum drives, and then decides 2 mV of both signs at five levels across that
range. A decision must switch ``out`` from the state the compare before it left. Its
functions ``compares`` and ``compare`` take a held level and a difference and return the
decision, its time, ``out`` and ``valid``, for the model's characterisation.

The figures below come from the block benches det_slope and cmp_decision at the four
locked corners and the five crossings, with no mismatch, on commit fc28e3c (crossings
as in the Crossings record: ss_cold_lr is ss, 1.7 V, -40 C with low passives, ss_hot_hr
ss, 1.7 V, 125 C with high passives, ff_hot_lv ff, 1.7 V, 125 C with high passives,
ff_hot_lv_lr the same with low passives, ff_cold_hr ff, 1.9 V, -40 C with high
passives). det_slope holds each level for 48 ns after a 2 ns reset, and cmp_decision
holds with the logic's phases, which leave the levels up to 0.05 V higher. The figures of
cmp_decision are those at the held level with the least margin. The common kick is
the move of both holds from before the edge to the latch's commit, and the differential
kick the change of their difference over the same time with 2 mV held.

==============================  =========  =========  =========  =========  ==========  =========  =========  ============  ==========
Figure                          tt         ss_hot     ss_cold    ff_cold    ss_cold_lr  ss_hot_hr  ff_hot_lv  ff_hot_lv_lr  ff_cold_hr
==============================  =========  =========  =========  =========  ==========  =========  =========  ============  ==========
Held levels, det_slope (V)      1.02-1.06  1.43-1.46  1.14-1.17  1.01-1.06  1.42-1.47   1.29-1.33  1.11-1.15  1.17-1.21     1.50-1.56
Slope, single codes (mV/dB)     40.9       33.6       32.3       43.2       47.8        47.4       38.1       38.0          53.0
Slope, code pairs (mV/dB)       38.2       35.9       30.6       42.0       46.6        48.2       38.5       39.2          55.6
Settling (ns)                   42.7       36.1       44.0       36.3       34.0        43.9       43.3       35.5          38.4
Droop, five clocks (mV)         0.000      0.008      0.000      0.000      0.000       0.006      0.005      0.007         0.000
Detector current (mA)           3.92       3.66       3.31       5.55       3.89        3.13       3.40       3.91          4.76
Held levels, logic phases (V)   1.06-1.08  1.47-1.48  1.18-1.19  1.04-1.06  1.47-1.48   1.34-1.36  1.15-1.17  1.21-1.22     1.55-1.57
Decision, +2 mV (ns)            0.74       0.93       0.89       0.59       0.90        0.93       0.71       0.71          0.57
Decision, -2 mV (ns)            0.72       0.92       0.88       0.58       0.88        0.92       0.70       0.70          0.55
Margin to cmp_clk falling (ns)  24.1       23.9       24.0       24.3       24.0        23.9       24.2       24.2          24.3
Common kick on the holds (mV)   -102       -168       -89        -113       -149        -124       -110       -143          -149
Differential kick (mV)          -0.73      -0.16      0.41       -1.21      0.09        -0.17      -0.38      -0.41         0.02
==============================  =========  =========  =========  =========  ==========  =========  =========  ============  ==========

Every 2 mV decision over the held levels was valid and right at the sampling edge, and
the search for the smallest difference that decides in time reached its end at 0.05 mV
at every corner. The comparator's offset is 0.71 mV at one sigma over eight seeded
samples at tt and 0.70 mV at ss_cold (block bench cmp_offset at 1.2 V, commit
fc28e3c). Over four seeded samples at ss_hot, det_slope reads 28.2 to 36.3 mV/dB at the
single codes' drive and 30.6 to 38.0 mV/dB at the code pairs' (commit fc28e3c), so the
30 mV/dB of the plan is not yet held under mismatch there (Design failures, Detector
slope under 30 mV/dB at ss_hot under mismatch).

On the floating holds the comparator's offset is larger than on driven inputs. Over four
seeded samples at tt, cmp_decision found the smallest difference that decides both signs
in time at 0.15, 1.40 and 1.24 mV, and in sample 3 a difference of +2 mV decided the
wrong way at every held level (commit fc28e3c). The swapped order cancels such an
offset, but it widens the band in which the calibration reads a tie (Design failures,
Comparator offset on the floating holds).

Calibration logic
-----------------

The logic is synthesisable SystemVerilog on sky130_fd_sc_hd at the 40 MHz reference
clock. ``vmps_codes`` maps a phase state and ``backoff`` (or one of five calibration
vectors) to the segments and b0 of both paths. Its table is a generated block inside
the file, made by ``vmps/codes.py`` from ``codes/vmps_codes.csv``. ``vmps_cal`` is the
sequencer and ``vmps_ctrl`` the top, which synchronises ``cal_start`` and the release of
``rst_n`` and registers every code line, so that the codes change on the same clock
edge as the holds open.

================  ====================  ==================  ===============
Vector            I path                Q path              Used by
================  ====================  ==================  ===============
I-only            +1, b0 1, N_P 31      +1, b0 0, N_P 16    tone and gain
Q-only            +1, b0 0, N_P 16      +1, b0 1, N_P 31    gain
I-step            +1, b0 1, N_P 30      +1, b0 0, N_P 16    tone
sum               +1, b0 1, N_P 27      +1, b0 1, N_P 27    phase
difference        +1, b0 1, N_P 27      -1, b0 1, N_P 27    phase
================  ====================  ==================  ===============

A decision holds vector A on hold_a and B on hold_b, compares, then holds them the other
way round and compares again, in ten clocks. A hold opens with ``det_reset`` on a
rising edge, the reset ends on the falling edge and the hold closes on the falling edge
of its second clock, so no edge of another hold, the reset, the codes or the comparator
clock coincides with a closing hold. Two compares that disagree name the louder vector,
and two that agree are a tie, on which the search ends its pass at the code it is trying.

The sequence is the tone check (I-only against I-step), the phase trim from code 0 over
bits 8, 4, 2 and 1 (sum against difference), the gain trim the same way (I-only against
Q-only), a second pass of each within two codes, and a third pass of each within one
code. A trim whose null lies beyond code 0 or 15 raises
``cal_error``: code 15 is decided within the last passes, and a trim whose last pass ends at
code 0 is decided once more there. A failed tone check also gives ``cal_error``, with both trims
at 8.

The plan differs in four places, each found on the way:

- The plan compared the tone against the detector's reset level. Our held level falls
  with the tone and the reset pulls it above every level, so the reset level is not the
  no-tone level. The tone check asks the I path to resolve one unit in 31 instead, which
  also catches a weak tone.
- RS1 moves the I/Q gain by 2 to 3 dB over its range, so the phase trim goes first, and
  a third pass of each trim takes up what the other trim's second pass turned.
- A trim that ended at code 0 or 15 raised ``cal_error`` in the plan, but the phase nulls
  at ss_hot and ff_cold lie within the first steps of RS1, so only a null beyond the
  reach raises it.
- The holds close half a clock early, so the held level tracks for one clock after a
  half-clock reset instead of the plan's two clocks. The model takes the settling that
  this leaves from the detector deck.

The findings of the review of this logic are in ``doc/design_review.rst``.

Real-number model
-----------------

``model/vmps_model.sv`` is a real-number model of the whole shifter for Icarus. Every
transfer in it is referred to the source's open-circuit voltage at 2.45 GHz, and every
parameter comes from block simulations of the same corner and mismatch sample, made by
``vmps/model.py`` each time a bench runs:

- The QAF's I and Q node transfers over the 16 codes of each trim, with the other at 8,
  and at the four corners of both. The model multiplies the two tables and corrects them
  by the corners' log ratio, interpolated in each quadrant. These come from one .ac
  session of the whole shifter, so the QAF is loaded as the shifter loads it.
- Each path's ten segment weights, as half the change when one segment alone is crossed,
  with the other path at +0.5 and -0.5 on the same units so that its share cancels. A
  mismatch sample therefore acts through every segment of the extracted array.
- Each path's b0 ratio and the buffer's ratio, from the same session.
- The detector's held level on both holds over five drives up to 1.3 times the I-only
  drive, its settling after the reset and its droop, from a deck of the detector block
  with the logic's hold timing.
- The comparator's trip point and an estimate of its input noise from .noise, from the
  comparator block deck. The block decks draw their own devices' mismatch for the seed.

A path's output is the sum of its segments, each signed by its s and sb lines, times
the b0 ratio at b0 = 0 and the trims' ratio. The detector holds the level of the summed
output's amplitude and the comparator decides on ``cmp_clk`` with its trip point and a
seeded noise draw. Codes that are not complementary, an X or Z on any input, or a hold
with the detector off give NaN or X and are counted as faults.

The model bench characterises, runs ``vmps_ctrl`` against the model in Icarus and solves
the I/Q imbalance left at the found trims from the I-only and Q-only transfers with
their leak weights. The phase and function benches take their trims from the same
calibration, and the phase bench compares the model's 32 states with the transistors'.

Bias
----

vcm is not a plain diode. A diode at Vds = vcm would set the L = 0.15 um gm cells about
30% low, because their drains sit near 0.4 V, so vcm is taken from a replica stack of
gm fingers, a switch and a steering device whose top drain is tied to vcm. This is a
local loop whose one pole is the vcm decoupling capacitor. The vga block bench ramps
the supply from 0 V and checks that vcm and vsteer reach their operating point.

Layout
------

vmps_steer is drawn by ``layout/vmps_steer.py`` (klayout.db, ``make layout``), which
writes ``build/gds/vmps_steer.gds``. I and Q units alternate along one row, each MSB cell
is split into halves placed symmetrically about the centre with the LSB units in the
middle, and shorted dummy units close both ends and both sides of the centre gap. The
x feeds are stacked met2, met3 and met4 tracks strapped between units, and the I and Q
pairs swap tracks at the centre, where they enter on met4. One output bus runs on met4
over the unit row and the other on met3 below it, and they swap at the centre, so both
outputs see the same wiring. The script prints each feed's resistance, and
``signoff/steer.toml`` checks DRC, LVS and the extracted weights' DNL. The other cells
stay schematic.

.. image:: vmps_steer.png
