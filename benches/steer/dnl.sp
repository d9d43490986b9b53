Steering array weights and DNL at 2.45 GHz, I and Q gm stages below and the loads above

.include cells/vmps_gm.spice
.include cells/vmps_load.spice
.include cells/vmps_bias.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u

* BLOCKS
XBIAS iref vcm vsteer vbuf vdet vdd 0 vmps_bias
XGMI ii_p ii_n xi_p xi_n vdd 0 vdd 0 vmps_gm
XGMQ iq_p iq_n xq_p xq_n vdd 0 vdd 0 vmps_gm
XSTEER xi_p xi_n xq_p xq_n out_p out_n i_s0 i_s1 i_s2 i_s3 i_s4 i_s5 i_s6 i_s7 i_s8 i_s9 i_sb0 i_sb1 i_sb2 i_sb3 i_sb4 i_sb5 i_sb6 i_sb7 i_sb8 i_sb9 q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6 q_s7 q_s8 q_s9 q_sb0 q_sb1 q_sb2 q_sb3 q_sb4 q_sb5 q_sb6 q_sb7 q_sb8 q_sb9 vsteer 0 vmps_steer
XLOAD out_p out_n vdd vmps_load

* INPUTS
* 100 ohm res_high_po legs from vcm stand in for the QAF output, as in the VGA block bench
VSIP src_ip vcm dc 0 ac 0
VSIN src_in vcm dc 0 ac 0 180
VSQP src_qp vcm dc 0 ac 0
VSQN src_qn vcm dc 0 ac 0 180
XRIP src_ip ii_p 0 sky130_fd_pr__res_high_po_5p73 l=0.48
XRIN src_in ii_n 0 sky130_fd_pr__res_high_po_5p73 l=0.48
XRQP src_qp iq_p 0 sky130_fd_pr__res_high_po_5p73 l=0.48
XRQN src_qn iq_n 0 sky130_fd_pr__res_high_po_5p73 l=0.48

* OUTPUT STAND-IN
* 80 fF a side for the buffer and detector inputs
XCOP out_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XCON out_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

* SEGMENT LINES
VI_S0 i_s0 0 {vdd}
VI_SB0 i_sb0 0 0
VI_S1 i_s1 0 {vdd}
VI_SB1 i_sb1 0 0
VI_S2 i_s2 0 {vdd}
VI_SB2 i_sb2 0 0
VI_S3 i_s3 0 {vdd}
VI_SB3 i_sb3 0 0
VI_S4 i_s4 0 {vdd}
VI_SB4 i_sb4 0 0
VI_S5 i_s5 0 {vdd}
VI_SB5 i_sb5 0 0
VI_S6 i_s6 0 {vdd}
VI_SB6 i_sb6 0 0
VI_S7 i_s7 0 {vdd}
VI_SB7 i_sb7 0 0
VI_S8 i_s8 0 {vdd}
VI_SB8 i_sb8 0 0
VI_S9 i_s9 0 {vdd}
VI_SB9 i_sb9 0 0
VQ_S0 q_s0 0 {vdd}
VQ_SB0 q_sb0 0 0
VQ_S1 q_s1 0 {vdd}
VQ_SB1 q_sb1 0 0
VQ_S2 q_s2 0 {vdd}
VQ_SB2 q_sb2 0 0
VQ_S3 q_s3 0 {vdd}
VQ_SB3 q_sb3 0 0
VQ_S4 q_s4 0 {vdd}
VQ_SB4 q_sb4 0 0
VQ_S5 q_s5 0 {vdd}
VQ_SB5 q_sb5 0 0
VQ_S6 q_s6 0 {vdd}
VQ_SB6 q_sb6 0 0
VQ_S7 q_s7 0 {vdd}
VQ_SB7 q_sb7 0 0
VQ_S8 q_s8 0 {vdd}
VQ_SB8 q_sb8 0 0
VQ_S9 q_s9 0 {vdd}
VQ_SB9 q_sb9 0 0

.control
set num_threads=1
save v(vdd) v(out_p) v(out_n) v(src_ip) v(src_in) v(src_qp) v(src_qn)
op
let vhi = v(vdd)
set vhi = "$&vhi"

* WEIGHTS AND STEPS
* For each path and sign the full-scale code runs first, so the mean step is known
* when the codes are stepped from 16 to 31. Each step is projected on the mean step,
* and its DNL is that projection in mean steps less one.
setplot const
let worst = 0
let carry = 100
let runs = 0
let pnum = 0
let hr = 0
let hi = 0
let full_r = 0
let full_i = 0
let mean_r = 1
let mean_i = 0
let previous_r = 0
let previous_i = 0
let dnl = 0
foreach path i q
  foreach other i q
    foreach seg 0 1 2 3 4 5 6 7 8 9
      alter @v{$other}_s{$seg}[dc] = $vhi
      alter @v{$other}_sb{$seg}[dc] = 0
    end
    alter @vs{$other}p[acmag] = 0
    alter @vs{$other}n[acmag] = 0
  end
  alter @vs{$path}p[acmag] = 0.5
  alter @vs{$path}n[acmag] = 0.5
  foreach sign 1 -1
    foreach np 0 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      let code = $np
      if code eq 0
        let code = 31
      end
      let msb = floor(code/4)
      if msb gt 7
        let msb = 7
      end
      let lsb = code - 4*msb
      foreach seg 0 1 2 3 4 5 6 7 8 9
        if $seg lt 3
          let on = $seg lt lsb
        else
          let on = ($seg - 3) lt msb
        end
        if $sign lt 0
          let on = 1 - on
        end
        if on
          alter @v{$path}_s{$seg}[dc] = $vhi
          alter @v{$path}_sb{$seg}[dc] = 0
        else
          alter @v{$path}_s{$seg}[dc] = 0
          alter @v{$path}_sb{$seg}[dc] = $vhi
        end
      end
      ac lin 1 2.45g 2.45g
      let const.runs = const.runs + 1
      let h = (v(out_p) - v(out_n)) / (v(src_{$path}p) - v(src_{$path}n))
      let const.hr = real(h)
      let const.hi = imag(h)
      setplot const
      if $np eq 0
        let full_r = hr
        let full_i = hi
      else
        if $np eq 16
          let mean_r = (full_r - hr) / 15
          let mean_i = (full_i - hi) / 15
        else
          let step_r = hr - previous_r
          let step_i = hi - previous_i
          let dnl = (step_r*mean_r + step_i*mean_i) / (mean_r^2 + mean_i^2) - 1
          let worst = max(worst, abs(dnl))
          if (pnum eq 0) and ($sign gt 0) and ($np eq 28)
            let carry = dnl
          end
        end
        let previous_r = hr
        let previous_i = hi
      end
    end
  end
  let const.pnum = const.pnum + 1
end

setplot const
echo "ac_runs = $&runs"
let dnl_lsb = real(worst)
echo "dnl_lsb = $&dnl_lsb"
let carry_dnl_lsb = real(carry)
echo "carry_dnl_lsb = $&carry_dnl_lsb"
.endc
.end
