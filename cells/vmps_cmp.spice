.subckt vmps_cmp in_p in_n clk out valid vdd vss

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

* INPUT PAIR
* nfet_01v8 matches 1.7 times better than pfet_01v8, so the pair needs a fifth of the
* earlier PMOS pair's area for its offset. It still pulls both floating holds down by 0.09
* to 0.17 V as the tail turns on, and with the held levels at 1 V or more it decides within
* 1 ns all the same.
XM10 d_p in_p tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=8 ad=9.28 as=9.28 pd=71.7 ps=71.7 $ 19 um2 for 0.7 mV of offset at one sigma
XM11 d_n in_n tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=8 ad=9.28 as=9.28 pd=71.7 ps=71.7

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
