Design failures
===============

Each failure met during design is kept here with its cause and its fix. Open items
also stand in ``signoff/pending`` where they touch a row of the specification.

QAF trims did not reach the phase null at the corners
-----------------------------------------------------

- Symptom: with the trims at mid code the first QAF read an I/Q angle of 90.6 deg at tt,
  97.5 deg at ss_hot, 80.8 deg at ss_cold and 100.4 deg at ff_cold, and the RS1 trim
  spanned only 5.3 to 10.3 deg. rms_phase read 3.80 deg at ss_cold.
- Cause: the Q lead tracks the on-chip R and C, while the I lag tracks only R against
  the fixed off-chip coil, so process spread turns into I/Q angle. The trims were also
  sized on a bench that tied the x nodes to an ideal source, 2.4 deg away from the
  whole shifter's null.
- Fix: a 0.3 pF MIM shunt on the I side makes the I path track R and C too, and the coil
  went to 4.7 nH. The mid-code angle now spreads over 11.2 deg at the four corners,
  and RS1 spans 13.8 to 14.8 deg in steps of 1.53 deg or less. The trim tables are
  taken on the whole shifter (block bench qaf_trim).

QAF trim switches nearly off at ss_cold
---------------------------------------

- Symptom: the largest RC switch read 974 ohm at ss_cold against a 197 ohm leg.
- Cause: the switches sat at vcm (0.78 to 0.85 V), which left less than a threshold of
  drive with the body effect at -40 C.
- Fix: the filter now sits at 0 V DC and feeds the gm gates through 6 pF MIM capacitors,
  with the gates biased from vcm through 20 kohm. Every switch has the full supply as
  drive with no body effect, and the worst switch reads 0.125 of its leg (ss_hot).
  A low-threshold switch at vcm would have needed several times the width and its
  off capacitance.

Trims coupled through each other end at their limits (open)
-----------------------------------------------------------

- Symptom: the phase bench's trim search ends with RS1 at code 0 at ss_hot and ff_cold,
  and with RS1 at 13 and RC at 14 at ss_cold. The rows are met there, but a
  calibration that flags a trim at code 0 or 15 would flag these corners.
- Cause: RS1 moves the I/Q gain by 2 to 3 dB over its range, and RC moves the angle by
  3 to 5 deg through the I-side shunt, so the coupled nulls spread over about 14 codes
  of each trim. Five re-centrings and a 10% stronger RS1 did not keep both trims
  within codes 1 to 14 at all four corners.
- Fix: not done yet. A phase trim that leaves the I amplitude alone is the next step.
  The search finds the phase trim first, then the gain trim, because the other order
  left 0.75 dB at ff_cold.
- A further attempt raised RS1's base to about 73 ohm (l = 1.30) and shortened its legs
  by a factor 0.77, for a span of 14.6 to 15.5 deg with steps up to 1.72 deg
  (qaf_trim at the four corners). The direct search then ended at RS1 0 and RC 1 at
  ss_hot and at RS1 13 and RC 15 at ss_cold, so RC reached its ends too, and the change
  was taken back.
- The calibration now judges a trim that ends at code 0 or 15 by the residual it leaves
  there (see "cal_error on parts whose residual met the rows").

Missing comparator decisions read as decisions
----------------------------------------------

- Symptom: a StrongARM that does not fire leaves its SR latch in its last state. With
  neither order resolved the pair read as a tie, and the pass ended with cal_done; with
  only the order helped by the offset resolved, the other order read a stale state and
  the offset cancellation failed. The tone check asked for 0.58 dB at the I-only drive,
  the easiest compare, so it showed nothing of the near-null ones.
- Cause: the logic had no way to tell a decision from a latch that kept its state.
- Fix: the comparator reports ``cmp_valid``, sampled with ``cmp_out``. A compare without
  a decision is repeated once, and a second miss ends with cal_error. The tone check
  runs at the search's highest held level (23 against 21 units of I). The logic bench
  keeps a comparator that never decides and one that decides in one order only, both of
  which must end with cal_error, and the planted fault ``cal_ignores_valid`` fails it.

cal_error on parts whose residual met the rows
----------------------------------------------

- Symptom: 9 of 100 ss_hot samples of the calibration record ended with cal_error at
  RS1 0, though their residuals met the 2 deg and 0.4 dB rows.
- Cause: cal_error came from the direction of one more decision at the end code, which
  says only that the null lies beyond the code, not how far.
- Fix: a trim that ends at code 0 or 15 gets one decision at the found codes on a vector
  pair that balances just inside the row's limit on ideal paths (91.85 or 88.15 deg,
  Q 0.378 dB above or below I). A coarse phase pass ahead
  of the trims lets the filter bring the phase null inside RS1's reach once it has its
  coarse range.
- Result: on the present cells all 100 ss_hot samples of the record end with cal_done
  within the rows, the worst at 0.78 deg and 0.23 dB (``make calrecord`` on commit
  5bed09f).

First gain limit pair could not resolve its limit
-------------------------------------------------

- Symptom: in the logic bench case beyond_low (gain null 0.9 code beyond RC 15) the gain
  limit decision found no decision in either compare, and the calibration ended with
  cal_error on a residual of 0.23 dB.
- Cause: the first pairs, sum (23, 23) against (25, 21) or (21, 25), balance at 0.378 dB, but
  all three vectors carry nearly the same I and Q, so their levels move by only 0.09 dB per dB of
  gain residual, 0.4 mV at that residual against the model comparator's 0.2 mV
  resolution and 0.4 mV trip point.
- Fix: gain pairs of an I-heavy against a Q-heavy vector, (31, 23) against (24, 30) and
  their mirror, which move by 0.56 dB per dB and balance at 0.365 to 0.391 dB over a
  2 deg angle residual.

Placeholder comparator resolution failed parts near their nulls
----------------------------------------------------------------

- Symptom: in a sweep of both nulls over the logic bench's ideal blocks (``make
  logic_sweep``), 215 of 1242 parts missed their expected outcome, nearly all with
  cal_error on residuals inside the rows. The compare at a trial code next to a null
  found no decision, and neither did its repeat.
- Cause: the model took the comparator deck's 0.2 mV step as the smallest difference
  that decides. Around the trip point that leaves a 0.4 mV band without decisions,
  against about 7 mV of level a trim step, so a trial close to a null fell into it.
- Fix: the deck says only that 0.2 mV decides, in its decision time, so the smallest
  deciding difference is now a stated 20 uV placeholder until a comparator bench over
  the held-level range gives it.
- The coarse phase bank and RC's legs on the coil's input followed, under "Trims' reach
  short of the spread of the I/Q angle".

Trims' reach short of the spread of the I/Q angle
-------------------------------------------------

- Symptom: the calibration ended with both trims at one corner of the code square at
  ss_hot, and the phase null lay beyond RS1 at (ff, 1.7 V, 125 C, high passives). With
  the coil's pins and tolerance in its model, the spread grew by the pins' +7.7 deg at
  mid codes (tt, trial) and by about +/-2 deg for L at +/-5%.
- Cause: see "Spread and reach of the trims" in the architecture. The first pass of the
  coarse range decides at RS1 = 8, so a coarse step may be no larger than RS1's rise from
  code 8 to 13, and RS1's conductance legs make that rise only 2.4 to 2.6 deg. RS1 also
  moves the I/Q gain by 0.17 to 0.3 dB per code, so the gain null follows wherever the
  phase null lands, and RC's 11 usable codes cannot take up both.
- First fixes: a 2-bit coarse bank of MIM shunts on the I output, RC's legs moved to the
  coil's input so that RC leaves the angle alone, a 3.3 nH coil with a 0.3 pF I-side
  shunt for tracking, and the pins absorbed in that choice. The reach rows still missed
  at seven of eleven points.
- Fix: the phase trim is a binary MIM bank on the I output, whose steps stay nearly
  equal, and the coarse bank is about seven of its codes, decided at RS1 code 4. Legs
  beside RS1 on the same lines give back the banks' I gain, so RC's null no longer
  follows the phase null, and RC's legs were re-proportioned for at most 0.25 dB a code.
  The reach rows hold at all eleven points (attempt 8 below, and "Spread and reach of
  the trims" in the architecture).

Each attempt below ran ``benches/blocks/reach.py`` (``signoff sim CONFIG reach --corner
CORNER --samples 0``, extracted array, no mismatch) at the four locked corners and the
seven crossings and coil corners. The joint nulls are given as coarse code, RS1 code and
RC code, and a miss is a code less than 2 from either end.

1. Bank of 75 and 150 fF, RC legs 2.3 times the conductance of the first design with
   1.6 times its switch width, RC base of l = 0.72 (the working copy that became commit
   3c72859, with the cells of this attempt). Met at tt (1, 9.8, 12.8), ff_cold (0, 2.1, 2.6),
   (ff, 1.7 V, 125 C, high passives) (3, 11.1, 10.6), (ff, 1.7 V, 125 C, low passives)
   (0, 3.6, 4.6) and (ss, 1.7 V, 125 C, high passives) (3, 9.2, 6.4). Missed at ss_hot
   (0, 2.0, 1.7), ss_cold (2, 13.8, 17.1), (ss, 1.7 V, -40 C, low passives)
   (0, 1.2, 1.0), (ff, 1.9 V, -40 C, high passives) (2, 15.6, 19.9), and both coil
   corners, (3, 22.2, 28.2) and (0, -0.9, -1.4). RC's largest step read 0.256 to
   0.314 dB at four points, over the plan's 0.25 dB, so it was not kept.
2. As 1, with a 0.27 pF I-side shunt, a bank of 63 and 127 fF, RC legs at 0.8 of their
   conductance and an RC base of l = 0.68. ss_hot (0, 3.1, 2.9) and ff_cold
   (0, 3.1, 4.2) met, but tt moved to (1, 15.5, 21.8) and ss_cold to (3, 14.1, 18.6),
   so the other points were not run.
3. As 1, with the RC legs and base of 2 (the design, commit 2a7375d). Met at ff_cold
   (0, 2.3, 2.7), (ss, 1.7 V, 125 C, high passives) (3, 9.8, 7.9), (ff, 1.7 V, 125 C,
   low passives) (0, 3.8, 4.8) and (ff, 1.9 V, -40 C, high passives) (3, 8.9, 8.6).
   Missed at tt (1, 10.0, 13.8), ss_hot (0, 2.2, 1.6), ss_cold (2, 14.8, 19.5),
   (ss, 1.7 V, -40 C, low passives) (0, 1.4, 1.0), (ff, 1.7 V, 125 C, high passives)
   (3, 12.0, 13.5), and both coil corners, (3, 23.7, 33.1) and (0, -0.8, -2.0). RC's
   largest step reads 0.265 dB at the high coil corner.

Trial netlists (the qaf_trim harness on the schematic array, copies of commit c0e516b)
also kept RC's legs on the I output. There RC turned the angle by 3 to 5 deg, the two
trims formed a loop of gain 0.65 at (ff, 1.7 V, 125 C, high passives), and no joint
null lay within the codes there, so RC's legs moved to the coil's input.

Across attempt 3 the RC null runs from code 1.0 to 19.5 over the locked corners and
crossings and follows the RS1 null, which runs from 1.4 to 14.8. At about 0.15 dB a code
that is some 2.8 dB, against about 1.7 dB within two codes of RC's ends, and the coil
corners add as much again. The gain null therefore needs a coarse range of its own
(two bits of about 0.6 dB on the I side, decided in the first pass with I-only against
Q-only), or a phase trim whose gain effect is cancelled. The phase null needs the first
pass at a lower RS1 code, or an RS1 whose upper codes step as far as its lower ones.

Commit e952f6a brought the element-match changes of the gm cells and the bias to the same
QAF, and the reach bench then read tt (0, 15.5, 25.3), ss_hot (0, 2.8, 4.6) and ss_cold
(2, 10.2, 14.3) (``signoff sim benches/blocks/blocks.toml reach``, commit e952f6a). The
next attempts ran on trial netlists: copies of that QAF in the reach bench's small-signal
session of the whole shifter (extracted array, no mismatch), at tt unless named, with the
tables at RC 8 and coarse code 2.

4. A leg from lc to vss beside every RS1 leg, switched by the same rs1_t line at vss.
   With each leg's conductance equal to its RS1 leg's, the gain moved 1.57 dB over RS1's
   codes instead of 4.16 dB, and with twice that conductance 0.42 dB. RS1's span fell
   from 9.5 deg to 7.7 and 5.5 deg, though, its top steps to 0.12 deg, and the off
   switches' capacitance on lc turned code 0 by +3.0 and +5.8 deg, which the codes then
   gave back. A shunt on lc lowers the I gain but, at these sizes, also takes back RS1's
   lag, so the coarse step, which cannot exceed RS1's rise above the first pass's code,
   would have shrunk with it.
5. Legs beside RS2 on the same lines, which raise the Q gain and turn the angle the same
   way as RS1. Alone, with legs from 380 to 47 ohm, they moved the gain by +0.85 dB and
   the angle by +4.0 deg, in steps falling from 0.53 to 0.12 deg, and their off switches
   on the capacitor branch turned code 0 by -7 deg. RS1's legs at a third of their
   conductance gave -2.2 dB for +4.5 deg. At 0.21 dB a degree against RS1's 0.49, RS2
   would need 2.3 times RS1's angle to cancel its gain, and the two together still lost
   1.34 dB over 8.5 deg.
6. The phase trim as a binary MIM bank on the I output (36 fF a code), RS1 fixed at
   42 ohm, a coarse bank of about seven bank codes decided at RS1 code 4, and RC's legs
   from 838 to 97 ohm with their switches (1.3 to 1.6 times the conductance of attempt
   3's). The angle moved in nearly equal steps of 0.8 to 1.3 deg, but the bank lowered
   the I gain by 1.26 dB over its codes (0.08 dB a code), so RC's null still followed: tt (1, 6.7, 10.1) and ss_cold (1, 9.4, 5.4) met, ss_hot (0, 9.4, 14.3)
   missed, and RC's top leg took 0.26 dB at its step at ss_hot.
7. As 6, with 32 fF a code, RS1 at 46 ohm, legs beside RS1 on the rs1_t and cp_t lines
   that give back the banks' gain, and RC's top leg 5% weaker (commit ca5c861, reach
   bench at all eleven points). Met at ten points, with tt (1, 8.6, 8.0), ss_hot
   (0, 10.4, 10.9), ss_cold (2, 5.3, 3.6) and ff_cold (0, 9.2, 10.5). Missed at (ss, 1.7 V, 125 C, high passives) (2, 6.9, 1.8). RC's
   largest step through the null read 0.258, 0.252 and 0.266 dB at ff_cold, (ss, 1.7 V,
   -40 C, low passives) and the high coil corner, over the 0.25 dB budget.
8. As 7, with RC's legs at 0.92 of their conductance and the I-side load from 69 to
   71 ohm (commit 6c5776e, the design). Met at all eleven points, the nearest at RC
   12.92 at (ff, 1.7 V, 125 C, low passives). RC's largest step through the null reads
   0.156 to 0.245 dB and RS1's 1.02 to 1.40 deg.

b0 commutator turned its path
-----------------------------

- Symptom: 2.36 deg and 0.17 dB (I), 0.54 deg and 0.28 dB (Q) between the two b0 states
  at tt. The gm gate voltage moved by the same amount while the gate-to-output transfer
  was an exact half.
- Cause: every gm drain follows its x node through a triode switch, so each gate saw a
  Miller load through Cgd that depended on which x node each drain fed.
- Fix: a 13.4 fF MIM capacitor from each gm gate to the opposite drain of its cell. The
  worst split is now 0.24 deg and 0.07 dB (vga_b0 at ss_cold).

Steering feeds' resistance took most of the DNL budget
------------------------------------------------------

- Symptom: the first drawn array, with 1.2 um met2 feeds, gave dnl 0.187 and carry
  -0.180 LSB once its feeds' resistance was put into the schematic, while the
  capacitance-only extraction read 0.015.
- Cause: about 15 ohm a half from the end to the centre gave the far MSB units 4.7%
  less current.
- Fix: the feeds are stacked met2, met3 and met4 tracks strapped between units and
  crossing on met5, 4.3 to 5.5 ohm from the centre tap.

Drawn output wiring cost 1.1 dB of gain
---------------------------------------

- Symptom: with the extracted array the shifter's lowest gain at ss_hot fell to
  -6.11 dB against the -6 dB row. The outputs carried 108 and 131 fF of wiring, with
  25 fF between out_p and out_n, against 30 fF booked in the schematic.
- Cause: both output buses ran side by side on met2 over the gate lines.
- Fix: one output bus runs on met4 over the unit row and the other on met3 below it,
  swapping at the centre, and the gb gates run on poly under the buses. The effective
  differential load fell from 137 to 67 fF a side. The new QAF's coupling capacitors
  cost another 0.5 dB, so the load legs went from 400 to 490 ohm, which gives -5.05 dB
  at ss_hot with 360 mV of steering margin left at the worst crossing.

Magic's latch-up rule on the drawn array
----------------------------------------

- Symptom: 289 errors of N-diffusion farther than 15 um from a P-tap.
- Cause: the array's only substrate taps were at its ends and its centre.
- Fix: a contacted tap row along the array and a tap under every driver.

``m`` is ignored on kit resistors
---------------------------------

- Symptom: the first QAF was 34 deg and 5 dB off its design.
- Cause: ``m=`` on a res_high_po instance has no effect with the kit's combined models.
  One instance with m=3 read the same resistance as m=1.
- Fix: parallel resistors are separate instances in every cell.

Buffer below its gain with twice its planned input capacitance
---------------------------------------------------------------

- Symptom: the first buffer gave +1.4 dB at tt and -0.7 dB at ss_hot, against +3 and
  +1.5 dB planned, and loaded out_p/out_n with 129 fF a side against about 60 fF. The
  whole shifter then read -6.74 dB at ss_hot against the -6 dB row.
- Cause: at the density that vbuf set (about 52 uA/um at the buffer's drain voltage),
  4 mA a side runs at a gm/Id near 7, so the gm for +3 dB needs a gate of about 115 fF.
  Gain, current and input capacitance of the plan cannot all be met at L = 0.15 um in
  this kit. A cascode did not lower the input capacitance (112 fF).
- Fix: the power row leaves room, so vbuf now carries 60 uA/um and the pair has 92
  fingers of 1 um. The buf block bench reads 13.0 mA, +3.5 dB and 159 fF at tt, and
  +1.4 dB at ss_hot. The larger input capacitance is booked on the VGA output.

Detector slope far under 30 mV/dB
---------------------------------

- Symptom: in the det_slope block bench the held level moved by 10.5 mV/dB at tt and
  7.2 mV/dB at ss_hot, it settled only after 19.5 of the 24 ns hold, and it compressed
  at the phase step's drive.
- Cause: the rectifier drew its peak current through the 3.3 kohm second-stage load and
  the stages had no tail, so they compressed. A peak detector on one side needs about
  300 mV, and the 6 dB drive spread with about 9 dB of gain spread over the corners is
  far wider than its linear window.
- Fix: three tail-biased stages and a rectifier that takes the full swing of each side
  (a clamp diode holds the top of each coupled drain, a second diode pulls the level
  down to the bottom), with a resistor tail on the first stage that lowers its current
  where the gain would rise. The bench now reads 30.2 to 37.4 mV/dB at both code pairs'
  drive at the four corners. The held level falls as the drive rises, so the
  comparator takes vb on its positive input.

Ripple on the held level
------------------------

- Symptom: 8 mV peak to peak on va with an 80 uA pull-up on the rectifier.
- Cause: the hold edge falls at any phase of the tone.
- Fix: a 2 kohm filter ahead of the hold switches.

Detector too slow for a one-clock hold
--------------------------------------

- Symptom: the held level still moved 5 to 6 ns before the end of a 24 ns hold.
- Cause: the rectifier's output resistance (about 3.4 kohm) with 1 to 1.4 pF of hold
  and comparator input.
- Fix: each hold takes two 40 MHz clocks (48 ns) with its settling, as the calibration's
  ten clocks a decision allow. The detector settles in 35.6 to 42.1 ns.

No decision at ss_cold after the comparator's kick
--------------------------------------------------

- Symptom: cmp_out stayed low with 18 mV across its inputs.
- Cause: the comparator's kick lifted both 0.3 pF hold capacitors by 0.15 to 0.18 V, out
  of its PMOS pair's input range.
- Fix: 0.8 pF hold capacitors.

Low-threshold comparator pair (tried and dropped)
-------------------------------------------------

- Symptom: a pfet_01v8_lvt pair of 256/0.35 um gave 3.97 mV of offset at one sigma over
  eight samples at 0.6 V.
- Cause: the low-threshold device's mismatch at that area.
- Fix: the pfet_01v8 pair of 576/0.15 um stays (0.93 mV at tt, 0.94 mV at ss_cold), and
  the detector's levels are kept inside its range.

Steering supply sagged while the states stepped
-----------------------------------------------

- Symptom: with the drawn array the function bench found 24 to 31 states at the corners
  and its comparator stuck, while the .ac phase bench met every row. The x nodes fell
  from 0.41 V to 0.07 V over the 32 states, which took the gm cells into triode.
- Cause: vsteer also supplies the segment drivers, and a path that changes sign draws
  about 1.3 pC from it. One replica unit at 65 uA could not put that back every 6 ns,
  and the drawn gate lines added 35 to 50 fF each.
- Fix: eight replica units at the unit current (520 uA) and a 10 pF decap on vsteer.
  The x nodes then hold, and the bench finds 32 states at every corner.

Phase decision pair sized on the wrong quantity
-----------------------------------------------

- Symptom: at ss_cold the phase pair chosen at 0.47 deg of I/Q angle gave levels only
  0.002 dB apart, and its decisions were noise.
- Cause: the pair was sized by the I/Q angle solved from the I-only and Q-only codes,
  while the decision sees the I+Q against I-Q levels at the phase step's weights, whose
  null lies up to 1 deg away at that corner.
- Fix: the pair is sized by the quadrature error that its own levels show, and may step
  either trim, so a phase trim at a code limit still has settings on both sides.

Phase pair's held levels above the comparator's range cold
----------------------------------------------------------

- Symptom: at ss_cold both phase decisions read low, with 11 mV between the held levels
  at 0.80 to 0.81 V.
- Cause: at weight 21 the I+Q drive is a little under the I-only drive, so the held
  level sits higher, at the top of the PMOS pair's input range at ss, 1.7 V and -40 C.
  At weight 27 the detector compressed and its slope fell to 25 mV/dB.
- Fix: the phase step runs at weight 23. The held levels at ss_cold are 0.70 to 0.74 V,
  the slope is 30.4 mV/dB or more at every corner, and all decisions are right.

Detector bench's decision could pass on a stuck comparator
----------------------------------------------------------

- Symptom: in the det_slope block bench the comparator's output was already high from
  power-up before its one compare, which expected high, so the figure cmp_right would
  have read 1 for a comparator that never fired.
- Cause: a single compare whose expected value matched the state the SR latch woke in.
- Fix: after the first compare the last code's holds are taken again in swapped order,
  and a second compare must decide the other way. cmp_right is 1 only when both are
  right.

Function decision that could not switch
---------------------------------------

- Symptom: at tt the first decision of the phase pair expected the level that the
  previous decision had left.
- Cause: each pair's order was fixed.
- Fix: the order of each pair is chosen so that every decision differs from the one
  before it.

Comparator trip point followed the previous decision
----------------------------------------------------

- Symptom: an input 0.2 mV above the measured trip point decided low.
- Cause: the SR latch's gates loaded the two latch nodes unequally, and which side was
  heavier depended on the state that the latch held.
- Fix: equal inverters buffer both latch nodes ahead of a NOR SR latch. The nominal
  offset fell from 0.44 mV to about zero.

gm cells at 2.8 mA instead of 4 mA a path
-----------------------------------------

- Symptom: the first bias gave 2.77 mA in the gm cells of one path.
- Cause: the vcm diode sat at Vds = 0.76 V while the gm drains sit near 0.35 V, and an
  L = 0.15 um device changes its current strongly with Vds.
- Fix: vcm now comes from a replica stack (gm fingers, a switch and a steering device,
  its top drain tied to vcm), which gives 4.05 mA. This closes a local loop at the vcm
  decoupling capacitor, so the vga block bench ramps the supply from 0 V and checks
  that vcm and vsteer reach their operating point at every corner.

vsteer too close to vdd with the 2/0.5 um unit
----------------------------------------------

- Symptom: the unit of the first estimate needs about 1.09 V of Vgs at 65 uA with body
  effect, which puts vsteer near 1.5 V at tt and higher at ss_cold.
- Cause: the unit current is set by the gm stage, not by the unit's size, so a long
  unit runs at a high overdrive.
- Fix: a 2/0.25 um unit. It runs in strong inversion at gm/Id near 7 and still reaches
  0.050 LSB of current mismatch in the kit's own draws (0.045 to 0.056 LSB over six
  seeded samples of the unit_sigma bench).

Output node above its capacitance budget
----------------------------------------

- Symptom: the first steering array put 322 fF on each output node.
- Cause: every steering drain was booked as its own contacted strip.
- Fix: drains and sources are shared in pairs, as the layout will draw them, which gave
  284 fF. Wider gm switches later raised it to 292 fF at tt against about 280 fF.

VGA gain about 1 dB under its budget (open)
-------------------------------------------

- Symptom: gate to output at a path weight near 27.6 gives about 5 dB at tt against 6 dB planned,
  and the phase spread over the codes of one sign is 0.78 to 0.80 deg at tt and up to
  1.21 deg at ff_hot_lowv against 0.8 deg.
- Cause: about 20% of the gm current is lost between the gm drains and the x node,
  whose impedance is about 59 ohm (31 units at gm/Id near 7). Widening the switches
  twice gained only 0.2 dB.
- Fix: not done yet.

Comparator did not decide at the detector's level
-------------------------------------------------

- Symptom: in the function bench the comparator output stayed high for all four
  decisions. Its offset bench, moved from 0.75 V to 0.55 V of input common mode, found
  no discharge of the preamplifier at all.
- Cause: the detector holds va and vb at 0.44 to 0.56 V, where the NMOS input pair of
  the first comparator is barely on.
- Fix: a StrongARM with a PMOS pair and PMOS tail, with the clock inverted inside the
  cell. It decides from 0.3 to 0.8 V at tt, ss_hot, ss_cold and ff_cold (block benches
  cmp_offset and cmp_range).

PMOS pair at L = 1 um carried no current cold
---------------------------------------------

- Symptom: at 0.8 V of common mode and ss_cold the pair's replica carried 0.07 uA.
- Cause: pfet_01v8 at L = 1 um, ss and -40 C has a threshold of 1.14 V against 0.85 V at
  L = 0.15 um.
- Fix: L = 0.15 um. The offset then rose to 2.7 to 2.9 mV at one sigma with W = 96 um,
  so the pair went to W = 576 um and the latch and reset switches were widened, and the
  tail now turns on two inverter delays after the reset switches open. Eight seeded
  samples at tt give 0.93 to 0.96 mV at one sigma, close to the 1 mV budget.

Comparator tail drifted into the held levels
--------------------------------------------

- Symptom: with the comparator on va and vb the held levels drooped by 3.5 mV at tt and
  moved apart.
- Cause: the tail floated during reset and coupled through the pair into the hold
  capacitors.
- Fix: the tail is pulled to vss during reset, and the droop fell back to about zero.
  The pair's gate still kicks both inputs up together by about 0.33 V during each
  evaluation, which returns after reset. The offset over eight samples is the same
  with floating inputs, but the kick is a watch item for the calibration.

Phase decision pair read the QAF, not the applied imbalance
-----------------------------------------------------------

- Symptom: at ss_hot and ff_cold both decisions of the phase pair came out opposite to
  their expected values, while the gain pair was right.
- Cause: the pair compared I + Q' with I - Q' for a Q' skewed 4.2 deg, with the phase
  trim at code 0. At ss_hot the QAF's angle stays near 94 deg even at code 0, more than
  the skew, so the applied imbalance was not the one the bench assumed.
- Fix: the skew is now 17.5 deg (25 I + 19 Q against 13 I - 19 Q) with the trims at mid
  code. The expected decision then holds for any I/Q angle from 72 to 108 deg.

Comparator output read before it had decided
--------------------------------------------

- Symptom: at ss_cold the function bench read the previous decision for three of the
  four compares and a mid-rail level for the fourth.
- Cause: the bench read the output 3 ns after the clock edge and let the clock fall
  after 4 ns, while the comparator needs 5 to 10 ns at ss_cold.
- Fix: each compare takes one 40 MHz clock, high for 12.5 ns, and the output is read
  from the SR latch 20 ns after the rising edge.

First decision after the detector wakes is wrong
------------------------------------------------

- Symptom: once the function bench read the comparator just before each clock edge as
  well as after it, the first decision at tt and ss_hot had only matched the level
  that the comparator woke up with. A priming compare ahead of it, 6 ns after det_en
  rose, decided the wrong way at both corners, while the same compare later in the
  run was right.
- Cause: the detector's gain stages are AC-coupled through about 37 kohm and 128 fF,
  so after det_en their bias takes several nanoseconds to settle and the first held
  level is off.
- Fix: the bench now waits two 40 MHz clocks (50 ns) after det_en, and with that the
  priming compare and all four counted decisions switch the right way at tt and
  ss_hot. The calibration sequencer must wait at least as long before its first hold.
  Every decision must now show a transition, so a comparator that never fires cannot
  pass.

Icarus read valid codes as unknown
----------------------------------

- Symptom: the model gave NaN for valid codes.
- Cause: Icarus's ``$isunknown`` reads an all-ones vector of 40 bits as unknown.
- Fix: the model tests a reduction XOR against X instead.

Icarus mangled the parameter file's records
-------------------------------------------

- Symptom: ``qaf_rs1`` was read as ``qaf_``, a ``case`` over strings failed, and vvp
  crashed.
- Cause: Icarus reads ``"\r"`` as the letter r, fails on ``case`` over strings and
  crashes on a ``return`` inside a ``case``.
- Fix: the model compares numeric character codes and uses if/else chains.

Outputs unknown until the first clock
-------------------------------------

- Symptom: in the model's testbenches the outputs stayed X until the first clock, and
  the model counted a fault.
- Cause: ``rst_n = 0`` at time 0 ran before the flops waited on their edge.
- Fix: the testbenches assert reset after ``#0``, and no line is set before it, so an
  output that reset misses still shows X.

A held level sampled after the codes changed
--------------------------------------------

- Symptom: a first testbench of the sequencer sampled every held level from the codes
  of the next step, and the tone check failed.
- Cause: the codes and the holds are registered on the same edge, and an event on the
  falling hold ran after the code registers had updated.
- Fix: the model keeps the level of the time step before the edge, because registered
  lines arrive one after another within a time step. The holds now also close on the
  falling edge, half a clock before the codes change.

Detector deck too slow for the calibration record
-------------------------------------------------

- Symptom: the model's detector deck took 71 s of CPU for twelve holds at a 10 ps step,
  which the 400 runs of the calibration record could not afford.
- Cause: too many holds at too fine a step.
- Fix: the same five drives on both holds, a 20 ps step and 50 ns of droop, 26 s. The
  levels moved by 1.5 mV at most, and the difference of the two holds by 0.01 mV.

Comparator deck found no decision away from 0.6 V
-------------------------------------------------

- Symptom: the comparator deck's decision-time measures fell out of their interval at
  ss_cold and ss_hot.
- Cause: the deck read the decision 6 ns after the edge, but at the held levels' common
  mode the comparator takes 8.4 ns (0.77 V, ss_cold) and 5.9 ns (1.16 V, ss_hot).
- Fix: the decision run lasts the one clock that the logic gives it. At the crossing
  (ss, 1.7 V, -40 C, low passives) the comparator still does not decide, which is the
  open item crossing_det_decision.

Detector settling read wrongly at ss_cold
-----------------------------------------

- Symptom: a three-point fit of the held level's settling reported only 0.46 of the step
  covered in a hold at ss_cold.
- Cause: at ss_cold the approach is slower than one exponential and does not finish in
  the hold.
- Fix: the time constant is the 1/e crossing (20.6 ns at ss_cold), and the tables hold
  final levels found back through the model's own settling, so the model ends each hold
  where the transistors do.

Logic restarted by a second analysis
------------------------------------

- Symptom: with the code lines from the logic in d_cosim, the function bench found 2
  states and 4 wrong decisions at tt, and the log said ``mismatched XSPICE/co-simulator
  input counts``, while the run ended normally.
- Cause: the deck ran ``op`` before ``tran``. The second analysis restarts d_cosim, and
  Icarus cannot start again in the same process, so every code line sat low. The bench
  only looked for lines with "error".
- Fix: one analysis only, the replica's saturation voltage saved during the transient,
  and any warning from the logic voids the run.

Operating point without current in the arrays
---------------------------------------------

- Symptom: 30 states, state 0 at -27.8 dB, and power rising from 17 to 38 mW over
  80 ns.
- Cause: d_cosim holds its outputs at 0 until after the operating point, so every line
  started high and the solver found a state with the x nodes at 0 V.
- Fix: the wrapper gives each line relative to its reset level (state 0), and lines that
  are low after reset are bridged inverted, so the operating point sees state 0's codes.

Logic made the transient slower
-------------------------------

- Symptom: the function transient took about 40% longer with d_cosim in it.
- Cause: XSPICE devices lower trtol from 7 to 1 for the whole circuit.
- Fix: ``set xtrtol=7``, with the 20 ps step limit kept.

Old Icarus first on PATH in CI
------------------------------

- Symptom: CI with the distribution's directories first on PATH stopped in the unit
  tests with ``break statements not supported``.
- Cause: /usr/bin holds Icarus 12, which lacks statements the model uses, while ngspice's
  d_cosim loads the runtime of Icarus 13.
- Fix: ``.ci/run`` puts the first Icarus of version 13 or newer on PATH ahead of the
  rest, and stops if there is none.

Comparator without a decision at ss_cold under mismatch
-------------------------------------------------------

- Symptom: in CI, the model bench at ss_cold, mismatch sample 3, stopped with no figure.
  The comparator deck's bisection ended at its 8 mV limit and the decision-time run
  found no transition. The calibration record found the same at 49 of 100 ss_cold
  samples, and the function bench read a tie on its gain pair at ss_cold.
- Cause: two faults added up. The detector's tails mirror vdet from a single 1 um
  device in vmps_bias. Between seeded samples 1 and 3 at ss_cold, vdet differed by
  17 mV and stage 2's current by 18% (operating points of the model's detector deck);
  at sample 3 stage 2 sat at the edge of triode and the comparator's common mode rose
  to 0.91 V. And two nfet_01v8 diode drops put even the
  nominal held levels at 0.71 to 0.74 V at ss_cold, while the comparator's PMOS pair
  decides within its clock only under about 0.8 V there (0.82 V already failed at
  sample 15 of 16 seeded samples, 0.78 V took 8.7 ns).
- Attempts, on the model bench's detector deck of seeded ss_cold samples: a reference of
  two 5 um fingers lowered vdet by 55 mV through the narrow-width threshold, which
  starved the tails and left the levels at 0.95 V (four samples); ten 1 um fingers at
  the old current density held the comparator's common mode at 0.70 to 0.87 V, and the
  model bench found no decision at 2 of 16 samples; the same with low-threshold
  rectifier diodes and 130 uA of reference put it at 0.50 to 0.71 V (16 samples).
- Fix: vdet's reference is ten 1 um fingers at 130 uA, and the four rectifier diodes are
  nfet_01v8_lvt. The block bench det_slope then reads 33 to 45 mV/dB at the four
  corners with held levels of 0.50 to 1.01 V. The model bench at ss_cold (four samples)
  finds the comparator at 0.54 to 0.68 V of common mode, deciding in 5.3 to 6.3 ns, and
  over the 100 ss_cold samples of the calibration record on commit 1cd0186 at 0.48 to
  0.75 V, deciding in 5.2 to 7.8 ns, with a figure from every run. At the crossing (ss,
  1.7 V, -40 C, low passives) the levels fell from 0.93 to 1.01 V to 0.82 to 0.87 V,
  still above the comparator's range there, so crossing_det_decision stays open
  (``doc/crossings.rst``).

Shifter sessions slow at ff_cold
--------------------------------

- Symptom: the model bench took about six minutes a sample at ff_cold in CI, against
  under two at the other corners, and the planted model fault took 13 minutes.
- Cause: each .ac run solves a new operating point, and at ff_cold both dynamic and true
  gmin stepping failed for 54 of the 64 points before source stepping found them.
- Fix: the shifter's sessions start with ``.option gminsteps=0``, so ngspice goes to
  source stepping at once. The ff_cold session of sample 1 took 74 s against 350 s, and
  its records agree with the earlier run's within 0.05%. The crossings run on commit
  1cd0186 reads the largest steps at (ss, 1.7 V, 125 C, high passives) as 1.44 deg for
  RS1 and 0.173 dB for RC, where the run on commit f1c35c6 read 2.59 deg and 0.227 dB.
  The option is not the cause: the qaf_trim bench there with gmin stepping back on gives
  the same 32 code lines and 1.437 deg. What moved those two steps on f1c35c6 was not
  found; the other figures of the qaf_trim and vga_b0 benches at the crossings moved by
  0.001 or less.

Crossings outside the locked corners (open)
-------------------------------------------

Three rows of ``benches/crossings/crossings.toml`` stay missed after three recorded
attempts each. The attempts below were run on copies of commit 15fdf40 with one change
each, with ``signoff sim benches/crossings/crossings.toml BENCH --corner CORNER
--samples 0`` (and ``benches/blocks/blocks.toml`` for the locked corners), and none of
them is in the design.

- det_decision at (ss, 1.7 V, -40 C, low passives). The shifter's drive there is
  61 mV a side against 102 mV at ss_cold, so the held levels sit higher.

  1. Low-threshold rectifier diodes and the ten-finger vdet reference (in the design):
     0.82 to 0.87 V, no decision.
  2. vdet's reference at 150 uA instead of 130 uA: 0.85 to 0.90 V, no decision, so more
     tail current raised the levels there rather than lowering them.
  3. Stage 1 loads of about 700 ohm (l = 12 instead of 8.5): 0.73 to 0.77 V, the
     comparator decides, 41 mV/dB. At the locked ss_cold corner, though, the pair
     slope falls to 29.2 mV/dB, under the plan's 30 mV/dB, so it was not taken.

- b0_gain_q at (ss, 1.7 V, 125 C, high passives), best figure 0.109 dB against 0.1 dB.

  1. The 13.4 fF neutralisation of the gm cells (in the design): 0.109 dB.
  2. 14.6 fF: 0.132 dB.
  3. 12.0 fF: 0.081 dB there, but the I path's b0 gain error rises to 0.114 dB at
     (ff, 1.7 V, 125 C, low passives), so the miss only moves.

- rs1_reach at (ff, 1.7 V, 125 C, high passives), best figure in the design -0.91 deg.

  1. RS1's base raised and its legs shortened by 0.77, under "Trims coupled through each
     other end at their limits": the direct search then ended at the codes' ends at
     ss_hot and ss_cold, and it was taken back.
  2. RS1's legs at 0.9 of their length: -0.82 deg.
  3. RS1's legs at 0.8 of their length: -0.72 deg. The margin moves by about 0.1 deg
     for each 10% of leg conductance, so the legs alone cannot bring the null inside;
     the phase trim needs a wider base range, which is the open trim_centre item.

b0 neutralisation followed the passive corner
---------------------------------------------

- Symptom: the Q path's two b0 states differed by 0.109 dB from an exact half at
  (ss, 1.7 V, 125 C, high passives), against 0.1 dB. Three attempts on the size of the
  13.4 fF MIM neutralisation only moved the miss to the I path at another crossing.
- Cause: the MIM capacitor follows the passive corner (+/-11.5%), while the gm device's
  Cgd (14.3 to 15.4 fF) follows the MOS corner and its bias.
- First fix, taken back: nfet_01v8 dummies of the gm cell's finger on every gm drain,
  gated from the opposite input with the source tied to the gate. At 52 um they held the
  b0 states within 0.34 deg and 0.097 dB at the four locked corners and five crossings
  (vga_b0, commit f662dc5), but the shifter's gain at ss_hot fell from -4.62 to -7.20 dB
  (phase bench, merged design of commit f0512b3). The dummy's drain sits at the gm
  drain, about 0.4 V under its gate, so the drain acts as its source and the dummy
  conducts from the gate bias into the gm drain once the threshold falls when hot.
- Fix: the dummy is turned round, with its gate on the gm drain and both diffusions on the
  opposite input. Its gate then sits 0.4 V under its diffusions, so it stays accumulated
  and carries no current, and its two overlaps track the gm device's Cgd. With the
  present QAF we tried 26, 20 and 32 um (vga_b0 at the nine points): 26 um left the
  I path at 0.08 to 0.098 dB everywhere, 20 um at 0.12 to 0.145 dB, and 32 um, which we
  keep, holds both paths within 0.33 deg and 0.061 dB. The MIM neutralisation on the
  present QAF read 0.100 dB at ss_cold and 0.104 dB at (ff, 1.7 V, 125 C, low passives).
  The accumulated dummies cost 0.6 dB of VGA gain at ss_hot against the MIMs (vga bench,
  g31), and the shifter's lowest gain at ss_hot reads -5.28 dB (phase bench).

Elements of an array did not match
----------------------------------

- Symptom: over six mismatch samples at tt the gain of state 0 spread by 0.47 dB and its
  insertion phase by 0.87 deg (one sigma, phase bench ``--samples 6`` on commit f662dc5),
  which the I/Q calibration does not touch.
- Cause: every gm cell of both paths takes its bias from one vcm replica of three 2 um
  fingers, so the replica's threshold draw moves all of them together. The buffer's
  reference was a single 1 um finger for its 92, and the reference mirror a 4/1 um pair.
- Fix: the replica has 54 fingers at the gm cells' density (900 uA), the buffer's
  reference 16 fingers (960 uA), the input mirror 16/4 um and the PMOS reference 96 um at
  80 uA. A first step (27 replica fingers, 8 buffer fingers, PMOS reference unchanged)
  gave 0.29 dB and 0.54 deg. The final sizes give 0.16 dB and 0.35 deg over the same six
  samples (phase bench ``--samples 6`` at tt, uncommitted cells on commit f662dc5), for
  1.8 mA more from the supply: the idle power at tt reads 41.9 mW (block bench powerup,
  commit ab3766f). With the present QAF and gm cells the CI run of commit c50ede9 reads
  0.18 dB and 0.27 deg, and 42.16 mW at tt in the function bench.

PMOS comparator out of its input range cold
-------------------------------------------

- Symptom: at (ss, 1.7 V, -40 C, low passives) the comparator barely decided on the
  schematic array and not at all on the extracted one. The latch resolved 12.0 ns after
  the edge, with the clock falling at 12.54 ns.
- Cause: the held levels sat two low-threshold drops above vss (0.77 to 0.87 V there),
  and they rise when cold, while the PMOS pair's input ceiling falls when cold and at
  1.7 V. The 576/0.15 um pair also lifted both floating 0.8 pF holds by 0.128 V as the
  tail turned on, which left 0.77 V of gate-source voltage against a threshold near 0.85 V. Over the
  four locked corners the held levels spanned 0.50 to 1.01 V, wider than the range of
  either kind of input pair at ss_cold.
- Fix: an NMOS-input StrongARM (nfet_01v8, 64/0.3 um), whose threshold rises cold as the
  detector's diode drops do, and a rectifier whose clamps return to a base one
  low-threshold drop above vss, so the held levels sit well above the pair's threshold
  at every corner and its kick no longer takes the pair out of range. At (ss, 1.7 V,
  -40 C, low passives) on the extracted array the held levels sit at 1.42 to 1.47 V and
  both compares of det_slope switch the right way, and the comparator decides 2 mV in
  0.90 ns there on the floating holds (det_slope and cmp_decision of the crossings,
  commit fc28e3c). The figures are in the architecture notes.

Rectifier base: attempts on the way
-----------------------------------

Each attempt was run with the block bench det_slope on an uncommitted variant of the
cells between commits 2afd78f and 1018742, with the NMOS comparator in place.

- A low-threshold diode of 32 um under the clamps, with the 12/0.5 um pull-up: 1.33 to
  1.36 V at ss_cold and 31.5 mV/dB, but 1.51 to 1.54 V at (ss, 1.7 V, -40 C, low
  passives), where the pull-up left saturation under vdd and the slope fell to
  25.4 mV/dB.
- A 2.2 kohm base resistor: 1.04 to 1.07 V at (ss, 1.7 V, -40 C, low passives), inside
  the band where neither device of the hold switch conducts well at ss, 1.7 V and -40 C.
  The slope fell to 29.5 mV/dB there with 46.8 ns of settling, and a 2 mV difference
  held at 0.95 V reached the comparator as -18.6 mV.
- A 4.3 kohm base resistor with a 48/0.5 um pull-up: the reset's current lifted the base
  through the resistor and the levels recovered slowly (single-code slope -21 mV/dB at
  ss_cold, 18.9 mV/dB at tt), and hot the resistor put the levels at 1.54 V with
  4.1 mV/dB at (ff, 1.7 V, 125 C, high passives). With a 64 um diode across the
  resistor the ss_cold slope still read 13.2 mV/dB.
- A 64 um diode base with the body of all four rectifier diodes tied to their sources:
  1.46 to 1.49 V and 35.5 mV/dB at (ss, 1.7 V, -40 C, low passives), but 26.9 mV/dB at
  ss_cold. The body effect of the diode that pulls rect down adds to the slope, because
  its source follows the coupled drain's bottom.

The design keeps the 64 um diode base with the 48/0.5 um pull-up, and ties the body of
the two clamps to the base only. That took the ss_cold_lowres levels from 1.55 to 1.58 V
(25.6 mV/dB) to 1.50 to 1.54 V (33.8 mV/dB), with 30.8 mV/dB at ss_cold. The clamps must
be drawn in an isolated p-well.

Comparator kick on the floating holds (open)
--------------------------------------------

- Symptom: with the first NMOS pair (192/0.15 um) both floating holds fell by 150 to
  196 mV at tt before the latch committed, more than the 128 mV of the PMOS pair.
- Cause: the pair's channel forms and its source and drains fall from vdd as the tail
  turns on, and all of that charge comes from the holds. The channel charge grows with
  the held level. A 96/0.3 um pair still pulled 116 to 159 mV at ss_cold, and 64/0.3 um
  91 to 152 mV.
- Attempts, on uncommitted variants of the comparator with the comparator decision
  deck at ss_cold: two dummy transistors of 64/0.3 um whose channel the clock releases
  gave -44 to -85 mV and loaded each hold with about 0.2 pF while it tracked; a 50 fF
  capacitor from a clock edge on a small inverter took back only 26 mV because its edge
  was late; 0.1 pF on a strong inverter left +7 to -24 mV at ss_cold and -26 to +45 mV over
  the nine corners (block bench cmp_decision, commit eb5ceb7), but the
  mismatch of the two capacitors adds a differential kick, and the offset over eight
  samples at tt and 1.2 V rose to 1.31 mV at one sigma (block bench cmp_offset, commit
  eb5ceb7).
- Present design: a 64/0.3 um pair with no neutralisation, 0.71 mV of offset at one
  sigma over eight samples at tt (cmp_offset, commit fc28e3c). The NMOS pair keeps more
  than 0.3 V of overdrive under the common kick at every corner, and the swapped order
  of the calibration's compares cancels a kick that differs between the two inputs, as
  it cancels the offset. On commit 6ab95fe cmp_decision reads a common kick of
  -117.8 mV and a differential kick of -0.34 mV at tt. Over four seeded samples at tt
  it finds the smallest difference that decides both signs in time at 0.05, 1.32 and
  1.42 mV, and in sample 3 a difference of +2 mV decides the wrong way at every held
  level.

We aimed at a common kick of 10 mV and a differential kick of 0.2 mV at most, with the
decision rows and the offset row kept. Each attempt below was committed and run with
cmp_decision without mismatch.

- Attempt 1 (commit b37db00): the pair conducts whenever ``en`` is high, with 4/16 um
  devices each on its own source switch and ``en`` taken from det_en, so that no channel
  forms at the clock edge and no tail is shared between the holds. At tt the common
  kick read -24.6 to -26.2 mV and the differential kick +4.70 to +4.76 mV, with the sign
  of the held difference, and the decisions took 6.0 to 6.2 ns. The narrow devices
  carry the latch's current, so the latch is starved, the drains fall below the
  overdrive before it commits, and the charge that the devices take on in triode comes
  from the holds.
- Attempt 2 (commit a69f10b): an nfet source follower of 64/4 um at 30 uA on each hold,
  a PMOS preamplifier (192/3 um pair, 15 kohm loads, gain near 5) and PMOS followers
  with 0.5 pF that lift its outputs to the StrongARM's 64/0.3 um pair, all biased while
  ``en`` is high. At tt the common kick read -6.8 to -7.1 mV and the differential kick
  +0.03 mV, but the holds read 1.21 to 1.32 mV for a difference of +2 mV, and every
  +2 mV compare decided the wrong way. A step on one hold reaches the other follower's
  source through the preamplifier's gate capacitance, and a follower whose gate floats
  pulls back with only part of its transconductance. It settled in about 12 ns, which
  is close to the time from hold B closing to the compare.
- Attempt 3 (commit 0dc2e3e): the followers at 120 uA (128/2 um, sinks of 96/8 um).
  Results below, from cmp_decision at the nine corners.

==================  ===============  ================  ======================  ====================
Corner              Held levels (V)  Common kick (mV)  Differential kick (mV)  +2 mV compares right
==================  ===============  ================  ======================  ====================
tt                  1.20-1.23        -5.0 to -5.6      0.01                    4 of 5
ss_hot              1.52-1.54        -2.5 to -2.6      0.02 to 0.03            0 of 5
ss_cold             1.26-1.32        -1.3 to -2.0      0.00 to 0.01            1 of 5
ff_cold             1.11-1.15        -6.9 to -7.2      0.00 to 0.01            5 of 5
ss_cold_lowres      1.54-1.56        -2.1 to -2.2      0.00                    0 of 5
ss_hot_highres      1.39-1.44        -2.3 to -2.6      0.02                    0 of 5
ff_hot_lowv         1.18-1.22        -4.4 to -4.6      0.01 to 0.02            0 of 5
ff_hot_lowv_lowres  1.24-1.25        -5.7              0.02                    0 of 5
ff_cold_highres     1.60-1.63        -2.1 to -2.2      0.00                    0 of 5
==================  ===============  ================  ======================  ====================

Every -2 mV compare decided right, the margin to cmp_clk falling was at least 23.5 ns,
and at ff_cold the smallest difference that decides both signs in time was 0.34 mV. At
tt the one wrong compare read 0.45 mV on the holds for +2 mV, after the holds had
drifted by up to 10 mV over the first 200 ns. Each +2 mV compare follows a -2 mV one, and
every wrong decision kept the state that the compare before had left. The corners that fail hold within about 0.5 V
of vdd, where the nfet follower drops about as much as the PMOS pair's gate-source voltage
lifts the level again, and the preamplifier's tail is left with little headroom. The
offset bench cmp_offset at tt over eight samples printed trip points of -2.71 to
+0.39 mV, but in every sample its decision-time run found no rising ``out`` 0.2 mV past
the trip point after a low decision, so the offset row was not measured. That too
points at a memory of the previous decision. The bench saves only the holds and the
latch nodes, so neither cause was seen on the preamplifier's own nodes.

- Fix: not done yet. Commit 3f5e7d9 returns to the present design. Attempt 3 shows that
  a follower on each hold, with a fixed current and on while ``en`` is high, takes the
  kick off the holds at every corner. The next design keeps that and needs a
  preamplifier that keeps its headroom with the held level 0.1 V under vdd, a memory of
  the previous decision well under 0.2 mV at the input, and a follower bias that settles
  within a clock. The shared gate of the follower sinks in attempt 3 carried a large
  capacitance on a 30 uA diode.

Stale decisions read as ties
----------------------------

- Symptom: a StrongARM that does not fire leaves its SR latch in its last state, so the
  calibration could not tell a missing decision from a tie.
- Cause: the SR latch keeps its state through a clock without a decision.
- Fix: ``valid`` is the exclusive OR of the two latch nodes' inverters. Both nodes rest
  high during reset and fall together early in the evaluation, so ``valid`` rises only
  once the latch has resolved, and falls with every reset.

Held levels against vdd at ss_hot
---------------------------------

- Symptom: with the first cut of the rectifier base (commit 1018742) the block bench
  det_slope read 1.55 to 1.57 V and 17.1 mV/dB at ss_hot, and 1.66 to 1.71 V at (ff,
  1.9 V, -40 C, high passives).
- Cause: the detector's gain is lowest at ss_hot, so its held levels sit highest there,
  and the 138 uA pull-up had only 0.13 V left under vdd and left saturation.
- Attempts, with det_slope on uncommitted variants of commit 1018742: 69 uA with the
  1 pF coupling capacitors gave 35.5 mV/dB at ss_hot but 24.8 mV/dB at ss_cold, where
  the held level settled in 45.9 ns; 104 uA with 0.58 pF coupling capacitors gave
  30.3 mV/dB at ss_cold and 22.4 mV/dB at ss_hot; 86 uA from a mirror of half the
  density, for a lower saturation voltage, gave 30.1 mV/dB at ss_hot; 69 uA with
  0.58 pF gave 33.6 mV/dB at ss_hot and 29.8 mV/dB at ss_cold.
- Fix: 69 uA, 0.58 pF coupling capacitors, and hold pfets of 24 um, because at ss_cold
  the held levels sit near 1.15 V where the hold nfets are off. Figures in the
  architecture notes.

Detector slope under 30 mV/dB at ss_hot under mismatch (open)
-------------------------------------------------------------

- Symptom: over four seeded mismatch samples at ss_hot the block bench det_slope reads
  28.2 to 36.3 mV/dB at the single codes' drive and 30.6 to 38.0 mV/dB at the code
  pairs' (commit fc28e3c). Sample 3 misses the plan's 30 mV/dB with held levels of 1.46
  to 1.49 V, and sample 1 reads 30.2 mV/dB at 1.45 to 1.48 V.
- On commit 6ab95fe the shifter drives the detector with 38 mV a side at ss_hot against
  59 mV at tt and 73 mV at ss_cold, and the slope at ss_hot falls to 16.4 mV/dB with no
  mismatch (held levels 1.52 to 1.54 V). Over the four samples it reads 15.4 to
  20.1 mV/dB at the single codes' drive and 17.0 to 22.5 mV/dB at the code pairs', with
  the levels at 1.49 to 1.54 V. Every other corner and crossing holds 30 mV/dB, the
  lowest being ff_hot_lowv_lowres at 32.9 mV/dB (det_slope, commit 6ab95fe; the
  ff_cold_highres figure, 42.8 mV/dB, comes from make crossings on commit 65aa124, whose
  detector is the same).
- Cause: the detector's gain is lowest at ss_hot, so the held levels sit highest there,
  and a sample with less gain brings them close enough to vdd that the pull-up leaves
  saturation and the slope compresses. The drive itself spreads from 38 to 86 mV a side
  over the corners (ss_hot to ff_cold_highres), so a gain raised at every corner drives
  the third stage into compression where the drive is largest.
- Attempts, each run with det_slope at the four locked corners and the five crossings
  with no mismatch, and the first and third also over the four samples at ss_hot:

  * A pfet in triode (gate on vss) in series with poly as the load of the first two
    stages, and the rectifier pull-up and its mirror at a quarter of their current
    density (commit 66a3902). ss_hot read 49.3 mV/dB, and 48.4 to 50.6 mV/dB (single
    codes) and 47.9 to 50.6 mV/dB (pairs) over the samples at 1.22 to 1.34 V. The gain
    rose elsewhere too, and the third stage compressed at tt (31.6 mV/dB at 0.99 to
    1.03 V), at ss_cold_lowres (25.7 mV/dB at 1.20 to 1.22 V) and at ff_cold_highres
    (26.4 mV/dB at 1.69 to 1.72 V).
  * The first load as a pfet alone, and the third stage's tail 25% wider (commit
    ec731bb). tt read 50.8 mV/dB, ss_cold_lowres 32.4 mV/dB and ss_hot 56.6 mV/dB, but
    ff_hot_lowv fell to 23.7 mV/dB at 1.35 to 1.37 V and ff_cold_highres to 3.6 mV/dB.
    We read this as the second pair losing its drain voltage once the first load drops
    less at the fast corners. The internal nodes were not probed.
  * The first load as in the first attempt, the second load back to 800 ohm of poly,
    and the wider third tail (commit e95a81c). Eight of the nine corners held, with
    ff_cold_highres at 79.2 mV/dB. ss_hot read 51.6 mV/dB, and 50.4 to 51.8 mV/dB
    (single codes) and 51.9 to 53.3 mV/dB (pairs) over the samples at 1.31 to 1.40 V.
    ss_cold compressed to 14.1 mV/dB at 1.01 to 1.03 V, and the levels fell to 0.67 to
    0.72 V at ff_cold and 0.85 to 0.91 V at tt. At ff_cold the block bench cmp_decision
    still decided every 2 mV difference, at 0.69 V and in 5.2 ns, with 19.7 ns of
    margin against 0.6 ns on commit fc28e3c.

  * The loads and pull-up of the first attempt with the wider third tail (commit
    41786a8, a branch of commit 26b9cae). ss_hot read 59.0 mV/dB at 1.20 to
    1.25 V, tt 42.3 mV/dB at 0.86 to 0.90 V, and ss_cold, ff_cold, ss_hot_highres,
    ff_hot_lowv and ff_hot_lowv_lowres held 45 mV/dB or more. ss_cold_lowres compressed
    to 24.5 mV/dB at 1.06 to 1.08 V, and ff_cold_highres read 28.3 mV/dB at 1.68 to
    1.71 V, so the samples at ss_hot were not run.

- Fix: not done, and the cell stays as on commit 6ab95fe. Each of the four attempts
  moves the miss to another corner, because a gain that holds the slope at the smallest
  drive (38 mV a side, ss_hot) compresses the rectifier's swing at the largest ones, and
  a load that follows the process and temperature cannot also follow the passive corner
  that sets the drive. A detector whose slope does not rest on one fixed gain, such as a
  limiting chain with a rectifier at each stage whose outputs are summed, would cover the
  7 dB of drive spread with the gain spread on top. That is a new detector and has not
  been drawn.

Reset removal check short at the slow corner
--------------------------------------------

- Symptom: with the power-up count in vmps_ctrl the flow bench read -0.0088 ns of slack on
  the removal check from rst_n to the reset synchroniser at the slow corner (signoff run
  of commit f0512b3), where the logic before it had read +0.0097 ns.
- Cause: the hold repair aimed at 0.1 ns of margin, which the 5% derate of the sign-off
  timing ate on that one path.
- Fix: the flow's hold repair aims at 0.2 ns (HOLD_SLACK_MARGIN). The flow bench reads
  0.161 ns of hold slack and 2.12 ns of setup slack over both corners, with no routing
  violation (flow bench, commit 16e079d with the margin changed).

Comparator offset on the floating holds (open)
----------------------------------------------

- Symptom: over four seeded mismatch samples at tt the block bench cmp_decision found
  the smallest difference that decides both signs within the phase at 0.15, 1.40 and
  1.24 mV, and in sample 3 a held difference of +2 mV decided the wrong way at every
  held level (commit fc28e3c). The same comparator reads 0.71 mV of offset at one sigma
  with its inputs driven through 1 kohm (cmp_offset).
- Cause: on floating holds the pair's kick is not returned by a source, so the part of
  it that differs between the two inputs (mismatch of the pair's charge and of the
  hold switches) adds to the offset. In sample 3 the held difference moved by 0.4 to
  1.0 mV before the latch committed.
- Fix: not done yet. The swapped order of the calibration's compares cancels it, but
  the tie band grows. A smaller kick (a pair with less channel charge, or a preamplifier
  between the holds and the latch) would shrink it, and the comparator's offset row
  should be judged on the floating holds.

Model's detector and comparator drew their own mismatch
-------------------------------------------------------

- Symptom: for one seed, the model's detector and comparator decks drew other threshold
  shifts for their transistors than the shifter session of the same sample. At
  (ss, 1.7 V, -40 C, low passives), sample 1, the comparator's XM10 read 18.2 mV in the
  session and 17.3 mV in the comparator deck (a parse of each deck of that sample's run
  on commit 6fd2ef3).
- Cause: ngspice draws mismatch in the order in which it expands instances. The top
  level placed the detector and comparator after the shifter, and the decks placed the
  bias and the standard-cell drivers ahead of them.
- Fix: the top level and the model's decks place the detector, comparator, bias and
  buffer first, in one order. For every sample the model bench parses each deck and
  stops where a transistor's threshold shift differs from the session's. The shifter's
  own transistors take other draws for a seed than before, so every mismatch figure is
  drawn anew. At tt both mismatch samples calibrate with the check in place (model bench,
  samples 1 and 2, commit d8cb9b1).

Shifter sessions ran out of memory beside other benches
-------------------------------------------------------

- Symptom: with six crossing benches running at once, qaf_trim stopped at ff_hot_lowv
  and ff_hot_lowv_lowres with "ngspice ended early", after ngspice had warned that its
  data approached 4.8 GB (make crossings on commit 7928c5a).
- Cause: each .ac run of a shifter session leaves a plot of every vector of the whole
  netlist, and qaf_trim runs several hundred of them in one session.
- Fix: the session destroys its plots once it has read a run's transfers. qaf_trim at
  ff_hot_lowv then passes in 75 s beside the model bench (the tree of commit 10ba510).
