.subckt vmps_bias iref vcm vsteer vbuf vdet vdd vss

* REFERENCE
* The reference and its PMOS copy carry 80 uA, four times the input, so that the PMOS
* mirror's own threshold spread stays small against the gm replica's.
XN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 64 um2, so the 1:4 copy adds 1% to the element's current spread
XN1 pref iref vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 80 uA
XP0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ 80 uA, 5 uA per finger

* PFET SOURCES
* Every 6 um finger carries 5 uA, close to weak inversion, so the vsteer source holds
* its current with about 0.25 V across it at ss_cold and 1.7 V.
XPCM vcm pref vdd vdd sky130_fd_pr__pfet_01v8 w=1080 l=0.5 nf=180 ad=156.6 as=158.34 pd=1132.2 ps=1144.78 $ 900 uA
XPST vsteer pref vdd vdd sky130_fd_pr__pfet_01v8 w=624 l=0.5 nf=104 ad=90.48 as=91.35 pd=655.08 ps=661.5 $ 520 uA, eight units
XPBF vbuf pref vdd vdd sky130_fd_pr__pfet_01v8 w=1152 l=0.5 nf=192 ad=167.04 as=168.78 pd=1207.68 ps=1220.26 $ 960 uA
XPDT vdet pref vdd vdd sky130_fd_pr__pfet_01v8 w=156 l=0.5 nf=26 ad=22.62 as=24.36 pd=163.54 ps=176.12 $ 130 uA, sets the detector's slope at ss_cold to 33 mV/dB

* VCM REPLICA STACK
* The gm replica sits under a switch and a steering device like the real cells, because
* at L = 0.15 um a plain diode at Vds = vcm would set the gm cells about 30% low.
* The stack's top drain is tied to vcm, which closes a local loop at the vcm decap.
* Its threshold moves every gm cell of both paths together, so its area sets the
* element's gain spread: with 3 fingers the gain of state 0 spread by 0.47 dB (one sigma,
* six samples at tt), so it has 54 fingers at the gm cells' current density.
XCM cm_d vcm vss vss sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=54 ad=15.66 as=16.24 pd=123.66 ps=128.24 $ 54 gm fingers at 900 uA, the gm cells' density
XCSW cm_x vdd cm_d vss sky130_fd_pr__nfet_01v8 w=28.8 l=0.15 nf=18 ad=4.176 as=4.64 pd=34.02 ps=37.8 $ 1.8 gm switches
XCSTR vcm vsteer cm_x vss sky130_fd_pr__nfet_01v8 w=27.9 l=0.25 nf=18 ad=4.0455 as=4.495 pd=33.12 ps=36.8 $ unit density at 900 uA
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
XBF vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 60 uA/um, 16 of the buffer's fingers
* The detector's reference is ten 1 um fingers: narrow fingers, whose threshold the
* detector's tails were sized against, and ten times the area for less mismatch. With a
* single 1 um device, vdet differed by 17 mV between two seeded samples at ss_cold,
* stage 2's current by 18%, and the comparator's common mode reached 0.91 V in one.
XDT vdet vdet vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ 13 uA/um
XCBF vbuf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDT vdet vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
