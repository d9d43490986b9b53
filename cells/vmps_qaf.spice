.subckt vmps_qaf in_p in_n lc_p lc_n i_p i_n q_p q_n vcm rs1_t0 rs1_t1 rs1_t2 rs1_t3
+ rc_t0 rc_t1 rc_t2 rc_t3 vss

* DC BLOCKS
XCB1 in_p a_p sky130_fd_pr__cap_mim_m3_1 w=80 l=80 mf=1 $ 12.8 pF, 5 ohm against the 100 ohm input
XCB2 in_n a_n sky130_fd_pr__cap_mim_m3_1 w=80 l=80 mf=1
* The bottom plates face in_p/in_n. The model has no bottom-plate parasitic, so an
* estimate from the met3 area to substrate is added.
C1 in_p vss 200f
C2 in_n vss 200f

* RS1 BASE
XRS1PA a_p lc_p vss sky130_fd_pr__res_high_po_5p73 l=0.94 $ three in parallel, 42 ohm, RS1 + RC + r = wL with the legs at code 8
XRS1PB a_p lc_p vss sky130_fd_pr__res_high_po_5p73 l=0.94
XRS1PC a_p lc_p vss sky130_fd_pr__res_high_po_5p73 l=0.94
XRS1NA a_n lc_n vss sky130_fd_pr__res_high_po_5p73 l=0.94
XRS1NB a_n lc_n vss sky130_fd_pr__res_high_po_5p73 l=0.94
XRS1NC a_n lc_n vss sky130_fd_pr__res_high_po_5p73 l=0.94

* RS1 TRIM LEGS
* The switches float at vcm with the signal on both sides, so their capacitance is part
* of the filter. Legs are binary from 470 ohm plus the switch.
XRS1P0 a_p rs1_p0 vss sky130_fd_pr__res_high_po_5p73 l=7.12
XRS1P1 a_p rs1_p1 vss sky130_fd_pr__res_high_po_5p73 l=2.96
XRS1P2 a_p rs1_p2 vss sky130_fd_pr__res_high_po_5p73 l=0.88
XRS1P3A a_p rs1_p3 vss sky130_fd_pr__res_high_po_5p73 l=0.88
XRS1P3B a_p rs1_p3 vss sky130_fd_pr__res_high_po_5p73 l=0.88
XMS1P0 rs1_p0 rs1_t0 lc_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMS1P1 rs1_p1 rs1_t1 lc_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMS1P2 rs1_p2 rs1_t2 lc_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMS1P3 rs1_p3 rs1_t3 lc_p vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ 10 ohm at tt, 26 ohm at ss_cold
XRS1N0 a_n rs1_n0 vss sky130_fd_pr__res_high_po_5p73 l=7.12
XRS1N1 a_n rs1_n1 vss sky130_fd_pr__res_high_po_5p73 l=2.96
XRS1N2 a_n rs1_n2 vss sky130_fd_pr__res_high_po_5p73 l=0.88
XRS1N3A a_n rs1_n3 vss sky130_fd_pr__res_high_po_5p73 l=0.88
XRS1N3B a_n rs1_n3 vss sky130_fd_pr__res_high_po_5p73 l=0.88
XMS1N0 rs1_n0 rs1_t0 lc_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMS1N1 rs1_n1 rs1_t1 lc_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMS1N2 rs1_n2 rs1_t2 lc_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMS1N3 rs1_n3 rs1_t3 lc_n vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=169.28 ps=169.28

* CAPACITOR BRANCH
XRS2PA a_p cc_p vss sky130_fd_pr__res_high_po_5p73 l=0.66 $ three in parallel, 37 ohm, RS2 + RC = 1/(wCc)
XRS2PB a_p cc_p vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2PC a_p cc_p vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2NA a_n cc_n vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2NB a_n cc_n vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2NC a_n cc_n vss sky130_fd_pr__res_high_po_5p73 l=0.66
XCCP cc_p q_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21 mf=1 $ 0.9 pF, centred with the gm gate and switch loads
XCCN cc_n q_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21 mf=1
* Bottom-plate estimate as for the DC blocks
C3 cc_p vss 10f
C4 cc_n vss 10f

* RC, Q SIDE
XRCQPA q_p vcm vss sky130_fd_pr__res_high_po_5p73 l=1.25 $ two in parallel, 72 ohm, sets the Q loss
XRCQPB q_p vcm vss sky130_fd_pr__res_high_po_5p73 l=1.25
XRCQNA q_n vcm vss sky130_fd_pr__res_high_po_5p73 l=1.25
XRCQNB q_n vcm vss sky130_fd_pr__res_high_po_5p73 l=1.25

* RC, I SIDE BASE
XRCIPA i_p vcm vss sky130_fd_pr__res_high_po_2p85 l=2.2 $ four in parallel, 98 ohm
XRCIPB i_p vcm vss sky130_fd_pr__res_high_po_2p85 l=2.2
XRCIPC i_p vcm vss sky130_fd_pr__res_high_po_2p85 l=2.2
XRCIPD i_p vcm vss sky130_fd_pr__res_high_po_2p85 l=2.2
XRCINA i_n vcm vss sky130_fd_pr__res_high_po_2p85 l=2.2
XRCINB i_n vcm vss sky130_fd_pr__res_high_po_2p85 l=2.2
XRCINC i_n vcm vss sky130_fd_pr__res_high_po_2p85 l=2.2
XRCIND i_n vcm vss sky130_fd_pr__res_high_po_2p85 l=2.2

* RC TRIM LEGS
* Switches sit at the vcm end, where the signal is small. Legs are binary from 1520 ohm plus the switch.
XRCP0 i_p rc_p0 vss sky130_fd_pr__res_high_po_2p85 l=12.24
XRCP1 i_p rc_p1 vss sky130_fd_pr__res_high_po_2p85 l=5.54
XRCP2 i_p rc_p2 vss sky130_fd_pr__res_high_po_2p85 l=2.2
XRCP3A i_p rc_p3 vss sky130_fd_pr__res_high_po_2p85 l=2.2
XRCP3B i_p rc_p3 vss sky130_fd_pr__res_high_po_2p85 l=2.2
XMCP0 rc_p0 rc_t0 vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP1 rc_p1 rc_t1 vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMCP2 rc_p2 rc_t2 vcm vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMCP3 rc_p3 rc_t3 vcm vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 25 ohm at tt, 68 ohm at ss_cold
XRCN0 i_n rc_n0 vss sky130_fd_pr__res_high_po_2p85 l=12.24
XRCN1 i_n rc_n1 vss sky130_fd_pr__res_high_po_2p85 l=5.54
XRCN2 i_n rc_n2 vss sky130_fd_pr__res_high_po_2p85 l=2.2
XRCN3A i_n rc_n3 vss sky130_fd_pr__res_high_po_2p85 l=2.2
XRCN3B i_n rc_n3 vss sky130_fd_pr__res_high_po_2p85 l=2.2
XMCN0 rc_n0 rc_t0 vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN1 rc_n1 rc_t1 vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMCN2 rc_n2 rc_t2 vcm vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMCN3 rc_n3 rc_t3 vcm vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
.ends
