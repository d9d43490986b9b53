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
XRS1PA a_p lc_p vss sky130_fd_pr__res_high_po_5p73 l=1.152 $ three in parallel, 46 ohm at code 0
XRS1PB a_p lc_p vss sky130_fd_pr__res_high_po_5p73 l=1.152
XRS1PC a_p lc_p vss sky130_fd_pr__res_high_po_5p73 l=1.152
XRS1NA a_n lc_n vss sky130_fd_pr__res_high_po_5p73 l=1.152
XRS1NB a_n lc_n vss sky130_fd_pr__res_high_po_5p73 l=1.152
XRS1NC a_n lc_n vss sky130_fd_pr__res_high_po_5p73 l=1.152

* RS1 GAIN LEGS
* The phase trim is the MIM bank on the I output below. Each of its bits also closes a
* leg beside RS1, which raises the I gain by about as much as the bank's MIM lowers it,
* so the I/Q gain moves by 0.7 dB or less over the phase trim and RC's null no longer
* follows RS1's.
* The switches float at 0 V DC with the signal on both sides.
XRS1P0 a_p rs1_p0 vss sky130_fd_pr__res_high_po_2p85 l=35.575 $ 4.56 kohm with the switch
XRS1P1 a_p rs1_p1 vss sky130_fd_pr__res_high_po_2p85 l=13.411
XRS1P2 a_p rs1_p2 vss sky130_fd_pr__res_high_po_2p85 l=5.827
XRS1P3 a_p rs1_p3 vss sky130_fd_pr__res_high_po_2p85 l=2.143
XMS1P0 rs1_p0 rs1_t0 lc_p vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMS1P1 rs1_p1 rs1_t1 lc_p vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=1 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1P2 rs1_p2 rs1_t2 lc_p vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.30 as=1.30 pd=9.58 ps=9.58
XMS1P3 rs1_p3 rs1_t3 lc_p vss sky130_fd_pr__nfet_01v8 w=18.6 l=0.15 nf=4 ad=2.70 as=2.70 pd=19.76 ps=19.76
XRS1N0 a_n rs1_n0 vss sky130_fd_pr__res_high_po_2p85 l=35.575
XRS1N1 a_n rs1_n1 vss sky130_fd_pr__res_high_po_2p85 l=13.411
XRS1N2 a_n rs1_n2 vss sky130_fd_pr__res_high_po_2p85 l=5.827
XRS1N3 a_n rs1_n3 vss sky130_fd_pr__res_high_po_2p85 l=2.143
XMS1N0 rs1_n0 rs1_t0 lc_n vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMS1N1 rs1_n1 rs1_t1 lc_n vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=1 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1N2 rs1_n2 rs1_t2 lc_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.30 as=1.30 pd=9.58 ps=9.58
XMS1N3 rs1_n3 rs1_t3 lc_n vss sky130_fd_pr__nfet_01v8 w=18.6 l=0.15 nf=4 ad=2.70 as=2.70 pd=19.76 ps=19.76

* COARSE GAIN LEGS
* The same for the coarse bank, sized for its 0.3 dB a step at tt
XRPSP0 a_p ps_p0 vss sky130_fd_pr__res_high_po_2p85 l=9.243 $ 1.3 kohm with the switch
XRPSP1 a_p ps_p1 vss sky130_fd_pr__res_high_po_2p85 l=3.993
XMPSP0 ps_p0 cp_t0 lc_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPSP1 ps_p1 cp_t1 lc_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRPSN0 a_n ps_n0 vss sky130_fd_pr__res_high_po_2p85 l=9.243
XRPSN1 a_n ps_n1 vss sky130_fd_pr__res_high_po_2p85 l=3.993
XMPSN0 ps_n0 cp_t0 lc_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPSN1 ps_n1 cp_t1 lc_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CAPACITOR BRANCH
XRS2PA a_p cc_p vss sky130_fd_pr__res_high_po_5p73 l=0.66 $ three in parallel, 37 ohm, RS2 + RC = 1/(wCc)
XRS2PB a_p cc_p vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2PC a_p cc_p vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2NA a_n cc_n vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2NB a_n cc_n vss sky130_fd_pr__res_high_po_5p73 l=0.66
XRS2NC a_n cc_n vss sky130_fd_pr__res_high_po_5p73 l=0.66
XCCP cc_p fq_p sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9 mf=1 $ 1.05 pF, centres the angle at tt on coarse code 1
XCCN cc_n fq_n sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9 mf=1
* Bottom-plate estimate as for the DC blocks
C3 cc_p vss 10f
C4 cc_n vss 10f

* RC, Q SIDE
XRCQPA fq_p vss vss sky130_fd_pr__res_high_po_5p73 l=1.25 $ two in parallel, 72 ohm, sets the Q loss
XRCQPB fq_p vss vss sky130_fd_pr__res_high_po_5p73 l=1.25
XRCQNA fq_n vss vss sky130_fd_pr__res_high_po_5p73 l=1.25
XRCQNB fq_n vss vss sky130_fd_pr__res_high_po_5p73 l=1.25

* RC, I SIDE BASE
XRCIPA li_p vss vss sky130_fd_pr__res_high_po_2p85 l=1.22 $ four in parallel, 71 ohm, centres RC's null
XRCIPB li_p vss vss sky130_fd_pr__res_high_po_2p85 l=1.22
XRCIPC li_p vss vss sky130_fd_pr__res_high_po_2p85 l=1.22
XRCIPD li_p vss vss sky130_fd_pr__res_high_po_2p85 l=1.22
XRCINA li_n vss vss sky130_fd_pr__res_high_po_2p85 l=1.22
XRCINB li_n vss vss sky130_fd_pr__res_high_po_2p85 l=1.22
XRCINC li_n vss vss sky130_fd_pr__res_high_po_2p85 l=1.22
XRCIND li_n vss vss sky130_fd_pr__res_high_po_2p85 l=1.22

* RC TRIM LEGS
* The legs load the coil's input (lc), not the I output, where legs turned the I/Q angle
* by 4.5 deg against RS1 at the hot high-passive crossing. Switches sit at the vss end,
* where the signal is small. The legs are binary from 911 ohm with the switch, for at
* most 0.25 dB a code at the low-passive corners, and the top leg is 5% weaker than
* binary, because it took 0.26 dB at its step at ss_hot.
XRCP0 lc_p rc_p0 vss sky130_fd_pr__res_high_po_2p85 l=6.302
XRCP1 lc_p rc_p1 vss sky130_fd_pr__res_high_po_2p85 l=2.465
XRCP2 lc_p rc_p2 vss sky130_fd_pr__res_high_po_5p73 l=2.380
XRCP3A lc_p rc_p3 vss sky130_fd_pr__res_high_po_5p73 l=2.417
XRCP3B lc_p rc_p3 vss sky130_fd_pr__res_high_po_5p73 l=2.417
XMCP0 rc_p0 rc_t0 vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 nf=4 ad=1.81 as=1.81 pd=13.66 ps=13.66
XMCP1 rc_p1 rc_t1 vss vss sky130_fd_pr__nfet_01v8 w=25.4 l=0.15 nf=6 ad=3.68 as=3.68 pd=27.14 ps=27.14
XMCP2 rc_p2 rc_t2 vss vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=10 ad=7.54 as=7.54 pd=54.90 ps=54.90
XMCP3 rc_p3 rc_t3 vss vss sky130_fd_pr__nfet_01v8 w=103 l=0.15 nf=22 ad=14.93 as=14.93 pd=109.38 ps=109.38
XRCN0 lc_n rc_n0 vss sky130_fd_pr__res_high_po_2p85 l=6.302
XRCN1 lc_n rc_n1 vss sky130_fd_pr__res_high_po_2p85 l=2.465
XRCN2 lc_n rc_n2 vss sky130_fd_pr__res_high_po_5p73 l=2.380
XRCN3A lc_n rc_n3 vss sky130_fd_pr__res_high_po_5p73 l=2.417
XRCN3B lc_n rc_n3 vss sky130_fd_pr__res_high_po_5p73 l=2.417
XMCN0 rc_n0 rc_t0 vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 nf=4 ad=1.81 as=1.81 pd=13.66 ps=13.66
XMCN1 rc_n1 rc_t1 vss vss sky130_fd_pr__nfet_01v8 w=25.4 l=0.15 nf=6 ad=3.68 as=3.68 pd=27.14 ps=27.14
XMCN2 rc_n2 rc_t2 vss vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=10 ad=7.54 as=7.54 pd=54.90 ps=54.90
XMCN3 rc_n3 rc_t3 vss vss sky130_fd_pr__nfet_01v8 w=103 l=0.15 nf=22 ad=14.93 as=14.93 pd=109.38 ps=109.38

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

* PHASE TRIM BANK
* Binary MIM shunts on the I outputs, switched by the RS1 lines, add lag to I alone in
* nearly equal steps of about 1 deg. They also give the I output the MIM pole that makes
* the I path track the on-chip R and C as the Q path does, with the coil's pins (130 fF)
* and the coarse bank. Bottom plates face the switches, which sit at vss.
XCF0P f_p0 li_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 $ 32 fF
XCF1P f_p1 li_p sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66 mf=1
XCF2P f_p2 li_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1
XCF3P f_p3 li_p sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31 mf=1
XMFP0 f_p0 rs1_t0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP1 f_p1 rs1_t1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP2 f_p2 rs1_t2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMFP3 f_p3 rs1_t3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XCF0N f_n0 li_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1
XCF1N f_n1 li_n sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66 mf=1
XCF2N f_n2 li_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1
XCF3N f_n3 li_n sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31 mf=1
XMFN0 f_n0 rs1_t0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN1 f_n1 rs1_t1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN2 f_n2 rs1_t2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMFN3 f_n3 rs1_t3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
* Bottom-plate estimate as for the DC blocks
C9 f_p0 vss 1f
C10 f_p1 vss 2f
C11 f_p2 vss 4f
C12 f_p3 vss 8f
C13 f_n0 vss 1f
C14 f_n1 vss 2f
C15 f_n2 vss 4f
C16 f_n3 vss 8f

* COARSE PHASE BANK
* The coarse step is 6.6 phase LSBs, about seven RS1 codes. The first pass decides at
* RS1 code 4, so the phase null of a picked range lies between codes 4 and 11.
XCP0P cp_p0 li_p sky130_fd_pr__cap_mim_m3_1 w=10.28 l=10.28 mf=1 $ 211 fF
XCP1P cp_p1 li_p sky130_fd_pr__cap_mim_m3_1 w=14.53 l=14.53 mf=1
XMPP0 cp_p0 cp_t0 vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=6 ad=3.77 as=3.77 pd=27.74 ps=27.74
XMPP1 cp_p1 cp_t1 vss vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=10 ad=7.54 as=7.54 pd=54.90 ps=54.90
XCP0N cp_n0 li_n sky130_fd_pr__cap_mim_m3_1 w=10.28 l=10.28 mf=1
XCP1N cp_n1 li_n sky130_fd_pr__cap_mim_m3_1 w=14.53 l=14.53 mf=1
XMPN0 cp_n0 cp_t0 vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=6 ad=3.77 as=3.77 pd=27.74 ps=27.74
XMPN1 cp_n1 cp_t1 vss vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=10 ad=7.54 as=7.54 pd=54.90 ps=54.90
C17 cp_p0 vss 6f
C18 cp_p1 vss 13f
C19 cp_n0 vss 6f
C20 cp_n1 vss 13f

* GATE BIAS
XRBIP i_p vcm vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kohm, 0.1 deg at 2.45 GHz, 130 ns to settle from power-up
XRBIN i_n vcm vss sky130_fd_pr__res_high_po_0p35 l=20
XRBQP q_p vcm vss sky130_fd_pr__res_high_po_0p35 l=20
XRBQN q_n vcm vss sky130_fd_pr__res_high_po_0p35 l=20
.ends
