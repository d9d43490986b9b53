.subckt vmps_qaf in_p in_n lc_p lc_n li_p li_n i_p i_n q_p q_n vcm rs1_t0 rs1_t1 rs1_t2 rs1_t3
+ rc_t0 rc_t1 rc_t2 rc_t3 cp_t0 cp_t1 vss

* The filter sits at 0 V DC with RC returned to vss, and the gm gates take vcm through their
* own resistors behind MIM coupling caps. Every trim switch then has the whole supply as gate
* drive and no body effect. With the filter at vcm (0.8 V) the switches were nearly off at
* ss_cold, and an nfet_01v8_lvt switch would still sit at vcm with its body at vss, so it
* would need several times the width and off capacitance in the filter.

* DC BLOCKS
XCB1 in_p a_p sky130_fd_pr__cap_mim_m3_1 w=80 l=80 mf=1 $ 12.8 pF, 5 ohm against the 100 ohm input
XCB2 in_n a_n sky130_fd_pr__cap_mim_m3_1 w=80 l=80 mf=1
* The bottom plates face in_p/in_n. The model has no bottom-plate parasitic, so an
* estimate from the met3 area to substrate is added.
C1 in_p vss 200f
C2 in_n vss 200f

* RS1 BASE
XRS1PA a_p lc_p vss sky130_fd_pr__res_high_po_5p73 l=1.12 $ two in parallel, 68 ohm at code 0
XRS1PB a_p lc_p vss sky130_fd_pr__res_high_po_5p73 l=1.12
XRS1NA a_n lc_n vss sky130_fd_pr__res_high_po_5p73 l=1.12
XRS1NB a_n lc_n vss sky130_fd_pr__res_high_po_5p73 l=1.12

* RS1 TRIM LEGS
* The switches float at 0 V DC with the signal on both sides, so their capacitance is part
* of the filter. Legs are binary from about 80 ohm with the switch. The two lower legs are
* 15% and 4% longer than binary, because at 2.45 GHz they weighed more than their share.
XRS1P0 a_p rs1_p0 vss sky130_fd_pr__res_high_po_5p73 l=14.000
XRS1P1 a_p rs1_p1 vss sky130_fd_pr__res_high_po_5p73 l=4.800
XRS1P2 a_p rs1_p2 vss sky130_fd_pr__res_high_po_5p73 l=1.656
XRS1P3A a_p rs1_p3 vss sky130_fd_pr__res_high_po_5p73 l=1.552
XRS1P3B a_p rs1_p3 vss sky130_fd_pr__res_high_po_5p73 l=1.552
XMS1P0 rs1_p0 rs1_t0 lc_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.7 ps=12.7
XMS1P1 rs1_p1 rs1_t1 lc_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=3.48 pd=25.39 ps=25.39
XMS1P2 rs1_p2 rs1_t2 lc_p vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=10 ad=6.96 as=6.96 pd=50.78 ps=50.78
XMS1P3 rs1_p3 rs1_t3 lc_p vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=20 ad=13.92 as=13.92 pd=101.57 ps=101.57 $ 7 ohm at tt
XRS1N0 a_n rs1_n0 vss sky130_fd_pr__res_high_po_5p73 l=14.000
XRS1N1 a_n rs1_n1 vss sky130_fd_pr__res_high_po_5p73 l=4.800
XRS1N2 a_n rs1_n2 vss sky130_fd_pr__res_high_po_5p73 l=1.656
XRS1N3A a_n rs1_n3 vss sky130_fd_pr__res_high_po_5p73 l=1.552
XRS1N3B a_n rs1_n3 vss sky130_fd_pr__res_high_po_5p73 l=1.552
XMS1N0 rs1_n0 rs1_t0 lc_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.7 ps=12.7
XMS1N1 rs1_n1 rs1_t1 lc_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=3.48 pd=25.39 ps=25.39
XMS1N2 rs1_n2 rs1_t2 lc_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=10 ad=6.96 as=6.96 pd=50.78 ps=50.78
XMS1N3 rs1_n3 rs1_t3 lc_n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=20 ad=13.92 as=13.92 pd=101.57 ps=101.57

* CAPACITOR BRANCH
XRS2PA a_p cc_p vss sky130_fd_pr__res_high_po_5p73 l=0.66 $ three in parallel, 37 ohm, RS2 + RC = 1/(wCc)
XRS2PB a_p cc_p vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2PC a_p cc_p vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2NA a_n cc_n vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2NB a_n cc_n vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2NC a_n cc_n vss sky130_fd_pr__res_high_po_5p73 l=0.66
XCCP cc_p fq_p sky130_fd_pr__cap_mim_m3_1 w=21 l=21 mf=1 $ 0.9 pF, centred with the gm gate and switch loads
XCCN cc_n fq_n sky130_fd_pr__cap_mim_m3_1 w=21 l=21 mf=1
* Bottom-plate estimate as for the DC blocks
C3 cc_p vss 10f
C4 cc_n vss 10f

* RC, Q SIDE
XRCQPA fq_p vss vss sky130_fd_pr__res_high_po_5p73 l=1.25 $ two in parallel, 72 ohm, sets the Q loss
XRCQPB fq_p vss vss sky130_fd_pr__res_high_po_5p73 l=1.25
XRCQNA fq_n vss vss sky130_fd_pr__res_high_po_5p73 l=1.25
XRCQNB fq_n vss vss sky130_fd_pr__res_high_po_5p73 l=1.25

* RC, I SIDE BASE
XRCIPA li_p vss vss sky130_fd_pr__res_high_po_2p85 l=0.68 $ four in parallel, sets the I loss
XRCIPB li_p vss vss sky130_fd_pr__res_high_po_2p85 l=0.68
XRCIPC li_p vss vss sky130_fd_pr__res_high_po_2p85 l=0.68
XRCIPD li_p vss vss sky130_fd_pr__res_high_po_2p85 l=0.68
XRCINA li_n vss vss sky130_fd_pr__res_high_po_2p85 l=0.68
XRCINB li_n vss vss sky130_fd_pr__res_high_po_2p85 l=0.68
XRCINC li_n vss vss sky130_fd_pr__res_high_po_2p85 l=0.68
XRCIND li_n vss vss sky130_fd_pr__res_high_po_2p85 l=0.68

* RC TRIM LEGS
* The legs load the coil's input (lc), not the I output. There a leg lowers the I gain and
* turns the I/Q angle by less than 0.1 deg over the whole trim at the hot high-passive
* crossing, where legs on the I output turned it by 4.5 deg against RS1. Switches sit
* at the vss end, where the signal is small.
XRCP0 lc_p rc_p0 vss sky130_fd_pr__res_high_po_2p85 l=8.263
XRCP1 lc_p rc_p1 vss sky130_fd_pr__res_high_po_2p85 l=3.791
XRCP2 lc_p rc_p2 vss sky130_fd_pr__res_high_po_2p85 l=1.551
XRCP3A lc_p rc_p3 vss sky130_fd_pr__res_high_po_2p85 l=1.551
XRCP3B lc_p rc_p3 vss sky130_fd_pr__res_high_po_2p85 l=1.551
XMCP0 rc_p0 rc_t0 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=1 ad=2.78 as=2.78 pd=19.78 ps=19.78
XMCP1 rc_p1 rc_t1 vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=2 ad=2.78 as=2.78 pd=20.31 ps=20.31
XMCP2 rc_p2 rc_t2 vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 nf=6 ad=5.57 as=5.57 pd=40.63 ps=40.63
XMCP3 rc_p3 rc_t3 vss vss sky130_fd_pr__nfet_01v8 w=76.8 l=0.15 nf=10 ad=11.1 as=11.1 pd=81.25 ps=81.25
XRCN0 lc_n rc_n0 vss sky130_fd_pr__res_high_po_2p85 l=8.263
XRCN1 lc_n rc_n1 vss sky130_fd_pr__res_high_po_2p85 l=3.791
XRCN2 lc_n rc_n2 vss sky130_fd_pr__res_high_po_2p85 l=1.551
XRCN3A lc_n rc_n3 vss sky130_fd_pr__res_high_po_2p85 l=1.551
XRCN3B lc_n rc_n3 vss sky130_fd_pr__res_high_po_2p85 l=1.551
XMCN0 rc_n0 rc_t0 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=1 ad=2.78 as=2.78 pd=19.78 ps=19.78
XMCN1 rc_n1 rc_t1 vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=2 ad=2.78 as=2.78 pd=20.31 ps=20.31
XMCN2 rc_n2 rc_t2 vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.15 nf=6 ad=5.57 as=5.57 pd=40.63 ps=40.63
XMCN3 rc_n3 rc_t3 vss vss sky130_fd_pr__nfet_01v8 w=76.8 l=0.15 nf=10 ad=11.1 as=11.1 pd=81.25 ps=81.25

* GATE COUPLING
XCKIP li_p i_p sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mf=1 $ 6 pF, 0.4 dB against the 0.27 pF gm gate load
XCKIN li_n i_n sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mf=1
XCKQP fq_p q_p sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mf=1
XCKQN fq_n q_n sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mf=1
* Bottom plates face the filter, estimate as for the DC blocks
C5 li_p vss 95f
C6 li_n vss 95f
C7 fq_p vss 95f
C8 fq_n vss 95f

* I-SIDE SHUNT
* The I output gets a MIM pole, so the I path tracks the on-chip R and C as the Q path
* does. The coil's pin (130 fF) and the coarse bank below add to it, and the coil is
* 3.3 nH so that the pins' lag is taken back.
XCSP li_p vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 mf=1
XCSN li_n vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 mf=1

* COARSE PHASE BANK
* Switched MIM shunts on the I outputs add lag to I alone and move the I/Q gain by
* 0.01 to 0.04 dB per deg, so the coarse code leaves the gain to RC.
* The bottom plates face the switches, which sit at vss with the whole supply as drive.
XCP0P cp_p0 li_p sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12 mf=1 $ 75 fF, one coarse step
XCP1P cp_p1 li_p sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 mf=1
XMPP0 cp_p0 cp_t0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.7 ps=12.7
XMPP1 cp_p1 cp_t1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=3.48 pd=25.39 ps=25.39
XCP0N cp_n0 li_n sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12 mf=1
XCP1N cp_n1 li_n sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 mf=1
XMPN0 cp_n0 cp_t0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.7 ps=12.7
XMPN1 cp_n1 cp_t1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=3.48 pd=25.39 ps=25.39
* Bottom-plate estimate as for the DC blocks
C9 cp_p0 vss 2f
C10 cp_p1 vss 4f
C11 cp_n0 vss 2f
C12 cp_n1 vss 4f

* GATE BIAS
XRBIP i_p vcm vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kohm, 0.1 deg at 2.45 GHz, 130 ns to settle from power-up
XRBIN i_n vcm vss sky130_fd_pr__res_high_po_0p35 l=20
XRBQP q_p vcm vss sky130_fd_pr__res_high_po_0p35 l=20
XRBQN q_n vcm vss sky130_fd_pr__res_high_po_0p35 l=20
.ends
