* p1db: input power sweep of one maximum-gain state at 2.45 GHz
.include cells/vmps.spice
.include benches/p1db_codes.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vdd_ref 0 {vdd}
Iref vdd_ref iref 20u

* SOURCE, 50 OHM A SIDE, 0 V DC
Vsp sp 0 dc 0 sin(0 0.01 2.45g 0 0 0)
Vsn sn 0 dc 0 sin(0 0.01 2.45g 0 0 180)
Rsp sp rfin_p 50
Rsn sn rfin_n 50

* LOADS
Rlp vdd rfout_p 50
Rln vdd rfout_n 50
Ccmp cmp_out 0 5f
Cvalid cmp_valid 0 5f

Xdut rfin_p rfin_n rfout_p rfout_n iref
+ i_s0 i_s1 i_s2 i_s3 i_s4 i_s5 i_s6 i_s7 i_s8 i_s9 i_sb0 i_sb1 i_sb2 i_sb3 i_sb4 i_sb5 i_sb6 i_sb7 i_sb8 i_sb9
+ q_s0 q_s1 q_s2 q_s3 q_s4 q_s5 q_s6 q_s7 q_s8 q_s9 q_sb0 q_sb1 q_sb2 q_sb3 q_sb4 q_sb5 q_sb6 q_sb7 q_sb8 q_sb9
+ bi0 bi0b bq0 bq0b rs1_t0 rs1_t1 rs1_t2 rs1_t3 rc_t0 rc_t1 rc_t2 rc_t3 cp_t0 cp_t1
+ hold_a hold_b det_reset det_en cmp_clk cmp_out cmp_valid vdd 0 vmps

.save v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)

.control
set num_threads=1
* open-circuit amplitude a side for -30 to +6 dBm available, 2 dB apart
let dbm = vector(19) * 2 - 30
let amplitude = sqrt(8 * 100 * 1e-3 * 10^(dbm / 10)) / 2
let n = 0
while n < 19
  let a = amplitude[n]
  alter @vsp[sin] = [ 0 $&a 2.45g 0 0 0 ]
  alter @vsn[sin] = [ 0 $&a 2.45g 0 0 180 ]
  tran 5p 8n 0 15p
  let d = dbm[n]
  wrdata p1db_$&n v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n)
  echo "level $&n $&d"
  let n = n + 1
end
.endc
.end
