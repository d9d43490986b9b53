.subckt vmps_cmp in_p in_n clk en out valid vdd vss

* CLOCK INVERTERS
XM1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 clk_reset clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM4 clk_reset clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* The pair conducts for as long as en is high, and each device has its own source switch.
* A floating hold then sees its own device at the same terminal voltages before every
* decision, and no channel forms at the clock edge. A shared tail would let the level on
* one hold move the other through the gate capacitance. The drains fall from vdd as the
* latch resolves, so the devices are narrow and long, for little overlap capacitance.
XM5 d_p in_p s_p vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64 um2 for 0.6 mV of offset at one sigma
XM6 d_n in_n s_n vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 s_p en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 50 ohm, a few mV under the pair's current
XM8 s_n en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* CROSS-COUPLED LATCH
XM9 on op d_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XM10 op on d_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XM11 on op vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XM12 op on vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* RESET SWITCHES
XM13 on clk_reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14 op clk_reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15 d_p clk_reset vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ wide, the pair's current drops a few mV here during reset
XM16 d_n clk_reset vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* OUTPUT INVERTERS
* Each latch node drives one inverter, so both see the same load whatever state the SR
* latch holds. Loading them with the latch directly gave a state-dependent offset.
XM17 set on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 set on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM19 rst op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 rst op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* NOR pair with active-high inputs, because the latch nodes rest high during reset
XM21 out_mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 out outb out_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM23 out rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 out outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 outb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 outb out outb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM27 outb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 outb out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECISION FLAG
* valid = set XOR rst, an AOI21 of both and their NOR. Both latch nodes sit high in reset
* and fall together early in the evaluation, so only a resolved latch raises valid, and
* valid falls again with the reset.
XM29 neither set vdd_nor vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 vdd_nor rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM31 neither set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32 neither rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33 aoi_top set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM34 aoi_top rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM35 valid neither aoi_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM36 valid set aoi_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM37 aoi_mid rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM38 valid neither vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
