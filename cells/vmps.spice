* COIL CORNER
* Nominal coil. A corner that moves the coil sets these in its header too, and the
* shifter's decks repeat its lines after this file, because the last .param wins.
.param coil_l_scale=1 coil_pin_c=130f

.subckt vmps rfin_p rfin_n rfout_p rfout_n iref
+ i_s0 i_s1 i_s2 i_s3 i_s4 i_s5 i_s6 i_s7 i_s8 i_s9 i_sb0 i_sb1 i_sb2 i_sb3 i_sb4 i_sb5 i_sb6 i_sb7 i_sb8 i_sb9
+ q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6 q_s7 q_s8 q_s9 q_sb0 q_sb1 q_sb2 q_sb3 q_sb4 q_sb5 q_sb6 q_sb7 q_sb8 q_sb9
+ bi0 bi0b bq0 bq0b rs1_t0 rs1_t1 rs1_t2 rs1_t3 rc_t0 rc_t1 rc_t2 rc_t3 cp_t0 cp_t1
+ hold_a hold_b det_reset det_en cmp_clk cmp_out cmp_valid vdd vss

* INPUT FILTER
Xqaf rfin_p rfin_n lc_p lc_n li_p li_n i_p i_n q_p q_n vcm rs1_t0 rs1_t1 rs1_t2 rs1_t3
+ rc_t0 rc_t1 rc_t2 rc_t3 cp_t0 cp_t1 vss vmps_qaf
Xcoil_p lc_p li_p vss vmps_coil
Xcoil_n lc_n li_n vss vmps_coil

* FIRST STAGES
Xgm_i i_p i_n xi_p xi_n bi0 bi0b vdd vss vmps_gm
Xgm_q q_p q_n xq_p xq_n bq0 bq0b vdd vss vmps_gm

* STEERING AND LOADS
Xsteer xi_p xi_n xq_p xq_n out_p out_n
+ i_s0 i_s1 i_s2 i_s3 i_s4 i_s5 i_s6 i_s7 i_s8 i_s9 i_sb0 i_sb1 i_sb2 i_sb3 i_sb4 i_sb5 i_sb6 i_sb7 i_sb8 i_sb9
+ q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6 q_s7 q_s8 q_s9 q_sb0 q_sb1 q_sb2 q_sb3 q_sb4 q_sb5 q_sb6 q_sb7 q_sb8 q_sb9
+ vsteer vss vmps_steer
Xload out_p out_n vdd vmps_load

* OUTPUT
Xbuf out_p out_n rfout_p rfout_n vbuf vdd vss vmps_buf

* CALIBRATION DETECTOR
* The held level falls as the drive rises, so the comparator takes vb on its plus input
* and cmp_out is high when the code held on va drives the larger tone.
Xdet out_p out_n hold_a hold_b det_reset det_en va vb vdet vdd vss vmps_det
Xcmp vb va cmp_clk cmp_out cmp_valid vdd vss vmps_cmp

* BIAS
Xbias iref vcm vsteer vbuf vdet vdd vss vmps_bias

* FEED WIRES
* estimated wire loads of the QAF outputs routed to the two gm stages
Cw_ip i_p vss 15f
Cw_in i_n vss 15f
Cw_qp q_p vss 15f
Cw_qn q_n vss 15f
.ends
