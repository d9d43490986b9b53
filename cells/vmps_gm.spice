.subckt vmps_gm in_p in_n x_p x_n b0 b0b vdd vss

* GM CELLS
XGP0 d0_p in_p vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 $ 0.5 mA at gm/Id 14, 2 um fingers as in the vcm replica
XGN0 d0_n in_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
XGP1 d1_p in_p vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
XGN1 d1_n in_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
XGP2 d2_p in_p vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
XGN2 d2_n in_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
XGP3 d3_p in_p vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
XGN3 d3_n in_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28

* NEUTRALISATION
* Each gm drain follows its x node through the triode switch, so the gates saw a Miller
* load that changed with b0 and turned the path between the b0 states. A dummy nfet_01v8
* of the gm cell's finger on every drain cancels it, with its gate on the drain and both
* diffusions on the opposite input. The gate sits about 0.4 V under the diffusions, so the
* dummy stays accumulated, carries no current, and its overlaps track the gm device's Cgd
* over process, supply and temperature. A dummy gated from the input with its source on
* its gate conducted once hot, because its drain sat 0.4 V under its gate.
XNP0 in_n d0_p in_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=4.93 pd=36.64 ps=38.93 $ two overlaps of 32 um against one of 60 um
XNN0 in_p d0_n in_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=4.93 pd=36.64 ps=38.93
XNP1 in_n d1_p in_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=4.93 pd=36.64 ps=38.93
XNN1 in_p d1_n in_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=4.93 pd=36.64 ps=38.93
XNP2 in_n d2_p in_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=4.93 pd=36.64 ps=38.93
XNN2 in_p d2_n in_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=4.93 pd=36.64 ps=38.93
XNP3 in_n d3_p in_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=4.93 pd=36.64 ps=38.93
XNN3 in_p d3_n in_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=4.93 pd=36.64 ps=38.93

* FIXED CELL SWITCHES
* Each fixed cell also carries an off switch to the opposite x node, so every
* gm drain and both x nodes see the same devices whatever b0 is.
XSP0 x_p vdd d0_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 25 mV at 0.5 mA
XSN0 x_n vdd d0_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XDP0 x_n vss d0_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XDN0 x_p vss d0_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XSP1 x_p vdd d1_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XSN1 x_n vdd d1_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XDP1 x_n vss d1_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XDN1 x_p vss d1_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XSP2 x_p vdd d2_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XSN2 x_n vdd d2_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XDP2 x_n vss d2_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XDN2 x_p vss d2_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* COMMUTATOR
XCP3 x_p b0 d3_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XCN3 x_n b0 d3_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XXP3 x_n b0b d3_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XXN3 x_p b0b d3_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
.ends
