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
* load that changed with b0 and turned the path between the b0 states. An off dummy of
* the gm device's own kind on every drain, gated from the opposite input, cancels it: its
* source is tied to its gate, so it carries no current and its drain overlap sits at the
* gm device's own Vgd, and the two track over process, supply and temperature.
XNP0 d0_p in_n in_n vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=26 ad=7.54 as=8.12 pd=59.54 ps=64.12 $ 52 um balances tt against the hot crossings
XNN0 d0_n in_p in_p vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=26 ad=7.54 as=8.12 pd=59.54 ps=64.12
XNP1 d1_p in_n in_n vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=26 ad=7.54 as=8.12 pd=59.54 ps=64.12
XNN1 d1_n in_p in_p vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=26 ad=7.54 as=8.12 pd=59.54 ps=64.12
XNP2 d2_p in_n in_n vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=26 ad=7.54 as=8.12 pd=59.54 ps=64.12
XNN2 d2_n in_p in_p vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=26 ad=7.54 as=8.12 pd=59.54 ps=64.12
XNP3 d3_p in_n in_n vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=26 ad=7.54 as=8.12 pd=59.54 ps=64.12
XNN3 d3_n in_p in_p vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=26 ad=7.54 as=8.12 pd=59.54 ps=64.12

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
