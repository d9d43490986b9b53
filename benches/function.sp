* function: 32 phase states and swapped detector decisions, transient on transistors
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/vmps.spice
.include benches/function_stimulus.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vdd_ref 0 {vdd}
Iref vdd_ref iref 20u

* SOURCE, -10 DBM AVAILABLE FROM 50 OHM A SIDE, 0 V DC
Vsp sp 0 dc 0 sin(0 0.1414 2.45g 0 0 0)
Vsn sn 0 dc 0 sin(0 0.1414 2.45g 0 0 180)
Rsp sp rfin_p 50
Rsn sn rfin_n 50

* LOADS
Rlp vdd rfout_p 50
Rln vdd rfout_n 50
Xcmp_load cmp_out 0 0 vdd_logic vdd_logic cmp_q sky130_fd_sc_hd__buf_2

Xdut rfin_p rfin_n rfout_p rfout_n iref
+ i_s0 i_s1 i_s2 i_s3 i_s4 i_s5 i_s6 i_s7 i_s8 i_s9 i_sb0 i_sb1 i_sb2 i_sb3 i_sb4 i_sb5 i_sb6 i_sb7 i_sb8 i_sb9
+ q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6 q_s7 q_s8 q_s9 q_sb0 q_sb1 q_sb2 q_sb3 q_sb4 q_sb5 q_sb6 q_sb7 q_sb8 q_sb9
+ bi0 bi0b bq0 bq0b rs1_t0 rs1_t1 rs1_t2 rs1_t3 rc_t0 rc_t1 rc_t2 rc_t3
+ hold_a hold_b det_reset det_en cmp_clk cmp_out vdd 0 vmps

.save v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(cmp_out) v(vdd) i(vdd) v(xdut.i_p) v(xdut.q_p)
+ v(xdut.out_p) v(xdut.out_n) v(xdut.xi_p) v(xdut.xi_n) v(xdut.xq_p) v(xdut.xq_n)

.control
set num_threads=1
option klu

* saturation voltage of a conducting unit in each path, state 0
op
let vdsat_i = @m.xdut.xsteer.xi0u0pp.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_q = @m.xdut.xsteer.xq0u0pn.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat = vdsat_i
if vdsat_q > vdsat_i
  let vdsat = vdsat_q
end

tran 5p 612n 0 20p
wrdata function.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(cmp_out) v(vdd) i(vdd)
meas tran gm_gate_v avg v(xdut.i_p) from=150n to=196n
meas tran gm_gate_q_v avg v(xdut.q_p) from=150n to=196n

* smallest drain-source voltage of the steering units, calibration tone on
let vds_i = vecmin(v(xdut.out_p) - v(xdut.xi_p))
let vds_i2 = vecmin(v(xdut.out_n) - v(xdut.xi_n))
let vds_q = vecmin(v(xdut.out_n) - v(xdut.xq_p))
let vds_q2 = vecmin(v(xdut.out_p) - v(xdut.xq_n))
let vds_min = vds_i
if vds_i2 < vds_min
  let vds_min = vds_i2
end
if vds_q < vds_min
  let vds_min = vds_q
end
if vds_q2 < vds_min
  let vds_min = vds_q2
end
let steer_margin_mv = (vds_min - op1.vdsat) * 1000
echo "steer_margin_mv = $&steer_margin_mv"
.endc
.end
