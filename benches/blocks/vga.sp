VGA block bench, I and Q gm stages into one steering array and load

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
VDD vdd 0 dc {vdd} pwl(0 0 100n {vdd})
IREF vdd iref 20u

* BLOCKS
XBIAS iref vcm vsteer vbuf vdet vdd 0 vmps_bias
XGMI ii_p ii_n xi_p xi_n i_b0 i_b0b vdd 0 vmps_gm
XGMQ iq_p iq_n xq_p xq_n q_b0 q_b0b vdd 0 vmps_gm
XSTEER xi_p xi_n xq_p xq_n out_p out_n i_s0 i_s1 i_s2 i_s3 i_s4 i_s5 i_s6 i_s7 i_s8 i_s9 i_sb0 i_sb1 i_sb2 i_sb3 i_sb4 i_sb5 i_sb6 i_sb7 i_sb8 i_sb9 q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6 q_s7 q_s8 q_s9 q_sb0 q_sb1 q_sb2 q_sb3 q_sb4 q_sb5 q_sb6 q_sb7 q_sb8 q_sb9 vsteer 0 vmps_steer
XLOAD out_p out_n vdd vmps_load

* INPUT SOURCES
* The 100 ohm res_high_po legs stand in for the QAF output impedance. The sources sit on
* vcm, as the QAF's RC returns each gm gate to vcm without DC.
VSIP src_ip vcm dc 0 ac 0.5
VSIN src_in vcm dc 0 ac 0.5 180
VSQP src_qp vcm dc 0 ac 0
VSQN src_qn vcm dc 0 ac 0
XRIP src_ip ii_p 0 sky130_fd_pr__res_high_po_5p73 l=0.48
XRIN src_in ii_n 0 sky130_fd_pr__res_high_po_5p73 l=0.48
XRQP src_qp iq_p 0 sky130_fd_pr__res_high_po_5p73 l=0.48
XRQN src_qn iq_n 0 sky130_fd_pr__res_high_po_5p73 l=0.48

* OUTPUT STAND-IN
* 80 fF a side for the buffer and detector inputs, plus a zero-DC probe for the node capacitance
XCOP out_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XCON out_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
IPROBE 0 out_p dc 0 ac 0

* LOGIC LINES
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
VLQ_S0 l_q_s0 0 {vdd}
XLQ_S0 l_q_s0 0 0 vdd vdd q_s0 sky130_fd_sc_hd__inv_1
VLQ_SB0 l_q_sb0 0 0
XLQ_SB0 l_q_sb0 0 0 vdd vdd q_sb0 sky130_fd_sc_hd__inv_1
VLQ_S1 l_q_s1 0 {vdd}
XLQ_S1 l_q_s1 0 0 vdd vdd q_s1 sky130_fd_sc_hd__inv_1
VLQ_SB1 l_q_sb1 0 0
XLQ_SB1 l_q_sb1 0 0 vdd vdd q_sb1 sky130_fd_sc_hd__inv_1
VLQ_S2 l_q_s2 0 {vdd}
XLQ_S2 l_q_s2 0 0 vdd vdd q_s2 sky130_fd_sc_hd__inv_1
VLQ_SB2 l_q_sb2 0 0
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
VLQ_S7 l_q_s7 0 {vdd}
XLQ_S7 l_q_s7 0 0 vdd vdd q_s7 sky130_fd_sc_hd__inv_1
VLQ_SB7 l_q_sb7 0 0
XLQ_SB7 l_q_sb7 0 0 vdd vdd q_sb7 sky130_fd_sc_hd__inv_1
VLQ_S8 l_q_s8 0 {vdd}
XLQ_S8 l_q_s8 0 0 vdd vdd q_s8 sky130_fd_sc_hd__inv_1
VLQ_SB8 l_q_sb8 0 0
XLQ_SB8 l_q_sb8 0 0 vdd vdd q_sb8 sky130_fd_sc_hd__inv_1
VLQ_S9 l_q_s9 0 {vdd}
XLQ_S9 l_q_s9 0 0 vdd vdd q_s9 sky130_fd_sc_hd__inv_1
VLQ_SB9 l_q_sb9 0 0
XLQ_SB9 l_q_sb9 0 0 vdd vdd q_sb9 sky130_fd_sc_hd__inv_1
VLQ_B0 l_q_b0 0 {vdd}
XLQ_B0 l_q_b0 0 0 vdd vdd q_b0 sky130_fd_sc_hd__inv_1
VLQ_B0B l_q_b0b 0 0
XLQ_B0B l_q_b0b 0 0 vdd vdd q_b0b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out_p) v(out_n) v(src_ip) v(src_in) v(vdd) v(vcm) v(xi_p) v(xq_p) v(vsteer) v(vbuf) v(vdet) i(vdd)

* OPERATING POINT AT I +31, Q +0.5
op
let vhi = v(vdd)
set vhi = "$&vhi"

let gm_i = 0
let gm_q = 0
foreach dev xgp0 xgn0 xgp1 xgn1 xgp2 xgn2 xgp3 xgn3
  let gm_i = gm_i + @m.xgmi.{$dev}.msky130_fd_pr__nfet_01v8[id]
  let gm_q = gm_q + @m.xgmq.{$dev}.msky130_fd_pr__nfet_01v8[id]
end
let gm_over_id = @m.xgmi.xgp0.msky130_fd_pr__nfet_01v8[gm] / @m.xgmi.xgp0.msky130_fd_pr__nfet_01v8[id]
let gm_vds = @m.xgmi.xgp0.msky130_fd_pr__nfet_01v8[vds]
let gm_vdsat = @m.xgmi.xgp0.msky130_fd_pr__nfet_01v8[vdsat]
let gm_margin = gm_vds - gm_vdsat

* STEERING MARGIN OF EVERY CONDUCTING DEVICE
let margin_worst = 10
let on_count = 0
foreach unit i0u0 q0u0 i1u0 q1u0 i2u0 q2u0 i3u0 q3u0 i3u1 q3u1 i3u2 q3u2 i3u3 q3u3 i4u0 q4u0 i4u1 q4u1 i4u2 q4u2 i4u3 q4u3 i5u0 q5u0 i5u1 q5u1 i5u2 q5u2 i5u3 q5u3 i6u0 q6u0 i6u1 q6u1 i6u2 q6u2 i6u3 q6u3 i7u0 q7u0 i7u1 q7u1 i7u2 q7u2 i7u3 q7u3 i8u0 q8u0 i8u1 q8u1 i8u2 q8u2 i8u3 q8u3 i9u0 q9u0 i9u1 q9u1 i9u2 q9u2 i9u3 q9u3
  foreach side pp pn nn np
    let id = @m.xsteer.x{$unit}{$side}.msky130_fd_pr__nfet_01v8[id]
    if id gt 5u
      let on_count = on_count + 1
      let margin = @m.xsteer.x{$unit}{$side}.msky130_fd_pr__nfet_01v8[vds] - @m.xsteer.x{$unit}{$side}.msky130_fd_pr__nfet_01v8[vdsat]
      if margin lt margin_worst
        let margin_worst = margin
      end
    end
  end
end
let margin_unit = @m.xsteer.xi0u0pp.msky130_fd_pr__nfet_01v8[vds] - @m.xsteer.xi0u0pp.msky130_fd_pr__nfet_01v8[vdsat]
let unit_vdsat = @m.xsteer.xi0u0pp.msky130_fd_pr__nfet_01v8[vdsat]
let buf_ref = @m.xbias.xbf.msky130_fd_pr__nfet_01v8[id]
let det_ref = @m.xbias.xdt.msky130_fd_pr__nfet_01v8[id]
let supply = -i(vdd)

let gm_current_i_ma = gm_i*1000
echo "gm_current_i_ma = $&gm_current_i_ma"
let gm_current_q_ma = gm_q*1000
echo "gm_current_q_ma = $&gm_current_q_ma"
echo "gm_over_id = $&gm_over_id"
let gm_margin_mv = gm_margin*1000
echo "gm_margin_mv = $&gm_margin_mv"
echo "vcm_v = $&v(vcm)"
echo "x_i_v = $&v(xi_p)"
echo "x_q_v = $&v(xq_p)"
echo "vsteer_v = $&v(vsteer)"
echo "out_v = $&v(out_p)"
let load_drop_v = v(vdd)-v(out_p)
echo "load_drop_v = $&load_drop_v"
let unit_vdsat_mv = unit_vdsat*1000
echo "unit_vdsat_mv = $&unit_vdsat_mv"
let steer_margin_mv = margin_unit*1000
echo "steer_margin_mv = $&steer_margin_mv"
let steer_margin_worst_mv = margin_worst*1000
echo "steer_margin_worst_mv = $&steer_margin_worst_mv"
echo "steer_on_devices = $&on_count"
echo "vbuf_v = $&v(vbuf)"
let vbuf_ua_per_um = buf_ref*1e6
echo "vbuf_ua_per_um = $&vbuf_ua_per_um"
echo "vdet_v = $&v(vdet)"
let vdet_ua_per_um = det_ref*1e6
echo "vdet_ua_per_um = $&vdet_ua_per_um"
let supply_ma = supply*1000
echo "supply_ma = $&supply_ma"
let power_mw = supply*v(vdd)*1000
echo "power_mw = $&power_mw"

* OUTPUT NODE CAPACITANCE
alter @vsip[acmag] = 0
alter @vsin[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 2.45g 2.45g
let out_cap = imag(1/v(out_p)) / (2*pi*2.45e9)
let out_cap_ff = real(out_cap)*1e15
echo "out_cap_ff = $&out_cap_ff"
alter @iprobe[acmag] = 0
alter @vsip[acmag] = 0.5
alter @vsin[acmag] = 0.5

* GAIN AND PHASE OVER I CODES
setplot const
let ph_max1 = -1000
let ph_min1 = 1000
let ph_max0 = -1000
let ph_min0 = 1000
let gain31 = 0
let gain27 = 0
let runs = 0
foreach b0 1 0
  if $b0 eq 1
    alter @vli_b0[dc] = 0
    alter @vli_b0b[dc] = $vhi
  else
    alter @vli_b0[dc] = $vhi
    alter @vli_b0b[dc] = 0
  end
  foreach np 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let msb = floor($np/4)
    if msb gt 7
      let msb = 7
    end
    let lsb = $np - 4*msb
    foreach seg 0 1 2 3 4 5 6 7 8 9
      if $seg lt 3
        let on = $seg lt lsb
      else
        let on = ($seg - 3) lt msb
      end
      if on
        alter @vli_s{$seg}[dc] = 0
        alter @vli_sb{$seg}[dc] = $vhi
      else
        alter @vli_s{$seg}[dc] = $vhi
        alter @vli_sb{$seg}[dc] = 0
      end
    end
    ac lin 1 2.45g 2.45g
    let const.runs = const.runs + 1
    let h = (v(out_p) - v(out_n)) / (v(src_ip) - v(src_in))
    let ph = 180/pi*cph(h)
    let mag = db(h)
    if $b0 eq 1
      let const.ph_max1 = max(const.ph_max1, ph)
      let const.ph_min1 = min(const.ph_min1, ph)
      if $np eq 31
        let const.gain31 = mag
      end
      if $np eq 29
        let const.gain27 = mag
      end
    else
      let const.ph_max0 = max(const.ph_max0, ph)
      let const.ph_min0 = min(const.ph_min0, ph)
    end
  end
end
setplot const
echo "ac_runs = $&runs"
let gain_g31_db = real(gain31)
echo "gain_g31_db = $&gain_g31_db"
let gain_g27_db = real(gain27)
echo "gain_g27_db = $&gain_g27_db"
let phase_spread_b1_deg = real(ph_max1 - ph_min1)
echo "phase_spread_b1_deg = $&phase_spread_b1_deg"
let phase_spread_b0_deg = real(ph_max0 - ph_min0)
echo "phase_spread_b0_deg = $&phase_spread_b0_deg"

* START-UP
* The vcm replica stack is a local loop, so the supply is ramped from zero and the bias
* must settle on the operating point of the last code.
op
let vcm_op = v(vcm)
let vsteer_op = v(vsteer)
set vcm_op = "$&vcm_op"
set vsteer_op = "$&vsteer_op"
tran 1n 600n
meas tran supply_start find v(vdd) at=1n
meas tran vcm_start find v(vcm) at=1n
meas tran vcm_end find v(vcm) at=590n
meas tran vsteer_end find v(vsteer) at=590n
let vcm_startup_error_mv = (vcm_end - $vcm_op) * 1000
let vsteer_startup_error_mv = (vsteer_end - $vsteer_op) * 1000
echo "vcm_startup_error_mv = $&vcm_startup_error_mv"
echo "vsteer_startup_error_mv = $&vsteer_startup_error_mv"
.endc
.end
