.subckt vmps_bias iref vcm vsteer vbuf vdet vdd vss

* REFERENCE
XN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 pref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 20 uA, 5 uA per finger

* PFET SOURCES
* Every 6 um finger carries 5 uA, close to weak inversion, so the vsteer source holds
* its current with about 0.25 V across it at ss_cold and 1.7 V.
XPCM vcm pref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ 50 uA
XPST vsteer pref vdd vdd sky130_fd_pr__pfet_01v8 w=624 l=0.5 nf=104 ad=90.48 as=91.35 pd=655.08 ps=661.5 $ 520 uA, eight units
XPBF vbuf pref vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ 60 uA
XPDT vdet pref vdd vdd sky130_fd_pr__pfet_01v8 w=156 l=0.5 nf=26 ad=22.62 as=24.36 pd=163.54 ps=176.12 $ 130 uA, sets the detector's slope at ss_cold to 33 mV/dB

* VCM REPLICA STACK
* The gm replica sits under a switch and a steering device like the real cells, because
* at L = 0.15 um a plain diode at Vds = vcm would set the gm cells about 30% low.
* The stack's top drain is tied to vcm, which closes a local loop at the vcm decap.
XCM cm_d vcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 of 30 gm fingers at 50 uA
XCSW cm_x vdd cm_d vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ a tenth of a gm switch
XCSTR vcm vsteer cm_x vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.25 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ unit density at 50 uA
XCCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* STEERING REPLICA
* vsteer also supplies the segment drivers, which draw about 1.3 pC from it when a path
* changes sign. Eight replica units at the unit current and a 10 pF decap hold it within
* the first nanoseconds of a state stepped every 6 ns. With one unit at 65 uA it sagged by
* 0.33 V over the 32 states.
XST vsteer vsteer xrep vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8 $ eight steering devices at the unit current
XRX0 xrep vss vss sky130_fd_pr__res_high_po_1p41 l=29.5 $ eight 7 kohm legs put x near 0.4 V
XRX1 xrep vss vss sky130_fd_pr__res_high_po_1p41 l=29.5
XRX2 xrep vss vss sky130_fd_pr__res_high_po_1p41 l=29.5
XRX3 xrep vss vss sky130_fd_pr__res_high_po_1p41 l=29.5
XRX4 xrep vss vss sky130_fd_pr__res_high_po_1p41 l=29.5
XRX5 xrep vss vss sky130_fd_pr__res_high_po_1p41 l=29.5
XRX6 xrep vss vss sky130_fd_pr__res_high_po_1p41 l=29.5
XRX7 xrep vss vss sky130_fd_pr__res_high_po_1p41 l=29.5
XCST vsteer vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF

* BUFFER AND DETECTOR REFERENCES
XBF vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 uA/um
* The detector's reference is ten 1 um fingers: narrow fingers, whose threshold the
* detector's tails were sized against, and ten times the area for less mismatch. With a
* single 1 um device, vdet differed by 17 mV between two seeded samples at ss_cold,
* stage 2's current by 18%, and the comparator's common mode reached 0.91 V in one.
XDT vdet vdet vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ 13 uA/um
XCBF vbuf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDT vdet vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
