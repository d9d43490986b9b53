.subckt vmps_load out_p out_n vdd

* LOAD LEGS
* The legs sit over an nwell tied to vdd, because the cell has no vss port.
* Four parallel 400 ohm legs a side keep the 4 mA of both paths near 0.17 mA/um of poly width.
XRP0 vdd out_p vdd sky130_fd_pr__res_high_po_5p73 l=5.8
XRP1 vdd out_p vdd sky130_fd_pr__res_high_po_5p73 l=5.8
XRP2 vdd out_p vdd sky130_fd_pr__res_high_po_5p73 l=5.8
XRP3 vdd out_p vdd sky130_fd_pr__res_high_po_5p73 l=5.8
XRN0 vdd out_n vdd sky130_fd_pr__res_high_po_5p73 l=5.8
XRN1 vdd out_n vdd sky130_fd_pr__res_high_po_5p73 l=5.8
XRN2 vdd out_n vdd sky130_fd_pr__res_high_po_5p73 l=5.8
XRN3 vdd out_n vdd sky130_fd_pr__res_high_po_5p73 l=5.8
.ends
