.subckt vmps_det in_p in_n hold_a hold_b reset en va vb vdet vdd vss

* GATE BIAS
XRGB vdd vgb vss sky130_fd_pr__res_high_po_0p35 l=17 $ 16 kohm, vgb near 1 V
XMGB vgb vgb tgb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGT tgb vdet sgb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 43 uA at tt
XMGS sgb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT COUPLING
XC1 in_p g1_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 $ 100 fF
XC2 in_n g1_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1
XR1 vgb g1_p vss sky130_fd_pr__res_high_po_0p35 l=22 $ 20 kohm
XR2 vgb g1_n vss sky130_fd_pr__res_high_po_0p35 l=22

* FIRST GAIN STAGE
* A resistor tail takes vgb less the pair's Vgs, so the current falls where the gain
* would rise (cold, slow, high resistance) and rises hot, which narrows the spread of
* the detector's gain over the corners.
XM1 d1_n g1_p t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.6 ps=23.2
XM2 d1_p g1_n t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.6 ps=23.2
* Each load is a pfet in triode in series with poly. The pfet's resistance rises with
* temperature and on slow silicon, where the detector's gain falls short, and drops on
* fast cold silicon, where it has gain to spare. The poly keeps the drains low enough
* for the second pair's headroom at the fast corners.
XMP3 l1_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ the larger share of the load
XMP4 l1_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XR3 l1_n d1_n vss sky130_fd_pr__res_high_po_5p73 l=3.4 $ 200 ohm
XR4 l1_p d1_p vss sky130_fd_pr__res_high_po_5p73 l=3.4
XRT1 t1 s1 vss sky130_fd_pr__res_high_po_5p73 l=5.8 $ 330 ohm tail, 1.2 mA at tt
XM4 s1 en vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=7.25 pd=57.9 ps=57.9 $ power-down switch

* SECOND GAIN STAGE
XM5 d2_p d1_n t2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=23.16 ps=27.72
XM6 d2_n d1_p t2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=23.16 ps=27.72
XMP5 l2_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ the smaller share, for the drains' headroom at ss_hot
XMP6 l2_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XR5 l2_p d2_p vss sky130_fd_pr__res_high_po_5p73 l=10.3 $ 650 ohm
XR6 l2_n d2_n vss sky130_fd_pr__res_high_po_5p73 l=10.3
XM7 t2 vdet s2 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=17.4 pd=139 ps=139 $ 1.55 mA tail at tt
XM8 s2 en vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=69.5 ps=69.5

* INTERSTAGE COUPLING
XC3 d2_n g3_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 $ 200 fF
XC4 d2_p g3_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1
XR7 vgb g3_n vss sky130_fd_pr__res_high_po_0p35 l=11 $ 10 kohm, 2 ns with the coupling cap
XR8 vgb g3_p vss sky130_fd_pr__res_high_po_0p35 l=11

* THIRD GAIN STAGE
XM9 d3_p g3_n t3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.8 ps=32.5 $ narrow, for a wider linear input at ss_cold
XM10 d3_n g3_p t3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.8 ps=32.5
XR9 vdd d3_p vss sky130_fd_pr__res_high_po_5p73 l=9.8 $ 570 ohm, the drains sit midway in their swing at ss_cold
XR10 vdd d3_n vss sky130_fd_pr__res_high_po_5p73 l=9.8
XM11 t3 vdet s3 vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=36.25 pd=288.75 ps=288.75 $ 2.1 mA tail at tt, so the swing on the rectifier stays linear where the drive is largest
XM12 s3 en vss vss sky130_fd_pr__nfet_01v8 w=125 l=0.15 nf=25 ad=18.13 as=18.13 pd=144.75 ps=144.75

* PULL-UP BIAS
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ low density, so the pull-up saturates close to vdd
XMPS pb vdet spb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 23 uA at tt
XMPE spb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RECTIFIER
* A clamp diode holds the top of each coupled drain one diode above the base, and a second
* diode pulls rect down to the bottom, so rect falls by twice the amplitude a side.
* The diodes are low-threshold devices. The clamps return to a base above vss, which puts
* the held levels above the threshold of the comparator's NMOS pair.
XCX1 d3_p x_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17 mf=1 $ 0.58 pF, well above the diodes' capacitance; 1 pF settled too slowly on the pull-up's current
XCX2 d3_n x_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17 mf=1
XMC1 x_p x_p base base sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=41.3 ps=51.6 $ wide, so the diode drops move little with current
XMC2 x_n x_n base base sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=41.3 ps=51.6
XMD1 rect rect x_p vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=41.3 ps=51.6
XMD2 rect rect x_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=41.3 ps=51.6
XMUP rect pb vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5 $ 69 uA at tt, small against the diodes' current at the smallest drive; 2 uA/um keeps it saturated close to vdd at ss_hot
XC5 rect vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mf=1 $ 0.3 pF

* RECTIFIER BASE
XMB base base vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=82.6 ps=92.9 $ wide, so the reset's current moves the base little
XCB base vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 $ 1 pF

* RIPPLE FILTER
* The hold edge falls at any phase of the tone, so the ripple on the held level must stay
* well under the comparator's offset. 2 kohm ahead of the hold switches makes a pole of
* about 3 ns with the hold and comparator input capacitance.
XRF rect filt vss sky130_fd_pr__res_high_po_1p41 l=8.4 $ 2 kohm
XMRS filt reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets the held level to vdd, above every level

* CONTROL INVERTERS
XM16 reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 hold_a_b hold_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19 hold_a_b hold_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 hold_b_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM21 hold_b_b hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD SWITCHES AND CAPACITORS
XM22 filt hold_a va vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=10.32 ps=20.64
XM23 filt hold_a_b va vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.06 pd=27.8 ps=32.5 $ wide, for the held levels near 1.2 V at ss_cold where the nfet is off
XC6 va vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 $ 0.8 pF
XM24 filt hold_b vb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=10.32 ps=20.64
XM25 filt hold_b_b vb vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.06 pd=27.8 ps=32.5
XC7 vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1
.ends
