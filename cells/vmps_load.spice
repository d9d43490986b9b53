.subckt vmps_load out_p out_n vdd

* LOAD LEGS
* The legs sit over an nwell tied to vdd, because the cell has no vss port.
* Four parallel 490 ohm legs a side (122 ohm) keep the 4 mA of both paths near 0.17 mA/um of
* poly width. The drawn array's output wiring cost 1.1 dB at ss_hot, which the longer legs
* win back while the steering devices keep 360 mV of margin at the worst crossing.
XRP0 vdd out_p vdd sky130_fd_pr__res_high_po_5p73 l=7.4
XRP1 vdd out_p vdd sky130_fd_pr__res_high_po_5p73 l=7.4
XRP2 vdd out_p vdd sky130_fd_pr__res_high_po_5p73 l=7.4
XRP3 vdd out_p vdd sky130_fd_pr__res_high_po_5p73 l=7.4
XRN0 vdd out_n vdd sky130_fd_pr__res_high_po_5p73 l=7.4
XRN1 vdd out_n vdd sky130_fd_pr__res_high_po_5p73 l=7.4
XRN2 vdd out_n vdd sky130_fd_pr__res_high_po_5p73 l=7.4
XRN3 vdd out_n vdd sky130_fd_pr__res_high_po_5p73 l=7.4
.ends
