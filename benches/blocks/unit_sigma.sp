Steering unit current spread, both paths steered straight from their gm stages

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u

* BLOCKS
XBIAS iref vcm vsteer vbuf vdet vdd 0 vmps_bias
XGMI ii_p ii_n xi_p xi_n i_b0 i_b0b vdd 0 vmps_gm
XGMQ iq_p iq_n xq_p xq_n q_b0 q_b0b vdd 0 vmps_gm
XSTEER xi_p xi_n xq_p xq_n out_p out_n i_s0 i_s1 i_s2 i_s3 i_s4 i_s5 i_s6 i_s7 i_s8 i_s9 i_sb0 i_sb1 i_sb2 i_sb3 i_sb4 i_sb5 i_sb6 i_sb7 i_sb8 i_sb9 q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6 q_s7 q_s8 q_s9 q_sb0 q_sb1 q_sb2 q_sb3 q_sb4 q_sb5 q_sb6 q_sb7 q_sb8 q_sb9 vsteer 0 vmps_steer
XLOAD out_p out_n vdd vmps_load
XCOP out_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XCON out_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

* GM INPUTS AT VCM
* 100 ohm stand-in for the QAF output impedance
XRIP vcm ii_p 0 sky130_fd_pr__res_high_po_5p73 l=0.48
XRIN vcm ii_n 0 sky130_fd_pr__res_high_po_5p73 l=0.48
XRQP vcm iq_p 0 sky130_fd_pr__res_high_po_5p73 l=0.48
XRQN vcm iq_n 0 sky130_fd_pr__res_high_po_5p73 l=0.48

* LOGIC LINES, EVERY SEGMENT STRAIGHT AND B0 HIGH
VLI_S0 l_i_s0 0 0
XLI_S0 l_i_s0 0 0 vdd vdd i_s0 sky130_fd_sc_hd__inv_1
VLI_SB0 l_i_sb0 0 {vdd}
XLI_SB0 l_i_sb0 0 0 vdd vdd i_sb0 sky130_fd_sc_hd__inv_1
VLI_S1 l_i_s1 0 0
XLI_S1 l_i_s1 0 0 vdd vdd i_s1 sky130_fd_sc_hd__inv_1
VLI_SB1 l_i_sb1 0 {vdd}
XLI_SB1 l_i_sb1 0 0 vdd vdd i_sb1 sky130_fd_sc_hd__inv_1
VLI_S2 l_i_s2 0 0
XLI_S2 l_i_s2 0 0 vdd vdd i_s2 sky130_fd_sc_hd__inv_1
VLI_SB2 l_i_sb2 0 {vdd}
XLI_SB2 l_i_sb2 0 0 vdd vdd i_sb2 sky130_fd_sc_hd__inv_1
VLI_S3 l_i_s3 0 0
XLI_S3 l_i_s3 0 0 vdd vdd i_s3 sky130_fd_sc_hd__inv_1
VLI_SB3 l_i_sb3 0 {vdd}
XLI_SB3 l_i_sb3 0 0 vdd vdd i_sb3 sky130_fd_sc_hd__inv_1
VLI_S4 l_i_s4 0 0
XLI_S4 l_i_s4 0 0 vdd vdd i_s4 sky130_fd_sc_hd__inv_1
VLI_SB4 l_i_sb4 0 {vdd}
XLI_SB4 l_i_sb4 0 0 vdd vdd i_sb4 sky130_fd_sc_hd__inv_1
VLI_S5 l_i_s5 0 0
XLI_S5 l_i_s5 0 0 vdd vdd i_s5 sky130_fd_sc_hd__inv_1
VLI_SB5 l_i_sb5 0 {vdd}
XLI_SB5 l_i_sb5 0 0 vdd vdd i_sb5 sky130_fd_sc_hd__inv_1
VLI_S6 l_i_s6 0 0
XLI_S6 l_i_s6 0 0 vdd vdd i_s6 sky130_fd_sc_hd__inv_1
VLI_SB6 l_i_sb6 0 {vdd}
XLI_SB6 l_i_sb6 0 0 vdd vdd i_sb6 sky130_fd_sc_hd__inv_1
VLI_S7 l_i_s7 0 0
XLI_S7 l_i_s7 0 0 vdd vdd i_s7 sky130_fd_sc_hd__inv_1
VLI_SB7 l_i_sb7 0 {vdd}
XLI_SB7 l_i_sb7 0 0 vdd vdd i_sb7 sky130_fd_sc_hd__inv_1
VLI_S8 l_i_s8 0 0
XLI_S8 l_i_s8 0 0 vdd vdd i_s8 sky130_fd_sc_hd__inv_1
VLI_SB8 l_i_sb8 0 {vdd}
XLI_SB8 l_i_sb8 0 0 vdd vdd i_sb8 sky130_fd_sc_hd__inv_1
VLI_S9 l_i_s9 0 0
XLI_S9 l_i_s9 0 0 vdd vdd i_s9 sky130_fd_sc_hd__inv_1
VLI_SB9 l_i_sb9 0 {vdd}
XLI_SB9 l_i_sb9 0 0 vdd vdd i_sb9 sky130_fd_sc_hd__inv_1
VLI_B0 l_i_b0 0 0
XLI_B0 l_i_b0 0 0 vdd vdd i_b0 sky130_fd_sc_hd__inv_1
VLI_B0B l_i_b0b 0 {vdd}
XLI_B0B l_i_b0b 0 0 vdd vdd i_b0b sky130_fd_sc_hd__inv_1
VLQ_S0 l_q_s0 0 0
XLQ_S0 l_q_s0 0 0 vdd vdd q_s0 sky130_fd_sc_hd__inv_1
VLQ_SB0 l_q_sb0 0 {vdd}
XLQ_SB0 l_q_sb0 0 0 vdd vdd q_sb0 sky130_fd_sc_hd__inv_1
VLQ_S1 l_q_s1 0 0
XLQ_S1 l_q_s1 0 0 vdd vdd q_s1 sky130_fd_sc_hd__inv_1
VLQ_SB1 l_q_sb1 0 {vdd}
XLQ_SB1 l_q_sb1 0 0 vdd vdd q_sb1 sky130_fd_sc_hd__inv_1
VLQ_S2 l_q_s2 0 0
XLQ_S2 l_q_s2 0 0 vdd vdd q_s2 sky130_fd_sc_hd__inv_1
VLQ_SB2 l_q_sb2 0 {vdd}
XLQ_SB2 l_q_sb2 0 0 vdd vdd q_sb2 sky130_fd_sc_hd__inv_1
VLQ_S3 l_q_s3 0 0
XLQ_S3 l_q_s3 0 0 vdd vdd q_s3 sky130_fd_sc_hd__inv_1
VLQ_SB3 l_q_sb3 0 {vdd}
XLQ_SB3 l_q_sb3 0 0 vdd vdd q_sb3 sky130_fd_sc_hd__inv_1
VLQ_S4 l_q_s4 0 0
XLQ_S4 l_q_s4 0 0 vdd vdd q_s4 sky130_fd_sc_hd__inv_1
VLQ_SB4 l_q_sb4 0 {vdd}
XLQ_SB4 l_q_sb4 0 0 vdd vdd q_sb4 sky130_fd_sc_hd__inv_1
VLQ_S5 l_q_s5 0 0
XLQ_S5 l_q_s5 0 0 vdd vdd q_s5 sky130_fd_sc_hd__inv_1
VLQ_SB5 l_q_sb5 0 {vdd}
XLQ_SB5 l_q_sb5 0 0 vdd vdd q_sb5 sky130_fd_sc_hd__inv_1
VLQ_S6 l_q_s6 0 0
XLQ_S6 l_q_s6 0 0 vdd vdd q_s6 sky130_fd_sc_hd__inv_1
VLQ_SB6 l_q_sb6 0 {vdd}
XLQ_SB6 l_q_sb6 0 0 vdd vdd q_sb6 sky130_fd_sc_hd__inv_1
VLQ_S7 l_q_s7 0 0
XLQ_S7 l_q_s7 0 0 vdd vdd q_s7 sky130_fd_sc_hd__inv_1
VLQ_SB7 l_q_sb7 0 {vdd}
XLQ_SB7 l_q_sb7 0 0 vdd vdd q_sb7 sky130_fd_sc_hd__inv_1
VLQ_S8 l_q_s8 0 0
XLQ_S8 l_q_s8 0 0 vdd vdd q_s8 sky130_fd_sc_hd__inv_1
VLQ_SB8 l_q_sb8 0 {vdd}
XLQ_SB8 l_q_sb8 0 0 vdd vdd q_sb8 sky130_fd_sc_hd__inv_1
VLQ_S9 l_q_s9 0 0
XLQ_S9 l_q_s9 0 0 vdd vdd q_s9 sky130_fd_sc_hd__inv_1
VLQ_SB9 l_q_sb9 0 {vdd}
XLQ_SB9 l_q_sb9 0 0 vdd vdd q_sb9 sky130_fd_sc_hd__inv_1
VLQ_B0 l_q_b0 0 0
XLQ_B0 l_q_b0 0 0 vdd vdd q_b0 sky130_fd_sc_hd__inv_1
VLQ_B0B l_q_b0b 0 {vdd}
XLQ_B0B l_q_b0b 0 0 vdd vdd q_b0b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(xi_p) v(xq_p) v(vsteer)
op

* UNIT CURRENTS
* Each x node feeds 31 conducting devices, so each device is one unit of its path.
let sum_i = 0
let square_i = 0
let low_i = 1
let high_i = 0
let sum_q = 0
let square_q = 0
let low_q = 1
let high_q = 0
foreach unit i0u0 i1u0 i2u0 i3u0 i3u1 i3u2 i3u3 i4u0 i4u1 i4u2 i4u3 i5u0 i5u1 i5u2 i5u3 i6u0 i6u1 i6u2 i6u3 i7u0 i7u1 i7u2 i7u3 i8u0 i8u1 i8u2 i8u3 i9u0 i9u1 i9u2 i9u3
  foreach side pp nn
    let id = @m.xsteer.x{$unit}{$side}.msky130_fd_pr__nfet_01v8[id]
    let sum_i = sum_i + id
    let square_i = square_i + id*id
    let low_i = min(low_i, id)
    let high_i = max(high_i, id)
  end
end
foreach unit q0u0 q1u0 q2u0 q3u0 q3u1 q3u2 q3u3 q4u0 q4u1 q4u2 q4u3 q5u0 q5u1 q5u2 q5u3 q6u0 q6u1 q6u2 q6u3 q7u0 q7u1 q7u2 q7u3 q8u0 q8u1 q8u2 q8u3 q9u0 q9u1 q9u2 q9u3
  foreach side pp nn
    let id = @m.xsteer.x{$unit}{$side}.msky130_fd_pr__nfet_01v8[id]
    let sum_q = sum_q + id
    let square_q = square_q + id*id
    let low_q = min(low_q, id)
    let high_q = max(high_q, id)
  end
end

let mean_i = sum_i / 62
let mean_q = sum_q / 62
let sigma_i = sqrt(square_i/62 - mean_i*mean_i) * sqrt(62/61)
let sigma_q = sqrt(square_q/62 - mean_q*mean_q) * sqrt(62/61)
let unit_sigma_i_lsb = sigma_i / mean_i
let unit_sigma_q_lsb = sigma_q / mean_q
let unit_sigma_lsb = sqrt((unit_sigma_i_lsb^2 + unit_sigma_q_lsb^2) / 2)
let unit_mean_ua = (mean_i + mean_q) / 2 * 1e6
let unit_spread_i_lsb = (high_i - low_i) / mean_i
let unit_spread_q_lsb = (high_q - low_q) / mean_q
echo "unit_sigma_lsb = $&unit_sigma_lsb"
echo "unit_sigma_i_lsb = $&unit_sigma_i_lsb"
echo "unit_sigma_q_lsb = $&unit_sigma_q_lsb"
echo "unit_mean_ua = $&unit_mean_ua"
echo "unit_spread_i_lsb = $&unit_spread_i_lsb"
echo "unit_spread_q_lsb = $&unit_spread_q_lsb"
echo "x_i_v = $&v(xi_p)"
echo "vsteer_v = $&v(vsteer)"
.endc
.end
