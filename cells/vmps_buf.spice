.subckt vmps_buf in_p in_n rfout_p rfout_n vbuf vdd vss

* INPUT COUPLING
XC1 in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=1 $ 2 pF, large against the gate to limit the division
XC2 in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=1
* Bottom plates face in_p/in_n. The kit model has no bottom-plate parasitic, so it is
* added here as an estimate from the met3 area and fringe capacitance to substrate.
C1 in_p vss 17f
C2 in_n vss 17f

* GATE BIAS
XR1 vbuf gate_p vss sky130_fd_pr__res_high_po_0p35 l=9
XR2 vbuf gate_n vss sky130_fd_pr__res_high_po_0p35 l=9

* COMMON-SOURCE PAIR
XM1 rfout_n gate_p vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.15 nf=92 ad=13.34 as=13.34 pd=118.68 ps=118.68 $ 1 um fingers as in the vbuf diode, 6.5 mA
XM2 rfout_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=92 l=0.15 nf=92 ad=13.34 as=13.34 pd=118.68 ps=118.68

.ends
