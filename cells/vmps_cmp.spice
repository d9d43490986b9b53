.subckt vmps_cmp in_p in_n clk en out valid vdd vss

* BIAS
XMB1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 nr en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB1 nr nb vss sky130_fd_pr__res_high_po_0p35 l=36.4 $ 35 kohm, 30 uA at tt
XMB4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=2 ad=3.48 as=3.48 pd=30.96 ps=30.96
XMB5 nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=8 ad=11.6 as=11.6 pd=89.6 ps=89.6
XRB2 pb pr vss sky130_fd_pr__res_high_po_0p35 l=38.5 $ 37 kohm, 30 uA at tt
XMB7 pr en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB8 pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SOURCE FOLLOWERS
* Each hold drives only its own follower, whose current is fixed, so nothing on the hold
* moves when the latch fires, and a level on one hold cannot pull the other through a
* shared tail. A step on one hold still reaches the other follower's source through the
* preamplifier's gate capacitance, and the floating hold, bootstrapped by the follower,
* halves the follower's pull back. The followers carry 120 uA each, so that this settles
* within a few ns. They and the preamplifier stay on while en is high.
XMF1 vdd in_p f_p vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=18.56 as=18.56 pd=143 ps=143 $ 256 um2, 0.3 mV at one sigma
XMF2 vdd in_n f_n vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=18.56 as=18.56 pd=143 ps=143
XMF3 f_p nb vss vss sky130_fd_pr__nfet_01v8 w=96 l=8 nf=8 ad=13.92 as=13.92 pd=107.5 ps=107.5 $ long, a sink's mismatch moves its follower's level
XMF4 f_n nb vss vss sky130_fd_pr__nfet_01v8 w=96 l=8 nf=8 ad=13.92 as=13.92 pd=107.5 ps=107.5

* PREAMPLIFIER
* The followers leave 0.35 to 0.85 V, so the pair is PMOS, with its bulk on the tail
* for headroom at ss_hot. Gain near 5.
XMA1 t1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=16 ad=23.2 as=23.2 pd=179 ps=179 $ 60 uA
XMA2 y_n f_p t1 t1 sky130_fd_pr__pfet_01v8 w=192 l=3 nf=12 ad=27.84 as=27.84 pd=215 ps=215 $ 576 um2, 0.35 mV at one sigma
XMA3 y_p f_n t1 t1 sky130_fd_pr__pfet_01v8 w=192 l=3 nf=12 ad=27.84 as=27.84 pd=215 ps=215
XRA1 y_n vss vss sky130_fd_pr__res_high_po_2p85 l=130 $ 15 kohm, wide for matching
XRA2 y_p vss vss sky130_fd_pr__res_high_po_2p85 l=130

* LEVEL SHIFT
* PMOS followers lift the preamplifier's outputs back to 1.1 to 1.3 V for the latch's
* NMOS pair. The capacitors take the pair's channel charge as the tail turns on.
XML1 vss y_p g_p vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=4.64 pd=35.8 ps=35.8
XML2 vss y_n g_n vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=4.64 pd=35.8 ps=35.8
XML3 g_p pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=8 ad=11.6 as=11.6 pd=89.6 ps=89.6 $ 30 uA
XML4 g_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=8 ad=11.6 as=11.6 pd=89.6 ps=89.6
XCL1 g_p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1 $ 0.5 pF
XCL2 g_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mf=1

* CLOCK INVERTERS
* The tail gate is driven two inverters after the reset switches, so the switches are open
* before the pair draws current. Releasing both on one edge let the switch mismatch add to
* the offset.
XM1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 clk_reset clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM4 clk_reset clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 clk_mid clk_reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 clk_mid clk_reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 clk_tail clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM8 clk_tail clk_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
XM9 tail clk_tail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* LATCH INPUT PAIR
XM10 d_p g_p tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=8 ad=9.28 as=9.28 pd=71.7 ps=71.7 $ 1.1 mV at one sigma, 0.2 mV behind the preamplifier
XM11 d_n g_n tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=8 ad=9.28 as=9.28 pd=71.7 ps=71.7

* CROSS-COUPLED LATCH
XM12 on op d_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XM13 op on d_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XM14 on op vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XM15 op on vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* RESET SWITCHES
* The tail is pulled to vdd as well. Left floating, it drifted during reset and coupled
* through the pair into the held levels.
XM16 tail clk_reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 on clk_reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18 op clk_reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM19 d_p clk_reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM20 d_n clk_reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT INVERTERS
* Each latch node drives one inverter, so both see the same load whatever state the SR
* latch holds. Loading them with the latch directly gave a state-dependent offset.
XM21 set on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 set on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM23 rst op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 rst op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* NOR pair with active-high inputs, because the latch nodes rest high during reset
XM25 out_mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 out outb out_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM27 out rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 out outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM29 outb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 outb out outb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM31 outb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32 outb out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECISION FLAG
* valid = set XOR rst, an AOI21 of both and their NOR. Both latch nodes sit high in reset
* and fall together early in the evaluation, so only a resolved latch raises valid, and
* valid falls again with the reset.
XM33 neither set vdd_nor vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM34 vdd_nor rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM35 neither set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM36 neither rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM37 aoi_top set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM38 aoi_top rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM39 valid neither aoi_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM40 valid set aoi_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM41 aoi_mid rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM42 valid neither vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
