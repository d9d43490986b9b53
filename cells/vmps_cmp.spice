.subckt vmps_cmp in_p in_n clk out vdd vss

* CLOCK INVERTERS
* The tail gate is driven two inverters after the reset switches, so the switches are open
* before the pair draws current. Releasing both on one edge let the switch mismatch add to
* the offset.
XM1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 clk_mid clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM27 clk_mid clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 clkb_tail clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM29 clkb_tail clk_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
XM3 tail clkb_tail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* INPUT PAIR
XM4 fp in_p tail vdd sky130_fd_pr__pfet_01v8 w=576 l=0.15 nf=96 ad=83.52 as=83.52 pd=604 ps=604 $ shortest L for the lowest |Vt| at vcm 0.8 V and ss_cold, width for 1 mV offset
XM5 fn in_n tail vdd sky130_fd_pr__pfet_01v8 w=576 l=0.15 nf=96 ad=83.52 as=83.52 pd=604 ps=604

* CROSS-COUPLED LATCH
XM6 on op fp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=2.32 pd=20.64 ps=20.64
XM7 op on fn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=2.32 pd=20.64 ps=20.64
XM8 on op vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
XM9 op on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* RESET SWITCHES
* The tail is pulled to vss as well. Left floating, it drifted during reset and coupled
* through the pair into the held detector levels.
XM30 tail clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 on clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 op clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 fp clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13 fn clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT INVERTERS
* Each latch node drives one inverter, so both see the same load whatever state the SR
* latch holds. Loading them with the latch directly gave a state-dependent offset.
XM14 set_b op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 set_b op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM16 rst_b on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 rst_b on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* NAND pair with active-low inputs, because the latch nodes rest low during reset
XM18 out set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 out set_b out_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM21 out_mid outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 outb rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 outb rst_b outb_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 outb_mid out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
