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
vmps_coil    a b vss                                                     lumped off-core coil, Q = 10 at 2.45 GHz, with its
                                                                         self-capacitance and pin capacitance
vmps_qaf     in_p in_n lc_p lc_n li_p li_n i_p i_n q_p q_n vcm           DC blocks, RS1 and RS2, Cc, RC, both 4-bit trims,
             rs1_t0 .. rs1_t3 rc_t0 .. rc_t3 cp_t0 cp_t1 vss             the 2-bit coarse phase bank, coupling to the gm
                                                                         gates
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
RS1 and the 3.3 nH coil (``lc`` to ``li``) to the I output, and the capacitor branch
through RS2 and Cc to the Q output. Resistors return each output to vss, so the filter
sits at 0 V DC and every trim switch has the whole supply as gate drive. The gm gates
take the filter's outputs through 6 pF MIM capacitors and their bias from vcm through
20 kohm. The switched MIM shunts of the phase trim and the coarse range on the I output
make the I path track the on-chip R and C as the Q path does, and the coil's 130 fF pins
add to them. At reset they put 0.68 pF on each I output.

Three controls act on the filter:

=======  ==============  =======================================  ==========================
Trim     Lines           Element                                  Moves
=======  ==============  =======================================  ==========================
RS1      rs1_t0..3       binary MIM shunts (32 to 256 fF) on the  I/Q angle up with the
                         I output, switches at vss, and binary    code, the gain held
                         res_high_po gain legs beside RS1
                         (4.56 to 0.42 kohm), switches at 0 V DC
RC       rc_t0..3        binary res_high_po legs from the coil's  I/Q gain up with the code
                         input (lc) to vss, switches at vss
coarse   cp_t0, cp_t1    binary MIM shunts (211 and 422 fF) on    I/Q angle up with the
                         the I output and gain legs beside RS1    code, reset code 2
                         (1.3 and 0.65 kohm)
=======  ==============  =======================================  ==========================

The coarse code is cp = 2 cp_t1 + cp_t0. The trim keeps the name RS1 for its lines,
although its angle now comes from the MIM shunts and its legs beside RS1 only hold the
gain. RC's legs sit on ``lc`` rather than on the I output, because there they turn the
angle far less (see below).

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

The trim tables are taken on the whole shifter (block bench qaf_trim, at every coarse
code), and the joint nulls of both trims by the block bench reach. The calibration first
picks the coarse code with RS1 at 4 (``COARSE_PHASE`` of vmps_cal) and RC at 8, from sum
against difference decisions on bits 1 and 0, then searches RS1 and RC as before. The
search sets the phase trim first, then the gain trim, then both again within three codes,
so that each second pass takes up what the other trim's first pass turned.

The b0 commutator moves one gm cell's drain between x_p and x_n. Each gm drain follows
its x node through a triode switch, so without care the gate sees a Miller load that
changes with b0 and turns the path. Every gm drain therefore carries a dummy nfet_01v8 of
the gm cell's finger (32 um), with its gate on the drain and both diffusions on the
opposite input. Its gate sits about 0.4 V under its diffusions, so it stays accumulated and
carries no current, and its overlaps follow the gm device's Cgd over process, supply and
temperature, where a MIM capacitor followed the passive corner. The two b0 states of each
path stay within 0.33 deg and 0.061 dB of an exact half at the locked corners and the
crossings (block bench vga_b0).

Coil
----

The coil is never drawn. vmps_coil stands for a chip coil off the core with Q = 10 at
2.45 GHz and sees the filter through a pad on each of its two pins, so the two coils
bring four pins.

=====================  ===========  =============  ==========================================
Element                Nominal      Integrator     Source
                                    must hold
=====================  ===========  =============  ==========================================
inductance             L            +/- 5%         ``coil_l_scale``, the part's tolerance
self-capacitance       50 fF        resonance at   a chip coil of a few nH resonates near
                                    10 GHz or      10 GHz or above; the model keeps 50 fF
                                    above
pin capacitance        130 fF       +/- 20 fF      ``coil_pin_c``: 79 fF from the two
                                                   diodes of the kit's minimal-ESD analog
                                                   pad (sky130_fd_io, read as 50 um2 and
                                                   102 um each) at 0 V and tt, and about
                                                   50 fF for a 75 um square met5 pad from
                                                   the kit's area and fringe capacitance
=====================  ===========  =============  ==========================================

The loss follows L (R = wL/10). ``coil_l_scale`` and ``coil_pin_c`` are global
parameters. The top level sets them to their nominal values, and a corner that moves
the coil sets them in its header, which the shifter's decks repeat after the top level.
The crossings add two coil corners, each at the crossing that already puts the I/Q
angle nearest one end, to keep their count at two:

- coil_low_ff_hot_lowv: ff, 1.7 V, 125 C, high passives, L at -5% and 110 fF a pin
  (the least I lag).
- coil_high_ss_cold_lowres: ss, 1.7 V, -40 C, low passives, L at +5% and 150 fF a pin
  (the most I lag).

Spread and reach of the trims
-----------------------------

The I path takes its lag from the coil's L against on-chip R, and the Q path its lead
from on-chip R against Cc. The kit's passive corners move R and C together (about 26% in
R C) while L stays, so the I/Q angle at mid codes spread from -6.0 to +8.4 deg over the
crossings (qaf_trim, commit 1cd0186), against RS1's 14.2 deg. The coil adds its own
share. On a copy of commit 2afd78f with the coil model above, 130 fF on each pin turned
the angle at mid codes by +7.7 deg at tt, and the review read +1.9 and -2.0 deg for L at
+5% and -5% at ss_hot.

A coarse range picked in a first pass only helps as far as the first pass can place
the null. The first pass decides at RS1 code c with RC at 8 and keeps the highest coarse
code whose angle there is still below zero, so the phase null of a range between the end
ranges lies between code c and c plus one coarse step in RS1 codes. Two codes to each
end need c of at least 2 and a coarse step of at most 13 - c codes, and the four ranges
then reach 11 RS1 codes plus three coarse steps. The first QAF decided at c = 8 with
RS1 as res_high_po legs beside RS1. Those legs add conductance, so on trial netlists their
steps fell from about 1.0 deg at code 0 to 0.4 deg at code 15, a coarse step could be no
larger than
RS1's rise from code 8 to 13 (2.4 to 2.6 deg), and the ranges reached about 14 deg. The
legs also moved the I/Q gain by 0.17 to 0.3 dB a code, so the gain null followed the
phase null over some 2.8 dB, against the 1.7 dB that RC covered two codes inside its
ends.

We compared switched elements on trial netlists at tt (schematic array, no mismatch),
each added at mid codes:

==========================  ===========  ===========
Element                     I/Q angle    I/Q gain
==========================  ===========  ===========
100 fF from li to vss       +3.4 deg     +0.06 dB
100 fF from lc to vss       +2.5 deg     -0.06 dB
700 ohm from fq to vss      +2.0 deg     -0.35 dB
700 ohm from li to vss      -0.3 deg     +0.47 dB
700 ohm from lc to vss      +0.4 deg     +0.29 dB
==========================  ===========  ===========

A MIM shunt on the I output is nearly a pure phase step, and binary MIM shunts add equal
steps of capacitance, which turn the angle in nearly equal steps. The phase trim is
therefore a binary MIM bank on li (32, 64, 128 and 256 fF), switched at vss by the RS1
lines, and the coarse bank is 6.6 of its codes (211 and 422 fF). Both banks scale with
the same C, so a coarse step stays at six to seven RS1 codes at every corner. The first pass
decides at RS1 code 4 (``COARSE_PHASE`` in vmps_cal, ``COARSE_PHASE_CODE`` in
``vmps/trim.py`` and in the logic bench's ideal QAF), and the null of a range between the
end ranges then lies between codes 4 and about 11, and the ranges reach 26.7 to 36.0 deg from RS1 code 2 of range 0 to code 13 of range 3.

On the I output a MIM also lowers the I gain a little. Without further parts the bank
moved the I/Q gain by 1.26 dB over its codes at tt (0.08 dB a code) and a coarse step
by about 0.3 dB, enough to move RC's null by six codes over the phase trim (attempt 6
under "Trims' reach short of the spread of the I/Q angle" in the design failures). Each bank
bit therefore also closes a res_high_po leg beside RS1 (4.56 to 0.42 kohm with the
switch for RS1, 1.3 and 0.65 kohm for the coarse bits), which raises the I gain by as
much, and adds a little lag of its own. RS1 is fixed at 46 ohm. RC's null then depends
on the corner, not on where the phase null lands.

The gain trim sat on the I output at first, where a leg also turns the angle: RC turned
it by 3 to 5 deg over its range, partly through its switches' capacitance, while RS1
moved the gain by 3 to 4 dB (3.3 nH trials). Together the two trims formed a loop whose
gain reached 0.65 at (ff, 1.7 V, 125 C, high passives) on one trial, so a joint null
moved about three times as far as any offset that caused it. RC's legs therefore load
the coil's input (lc). With the MIM banks on li, RC still turns the angle by
0.4 to 2.4 deg over its range, and the calibration's second passes take that up. RC's legs
are binary from 911 ohm with the switch, about 0.2 dB a code at tt, with the top leg
5% weaker than binary.

Lowering L and raising the I-side MIM makes the I path track R C, and the spread of the
angle at mid codes between the two extreme crossings fell from 16.1 deg (3.9 nH,
0.1 pF) to 13.7 deg (3.3 nH, 0.3 pF) and 11.5 deg (2.7 nH, 0.5 pF) on trial netlists
with the resistive RS1. We keep 3.3 nH. The banks now hold the I-side MIM, 0.68 pF at
reset, and Cc (1.05 pF) and the I-side load (71 ohm) centre tt on coarse code 1 with
both nulls near mid code.

The reach bench (``benches/blocks/reach.py``) picks the coarse code as the first pass
does, then finds the fractional RS1 and RC codes where the I/Q angle and gain are both
zero. Its rows ask for two codes to each end, and every point meets them on commit
6c5776e (``make reach``, extracted array, no mismatch):

==================================  ======  ========  ========  ==========
Point                               Coarse  RS1 null  RC null   Least gap
==================================  ======  ========  ========  ==========
tt                                  1       8.50      9.52      5.49
ss_hot                              0       10.30     12.68     2.32
ss_cold                             2       5.02      4.54      4.54
ff_cold                             0       9.22      12.20     2.80
ss, 1.7 V, -40 C, low passives      0       8.49      12.09     2.91
ss, 1.7 V, 125 C, high passives     2       6.65      2.70      2.70
ff, 1.7 V, 125 C, high passives     2       7.24      2.78      2.78
ff, 1.7 V, 125 C, low passives      0       10.80     12.92     2.08
ff, 1.9 V, -40 C, high passives     2       5.28      5.18      5.18
coil_low_ff_hot_lowv                2       10.47     3.19      3.19
coil_high_ss_cold_lowres            0       5.30      10.43     4.57
==================================  ======  ========  ========  ==========

The trim tables of qaf_trim from the same run, at the four locked corners and the seven
crossings and coil corners:

=======================================  ====================  ============
Figure                                   Range                 Budget
=======================================  ====================  ============
RS1 span at the picked coarse code       14.1 to 18.0 deg
RS1 steps, every coarse code             0.54 to 1.59 deg      1.6 deg
I/Q gain moved by RS1                    0.20 to 0.68 dB
RC span                                  2.08 to 3.03 dB
RC steps                                 0.12 to 0.24 dB       0.25 dB
I/Q angle moved by RC                    0.4 to 2.4 deg
coarse step                              5.5 to 8.6 deg
I/Q gain moved by the coarse range       0.02 to 1.02 dB
overlap of adjacent coarse ranges        8.7 to 8.9 codes      2 codes
ranges, code 2 of 0 to code 13 of 3      26.7 to 36.0 deg
RS1, RC and coarse switch ratio          0.16, 0.11 and 0.15   0.2
=======================================  ====================  ============

Every trim is monotonic at every coarse code, and every row of qaf_trim holds. RS1's
largest step is that of its LSB at coarse code 0 (1.58 deg at (ff, 1.9 V, -40 C, high
passives)), so the bank's LSB leaves little to spare against the budget. The nearest
approach to an end is RC's
2.08 codes from code 15 at (ff, 1.7 V, 125 C, low passives), and the phase nulls stay
between RS1 codes 5.0 and 10.8. A mismatch sample moves both nulls by its own share,
which the calibration records on the final cells show (doc/calibration_record.rst at the
locked corners, doc/crossing_calibration.rst at the crossings and coil corners).

The gm cells' neutralisation and bias changed after that run, and they load the filter,
so ``make reach`` ran again on commit 81de86a, whose cells are those of the CI run of
commit c50ede9 (extracted array, no mismatch). Every row of reach and qaf_trim holds at
all eleven points:

==================================  ======  ========  ========  ==========
Point                               Coarse  RS1 null  RC null   Least gap
==================================  ======  ========  ========  ==========
tt                                  1       9.03      9.05      5.95
ss_hot                              0       10.78     12.09     2.91
ss_cold                             2       5.43      4.25      4.25
ff_cold                             0       9.89      11.77     3.23
ss, 1.7 V, -40 C, low passives      0       9.07      11.64     3.36
ss, 1.7 V, 125 C, high passives     2       6.93      2.33      2.33
ff, 1.7 V, 125 C, high passives     2       7.72      2.56      2.56
ff, 1.7 V, 125 C, low passives      1       5.07      11.01     3.99
ff, 1.9 V, -40 C, high passives     2       5.74      4.87      4.87
coil_low_ff_hot_lowv                2       10.76     2.78      2.78
coil_high_ss_cold_lowres            0       5.89      10.03     4.97
==================================  ======  ========  ========  ==========

The nearest approach to an end is now RC's 2.33 codes from code 0 at (ss, 1.7 V, 125 C,
high passives). From qaf_trim in the same run: RS1 steps 1.00 to 1.60 deg over every
coarse code (budget 1.6 deg), RC steps 0.16 to 0.24 dB (budget 0.25 dB), adjacent coarse
ranges overlapping by 8.7 to 8.9 codes, and switch ratios of at most 0.16 (RS1), 0.11 (RC)
and 0.15 (coarse).

The model's characterisation records each coarse code's I and Q ratio over the reset
code at mid trims (``qaf_cp``), and adds it to the trim tables. Without it the coarse code
moved nothing in the model, and at tt its calibration ended at coarse code 0 with the
transistors 14.6 deg off (model bench, tt, commit bda3e9d). With it the calibration ends
with cal_done at all four locked corners, and the transistors read an I/Q angle of
-0.67, +0.06, -0.07 and -0.23 deg and an I/Q gain of -0.08, +0.10, -0.09 and -0.02 dB at
the found codes at tt, ss_hot, ss_cold and ff_cold (model bench, no mismatch, commit
f0512b3).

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

The block bench cmp_decision drives the comparator from the detector's own chain: a
tone at its input behind the stand-in for the shifter's output, its gain stages,
rectifier, ripple filter, hold switches and hold capacitors, so each hold tracks as in
the system and then floats. The tone's amplitude for each hold comes from a table of held
level against amplitude that the same deck reads first, interpolated on log amplitude.
Where a held difference misses the 2 mV asked by more than 0.1 mV, a second run corrects
the amplitudes, and the bench fails if one still misses. The search for the smallest
difference that decides in time steps down to 0.05 mV, finer than the tone can set, so
it alone keeps a source on the filter node with the gain stages off. The control lines come through
sky130_fd_sc_hd__buf_2 cells with the logic's phases: a hold opens with ``det_reset`` on
a rising edge of the 40 MHz clock, the reset ends on the falling edge and the hold
closes 25 ns later, B follows A, and cmp_clk is high for the fifth clock. ``out`` and
``valid`` are read at the rising edge on which cmp_clk falls. The bench first runs the
whole shifter and the detector with the same phases to find the held levels at the
I-only and sum drives, and then decides 2 mV of both signs at five levels across that
range. A decision must switch ``out`` from the state the compare before it left. Its
functions ``compares`` and ``compare`` take a held level and a difference and return the
decision, its time, ``out`` and ``valid``, for the model's characterisation.

The figures below come from the block benches det_slope and cmp_decision with no
mismatch: at the four locked corners on commit 65aa124, and at the five crossings from the
Crossings record of the same commit (ss_cold_lr is ss, 1.7 V, -40 C with low passives,
ss_hot_hr ss, 1.7 V, 125 C with high passives, ff_hot_lv ff, 1.7 V, 125 C with high
passives, ff_hot_lv_lr the same with low passives, ff_cold_hr ff, 1.9 V, -40 C with high
passives). det_slope holds each level for 48 ns after a 2 ns reset, and cmp_decision
holds with the logic's phases, which leave the levels up to 0.04 V higher. The figures of
cmp_decision are those at the held level with the least margin. The common kick is
the move of both holds from before the edge to the latch's commit, and the differential
kick the change of their difference over the same time with 2 mV held.

==============================  =========  =========  =========  =========  ==========  =========  =========  ============  ==========
Figure                          tt         ss_hot     ss_cold    ff_cold    ss_cold_lr  ss_hot_hr  ff_hot_lv  ff_hot_lv_lr  ff_cold_hr
==============================  =========  =========  =========  =========  ==========  =========  =========  ============  ==========
Held levels, det_slope (V)      1.17-1.22  1.52-1.54  1.27-1.31  1.12-1.17  1.51-1.55   1.37-1.41  1.16-1.20  1.22-1.26     1.57-1.62
Slope, single codes (mV/dB)     53.4       16.4       44.6       48.9       40.0        39.8       34.1       32.9          42.8
Slope, code pairs (mV/dB)       52.0       18.0       42.9       48.0       43.3        41.5       35.3       34.5          46.5
Settling (ns)                   36.9       34.2       36.9       36.4       34.9        36.8       36.9       36.2          36.4
Droop, five clocks (mV)         0.000      0.016      0.000      0.000      0.000       0.006      0.005      0.007         0.000
Detector current (mA)           3.92       3.66       3.32       5.56       3.90        3.13       3.40       3.91          4.76
Held levels, logic phases (V)   1.20-1.22  1.55-1.56  1.29-1.31  1.15-1.17  1.55-1.56   1.41-1.42  1.19-1.21  1.25-1.27     1.60-1.62
Decision, +2 mV (ns)            0.72       0.94       0.90       0.57       0.94        0.94       0.71       0.71          0.56
Decision, -2 mV (ns)            0.70       0.93       0.88       0.56       0.92        0.92       0.70       0.70          0.55
Margin to cmp_clk falling (ns)  24.2       23.9       24.0       24.3       23.9        23.9       24.2       24.2          24.3
Common kick on the holds (mV)   -117       -176       -102       -128       -163        -130       -114       -149          -152
Differential kick (mV)          -0.35      0.13       -0.19      -0.50      0.00        0.15       0.34       -0.36         0.04
==============================  =========  =========  =========  =========  ==========  =========  =========  ============  ==========

Every 2 mV decision over the held levels was valid and right at the sampling edge, and
the search for the smallest difference that decides in time reached its end at 0.05 mV
at every corner. The comparator's offset is 0.71 mV at one sigma over eight seeded
samples at tt and 0.70 mV at ss_cold (block bench cmp_offset at 1.2 V, commit
fc28e3c). The slope misses the plan's 30 mV/dB at ss_hot, where the shifter drives the
detector with 38 mV a side, the least of any corner, and the held levels sit 0.16 V under
vdd. Over four seeded samples there det_slope reads 15.4 to 20.1 mV/dB at the single
codes' drive (commit 6ab95fe). Four attempts moved the miss to other corners (Design
failures, Detector slope under 30 mV/dB at ss_hot under mismatch).

On the floating holds the comparator's offset is larger than on driven inputs. Over four
seeded samples at tt, cmp_decision found the smallest difference that decides both signs
in time at 0.05, 1.32 and 1.42 mV, and in sample 3 a difference of +2 mV decided the
wrong way at every held level (commit 6ab95fe, with the source drive and the earlier
instance order, so other draws than today's). The swapped order cancels such an
offset, but it widens the band in which the calibration reads a tie (Design failures,
Comparator offset on the floating holds).

Calibration logic
-----------------

The logic is synthesisable SystemVerilog on sky130_fd_sc_hd at the 40 MHz reference
clock. ``vmps_codes`` maps a phase state and ``backoff`` (or one of fourteen calibration
vectors) to the segments and b0 of both paths. Its phase-state table and its calibration
vectors are generated blocks inside the file, made by ``vmps/codes.py`` from
``codes/vmps_codes.csv`` and the vector list in the script. ``vmps_cal`` is the
sequencer and ``vmps_ctrl`` the top, which synchronises ``cal_start`` and the release of
``rst_n`` and registers every code line, so that the codes change on the same clock
edge as the holds open. After the release of ``rst_n``, ``vmps_ctrl`` counts 64 clocks
(``POWER_UP_CLOCKS``) before a calibration may start, so that the gm gates' bias has
settled (block bench powerup: 38 clocks at tt and 46 at ss_cold after a 100 ns supply
ramp), and keeps a ``cal_start`` edge that comes earlier.

=================  =======  ====================================================
vmps_ctrl port     Dir      Function
=================  =======  ====================================================
cmp_out            in       1 when the code held on hold_a drove the larger tone
cmp_valid          in       1 once the latch has decided while cmp_clk is high, 0
                            while cmp_clk is low
cp_t[1:0]          out      coarse phase range, 2 after reset, a higher code
                            raises the I/Q angle as a higher RS1 code does
rs1_t, rc_t [3:0]  out      QAF trims, 8 after reset
=================  =======  ====================================================

The other ports are unchanged and listed in the datasheet. ``cmp_out`` and ``cmp_valid``
are sampled together on the rising edge on which ``cmp_clk`` falls.

A path's weight is G = s (1 + b0)/2 (2 N_P - 31). The vectors are:

==================  ====================  ====================  ==========================
Vector              I path (s, b0, N_P)   Q path (s, b0, N_P)   Used by
==================  ====================  ====================  ==========================
I-only              +1, 1, 31             +1, 0, 16             gain passes
Q-only              +1, 0, 16             +1, 1, 31             gain passes
sum                 +1, 1, 27             +1, 1, 27             coarse and phase passes
difference          +1, 1, 27             -1, 1, 27             coarse and phase passes
tone strong         +1, 1, 27             +1, 0, 16             tone check
tone weak           +1, 1, 26             +1, 0, 16             tone check
obtuse sum          +1, 1, 31             +1, 1, 29             phase limit, angle above
obtuse difference   +1, 1, 31             -1, 1, 28             phase limit, angle above
acute sum           +1, 1, 31             +1, 1, 28             phase limit, angle below
acute difference    +1, 1, 31             -1, 1, 29             phase limit, angle below
gain above I        +1, 1, 31             +1, 1, 23             gain limit, Q above I
gain above Q        +1, 1, 24             +1, 1, 30             gain limit, Q above I
gain below I        +1, 1, 30             +1, 1, 24             gain limit, Q below I
gain below Q        +1, 1, 23             +1, 1, 31             gain limit, Q below I
==================  ====================  ====================  ==========================

A decision holds vector A on hold_a and B on hold_b, compares, then holds them the other
way round and compares again, in ten clocks. A hold opens with ``det_reset`` on a rising
edge, the reset ends on the falling edge and the hold closes on the falling edge of its
second clock, so the held level tracks for one clock (25 ns) after a 12.5 ns reset, and
no edge of another hold, the reset, the codes or the comparator clock coincides with a
closing hold. Two compares that disagree name the louder vector. Two that agree are a
tie, on which a pass ends at the code it is trying.

A compare counts only with ``cmp_valid`` high. A StrongARM that does not fire leaves its
SR latch in its last state, which would otherwise read as a decision. A compare without
a decision is repeated once on the same holds, two clocks later (``cmp_clk`` low for one
clock, then high for one). If the repeat finds no decision either, the calibration ends
with ``cal_error``, never with ``cal_done``.

The sequence is:

1. the tone check, tone strong against tone weak (23 and 21 units of I, 0.79 dB apart),
   which must name tone strong in both orders;
2. the coarse pass at RS1 4 and RC 8, sum against difference, bit 1 then bit 0 from code 0;
3. the phase trim from code 0 over bits 8, 4, 2 and 1 (sum against difference);
4. the gain trim the same way (I-only against Q-only);
5. a second phase pass within three codes of the first result, which takes up what the
   gain trim turned;
6. a second gain pass within three codes, which takes up what the phase trim turned;
7. a limit decision for each trim that ended at code 0 or 15.

The tone check runs at 23 units, under the search's near-null drives (31 units for
I-only, 32.5 for the sum at quadrature), so it runs at a held level above theirs. The
held level falls as the drive rises, and the highest level is the hardest one for the
comparator's input range. A failed tone check gives ``cal_error`` with the trims at 8
and 8 and the coarse code at 2.

A trim that ends at code 0 or 15 may have its null beyond its reach, and whether that
fails the part depends on the residual, not on the direction of the last decision. The
limit decision compares a pair at the found codes. On ideal paths the pairs balance
just inside the calibration row's limit: the obtuse pair at an I/Q angle of 91.85 deg,
the acute pair at 88.15 deg, and the gain pairs at Q 0.378 dB above or below I, moving by
less than 0.09 deg and 0.013 dB over the other imbalance's own row. On the circuit a
path's gain per unit of weight moves with both paths' codes, so the pairs balance
elsewhere: the acute and gain above pairs can pass a part whose residual lies past the
rows' limits, and the obtuse and gain below pairs can fail one that meets them. The
vector on the passing side must win in both orders, so a tie also gives ``cal_error``.
Which pair is used follows from the end code and the trim's direction.
``tests/test_codes.py`` checks the balance points against ideal paths only.

A passing calibration takes at most 19 decisions (tone 1, coarse 2, first passes 4 and
4, second passes 3 and 3, limits 2), which is 194 clocks from the ``cal_start`` clock to
``cal_done`` with the two synchronising clocks and two wake-up clocks. A window of seven
codes costs the same three decisions as one of five, so the second passes reach three
codes either side. Each repeated compare adds two clocks, so a passing calibration with
up to three repeats ends within 200 clocks. The logic bench's passing cases end within
84 to 174 clocks and its failing ones within 11 to 174. Over a sweep of 1242 pairs of
nulls on the same ideal blocks, RS1's null from -10.5 to 21 at coarse code 2 and RC's
from -1.5 to 16.7, the calibration ends with cal_done on 1050 within at most 174 clocks.
No part with residuals under 1.8 deg and 0.36 dB ends with cal_error, and none past
2 deg or 0.4 dB ends with cal_done (logic bench and ``make logic_sweep``, commit
a35e4ed). On the transistor-characterised model at tt without mismatch the calibration
ends with cal_done after 174 clocks and leaves 0.45 deg and 0.16 dB. Its coarse code
ends at 0, which moves nothing there until the QAF has a coarse range (model bench, tt,
commit a35e4ed). At ss_hot without mismatch both trims end at code 0, both limit
decisions pass, and the calibration ends with cal_done after 174 clocks, leaving
0.40 deg and 0.11 dB (model bench, ss_hot, commit e3a439d).

The plan differs in these places, each found on the way:

- The plan compared the tone against the detector's reset level. Our held level falls
  with the tone and the reset pulls it above every level, so the reset level is not the
  no-tone level. The tone check compares two tones instead.
- RS1 moved the I/Q gain by 2 to 3 dB over its range in the first QAF, so the phase
  trim goes first and a second pass of each trim takes up what the other trim turned. The coarse pass and
  the limit decisions took the time of the earlier third passes, and the second passes
  widened from two codes to three either side at no cost in decisions.
- A trim that ended at code 0 or 15 raised ``cal_error`` in the plan, and later the
  direction of a decision at code 0 did. Both flagged parts that met the rows, so the
  limit decision now judges the residual, on balance points set on ideal paths.
- The holds close half a clock early, so the held level tracks for one clock after a
  half-clock reset instead of the plan's two clocks. The model takes the settling that
  this leaves from the detector deck, with the hold times read from this RTL.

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
  with the logic's hold timing. ``vmps/timing.py`` reads that timing (a 12.5 ns reset,
  25 ns of tracking, a hold every two clocks) from the slot masks of ``vmps_cal`` and the
  clock of the flow's constraints, so the deck follows the RTL.
- The comparator's trip point and resolution (``cmp_resolve``) from a ladder of 43
  compares in the deck of cmp_decision with the logic's phases: at three held levels
  over the range that the search compares, differences of 0.05 to 5 mV of both signs,
  set by the tone through the detector's own chain. The ladder works on the differences
  held just before ``cmp_clk`` rises, and gives per level the half-width of the band
  about the trip point where no decision comes within the high phase, and the slowest
  decision. The input noise comes from .noise on a replica of the input pair in the
  comparator block deck.
- The top level and the detector and comparator decks place the detector, comparator,
  bias and buffer first, in one order, so that they take the shifter session's
  mismatch. The model bench compares every transistor's threshold shift between the
  decks for each sample and stops where one differs.
- The coarse code's ratio of the I and Q nodes over code 2 (``qaf_cp``), one record a
  code. A code without a record takes a ratio of 1, which is what the characterisation
  writes until the QAF has a coarse range.

A path's output is the sum of its segments, each signed by its s and sb lines, times
the b0 ratio at b0 = 0, the trims' ratio and the coarse code's ratio. The detector holds
the level of the summed output's amplitude. On the rising edge of ``cmp_clk`` the
comparator takes the held difference less its trip point and a seeded noise draw. It
decides only where that exceeds the resolution at the mean held level, and only if its
decision time ends while ``cmp_clk`` is still high. Then ``cmp_out`` takes the decision
and ``cmp_valid`` rises; otherwise ``cmp_valid`` stays low and ``cmp_out`` keeps its last
state, as the SR latch does. ``cmp_valid`` falls with ``cmp_clk``. Codes that are not
complementary, an X or Z on any input, or a hold with the detector off give NaN or X and
are counted as faults.

The model bench characterises, runs ``vmps_ctrl`` against the model in Icarus and solves
the I/Q imbalance left at the found trims and coarse code from the I-only and Q-only
transfers with their leak weights. Its testbench prints every decision with its step,
each compare that found no decision, the trims and the coarse code. The phase and function benches take their trims from the same
calibration, and the phase bench compares the model's 32 states with the transistors'.

Bias
----

vcm is not a plain diode. A diode at Vds = vcm would set the L = 0.15 um gm cells about
30% low, because their drains sit near 0.4 V, so vcm is taken from a replica stack of
gm fingers, a switch and a steering device whose top drain is tied to vcm. This is a
local loop whose one pole is the vcm decoupling capacitor. The replica's threshold draw
moves every gm cell of both paths together, so the replica has 54 gm fingers at the gm
cells' density, and the buffer's reference 16 of the buffer's fingers. With the reference
mirror at 80 uA, the gain and insertion phase of state 0 spread by 0.18 dB and 0.41 deg
over six mismatch samples at tt (rows element_gain_sigma and element_phase_sigma, CI run
of commit dd22311; the same cells read 0.27 deg on the draws of commit c50ede9, before
the top level's instance order moved). The vga block bench ramps the supply from 0 V and checks that vcm and
vsteer reach their operating point.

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
