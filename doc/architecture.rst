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
i_*, q_*       vcm                      RC of the QAF returns each output to vcm
xi_*, xq_*     0.41 V                   vsteer less the steering device's Vgs
vsteer         1.42 V                   steering replica on a res_high_po in
                                        vmps_bias, decoupled
out_p, out_n   1.39 V                   8 mA of the two VGAs in about 100 ohm
rfout_p/n      1.47 V                   buffer drains into the 50 ohm loads to vdd
va, vb         0.44 to 0.55 V           detector hold capacitors
=============  =======================  ===========================================

vbuf and vdet are the gate-source voltages of an nfet_01v8 with L = 0.15 um at 60 and
10 uA per um of width, and the buffer and detector mirror them.

Cells
-----

Every leaf block is one subcircuit in one file under ``cells/``. The top level
``cells/vmps.spice`` instantiates them and is not listed as a leaf.

===========  ==========================================================  =================================================
Cell         Ports                                                       Contents
===========  ==========================================================  =================================================
vmps_coil    a b                                                         lumped off-core coil, Q = 10 at 2.45 GHz
vmps_qaf     in_p in_n lc_p lc_n i_p i_n q_p q_n vcm                     DC blocks, RS1 and RS2, Cc, RC, both 4-bit trims
             rs1_t0 .. rs1_t3 rc_t0 .. rc_t3 vss
vmps_gm      in_p in_n x_p x_n b0 b0b vdd vss                            four equal gm cells, one commutated by b0
vmps_steer   xi_p xi_n xq_p xq_n out_p out_n i_s0 .. i_s9                2 x 31 steering units with segment drivers
             i_sb0 .. i_sb9 q_s0 .. q_s9 q_sb0 .. q_sb9 vsteer vss
vmps_load    out_p out_n vdd                                             res_high_po loads of the summed output
vmps_bias    iref vcm vsteer vbuf vdet vdd vss                           mirrors and replicas from the 20 uA reference
vmps_buf     in_p in_n rfout_p rfout_n vbuf vdd vss                      AC-coupled common-source buffer, open drains
vmps_det     in_p in_n hold_a hold_b reset en va vb vdet vdd vss         gain stage, rectifier, two held levels
vmps_cmp     in_p in_n clk out vdd vss                                   StrongARM comparator and SR latch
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
RS1 and the coil to the I output, and the capacitor branch through RS2 and Cc to the
Q output. RC returns each output to vcm, which carries no DC, so vcm sets the gm gate
bias. With the coil's and Cc's impedances equal to the branch resistance at 2.45 GHz
the two outputs are 90 deg apart and equal in amplitude. The RC trim acts on the two
I-side RC resistors and the RS1 trim on RS1 of both sides.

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

The QAF block bench (qaf_trim, tt) shows which trim serves which figure. Across its
16 codes the RC trim moves the I/Q gain ratio by 3.7 dB in steps of up to 0.31 dB and
the angle by 1.6 deg, and the RS1 trim moves the angle by 10.3 deg in steps of up to
1.2 deg and the gain ratio by 1.0 dB. RC is therefore the gain trim and RS1 the phase
trim. A higher RC code lowers the I gain, and a higher RS1 code raises the angle of Q
from I.

Bias
----

vcm is not a plain diode. A diode at Vds = vcm would set the L = 0.15 um gm cells about
30% low, because their drains sit near 0.4 V, so vcm is taken from a replica stack of
gm fingers, a switch and a steering device whose top drain is tied to vcm. This is a
local loop whose one pole is the vcm decoupling capacitor. The vga block bench ramps
the supply from 0 V and checks that vcm and vsteer reach their operating point.
