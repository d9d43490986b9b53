.subckt vmps_det in_p in_n hold_a hold_b reset en va vb vdet vdd vss

* INPUT COUPLING
XC1 in_p g1_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 $ small, keeps out_p/out_n lightly loaded
XC2 in_n g1_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1
* bottom-plate parasitic estimate, not in the kit model
C1 in_p vss 1f
C2 in_n vss 1f
XR1 vdet g1_p vss sky130_fd_pr__res_high_po_0p35 l=40
XR2 vdet g1_n vss sky130_fd_pr__res_high_po_0p35 l=40

* FIRST GAIN STAGE
XM1 d1_n g1_p s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ 1 um fingers as in the vdet diode
XM2 d1_p g1_n s1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=1.74 pd=15.48 ps=15.48
XR3 vdd d1_n vss sky130_fd_pr__res_high_po_0p69 l=4
XR4 vdd d1_p vss sky130_fd_pr__res_high_po_0p69 l=4
XM3 s1 en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=25.16 ps=25.16 $ power-down switch

* INTERSTAGE COUPLING
XC3 d1_n g2_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1
XC4 d1_p g2_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1
XR5 vdet g2_n vss sky130_fd_pr__res_high_po_0p35 l=40
XR6 vdet g2_p vss sky130_fd_pr__res_high_po_0p35 l=40

* SECOND GAIN STAGE
XM4 d2_p g2_n e2_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.48 as=3.48 pd=30.96 ps=30.96
XM5 d2_n g2_p e2_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=24 ad=3.48 as=3.48 pd=30.96 ps=30.96
XR9 e2_n s2 vss sky130_fd_pr__res_high_po_2p85 l=1.5 $ degeneration
XR10 e2_p s2 vss sky130_fd_pr__res_high_po_2p85 l=1.5
XR7 vdd d2_p vss sky130_fd_pr__res_high_po_0p69 l=7
XR8 vdd d2_n vss sky130_fd_pr__res_high_po_0p69 l=7
XM6 s2 en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=25.16 ps=25.16

* RECTIFIER
XM7 d2_p d2_p rect vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 d2_n d2_n rect vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC5 rect vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 $ ripple filter
XM9 rect vdet s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleed, sets the settling from above
XM10 rect reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset

* HOLD CONTROL INVERTERS
XM11 hold_a_b hold_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 hold_a_b hold_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 hold_b_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 hold_b_b hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD SWITCHES AND CAPACITORS
XM15 rect hold_a va vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16 rect hold_a_b va vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XC6 va vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1 $ 0.5 pF
XM17 rect hold_b vb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18 rect hold_b_b vb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XC7 vb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1
.ends
