vmps_qaf trim tables, gain and input match

.param rc_code = 8
.param rs1_code = 8
.param vhigh = {vdd}

* SUPPLY
vdd vdd 0 {vdd}

* SOURCE
* Differential drive from 50 ohm on each side, at 0 V DC
vsp src_p 0 dc 0 ac 0.5
vsn src_n 0 dc 0 ac 0.5 180
rsp src_p sense_p 50
rsn src_n sense_n 50
vip sense_p in_p 0
vin sense_n in_n 0

* BIAS
iref vdd iref 20u
XBIAS iref vcm vsteer vbuf vdet vdd 0 vmps_bias

* TRIM LINES
vrc0 rc_t0 0 {vhigh*(floor(rc_code/1)-2*floor(rc_code/2))}
vrc1 rc_t1 0 {vhigh*(floor(rc_code/2)-2*floor(rc_code/4))}
vrc2 rc_t2 0 {vhigh*(floor(rc_code/4)-2*floor(rc_code/8))}
vrc3 rc_t3 0 {vhigh*(floor(rc_code/8)-2*floor(rc_code/16))}
vrs0 rs1_t0 0 {vhigh*(floor(rs1_code/1)-2*floor(rs1_code/2))}
vrs1 rs1_t1 0 {vhigh*(floor(rs1_code/2)-2*floor(rs1_code/4))}
vrs2 rs1_t2 0 {vhigh*(floor(rs1_code/4)-2*floor(rs1_code/8))}
vrs3 rs1_t3 0 {vhigh*(floor(rs1_code/8)-2*floor(rs1_code/16))}

* DEVICE UNDER TEST
xqaf in_p in_n lc_p lc_n i_p i_n q_p q_n vcm rs1_t0 rs1_t1 rs1_t2 rs1_t3
+ rc_t0 rc_t1 rc_t2 rc_t3 0 vmps_qaf
xcoilp lc_p i_p vmps_coil
xcoiln lc_n i_n vmps_coil

* GM STAGES
* The x nodes are held at their operating level, about 0.41 V at tt
vx x 0 0.41
XGMI i_p i_n x x vdd 0 vdd 0 vmps_gm
XGMQ q_p q_n x x vdd 0 vdd 0 vmps_gm

* SWITCH ON-RESISTANCE
* Replicas of the largest switch of each trim at the vcm level with 10 mV across them
esw sw_s 0 vcm 0 1
vsw_d sw_d sw_s 0.01
XSWRC sw_d vdd sw_s 0 sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
vsw_d2 sw_d2 sw_s 0.01
XSWRS sw_d2 vdd sw_s 0 sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=169.28 ps=169.28

.control
set num_threads=1
set noaskquit

* OPERATING POINT
op
let vcm_dc = v(vcm)
let ip_dc = v(i_p)
let ip_offset = 1000*(v(i_p)-v(vcm))
let ron_rc3 = 0.01/abs(i(vsw_d))
let ron_rs3 = 0.01/abs(i(vsw_d2))
echo "vcm_dc = $&vcm_dc"
echo "i_p_dc = $&ip_dc"
echo "i_p_minus_vcm_mv = $&ip_offset"
echo "ron_rc_t3_ohm = $&ron_rc3"
echo "ron_rs1_t3_ohm = $&ron_rs3"

* MID CODE
ac lin 1 2.45g 2.45g
let hi = v(i_p)-v(i_n)
let hq = v(q_p)-v(q_n)
let vin = v(in_p)-v(in_n)
let zin = vin/i(vip)
let gain_i = 20*log10(abs(hi/vin))
let gain_q = 20*log10(abs(hq/vin))
let mid_ratio = 20*log10(abs(hi)/abs(hq))
let mid_phase = 180/pi*ph(hq/hi)
let zre = real(zin)
let zim = imag(zin)
echo "gain_i_db = $&gain_i"
echo "gain_q_db = $&gain_q"
echo "mid_ratio_db = $&mid_ratio"
echo "mid_phase_deg = $&mid_phase"
echo "zin_diff_re_ohm = $&zre"
echo "zin_diff_im_ohm = $&zim"

* TRIM TABLES
* Each ac run opens a new plot, so the running figures are carried in shell variables.
foreach mode 1 2
  set ratio_name = rc_ratio_db_
  set phase_name = rc_phase_deg_
  set step_name = rc_max_step_db
  set mono_name = rc_monotonic
  set span_ratio_name = rc_span_ratio_db
  set span_phase_name = rc_span_phase_deg
  if $mode eq 2
    set ratio_name = rs1_ratio_db_
    set phase_name = rs1_phase_deg_
    set step_name = rs1_max_step_deg
    set mono_name = rs1_monotonic
    set span_ratio_name = rs1_span_ratio_db
    set span_phase_name = rs1_span_phase_deg
  end
  set first = 1
  set largest = 0
  set rises = 0
  set falls = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $mode eq 1
      alterparam rc_code = $k
      alterparam rs1_code = 8
    else
      alterparam rc_code = 8
      alterparam rs1_code = $k
    end
    reset
    ac lin 1 2.45g 2.45g
    let hi = v(i_p)-v(i_n)
    let hq = v(q_p)-v(q_n)
    let ratio = 20*log10(abs(hi)/abs(hq))
    let phase = 180/pi*ph(hq/hi)
    echo "$ratio_name$k = $&ratio"
    echo "$phase_name$k = $&phase"
    if $mode eq 1
      let value = ratio
    else
      let value = phase
    end
    if $first eq 0
      let step = value - $previous
      let largest = $largest + (abs(step) - $largest)*(abs(step) gt $largest)
      let rises = $rises + (step gt 0)
      let falls = $falls + (step lt 0)
      set largest = "$&largest"
      set rises = "$&rises"
      set falls = "$&falls"
    else
      set ratio_start = "$&ratio"
      set phase_start = "$&phase"
    end
    set previous = "$&value"
    set first = 0
  end
  let monotonic = ($rises eq 15) + ($falls eq 15)
  let ratio_span = ratio - $ratio_start
  let phase_span = phase - $phase_start
  echo "$step_name = $largest"
  echo "$mono_name = $&monotonic"
  echo "$span_ratio_name = $&ratio_span"
  echo "$span_phase_name = $&phase_span"
end

* BAND AT MID CODES
alterparam rc_code = 8
alterparam rs1_code = 8
reset
ac lin 51 2.2g 2.7g
let hi = v(i_p)-v(i_n)
let hq = v(q_p)-v(q_n)
let band_phase = 180/pi*ph(hq/hi)
let band_ratio = 20*log10(abs(hi)/abs(hq))
let band_quad = maximum(abs(band_phase - 90))
let band_gain = maximum(abs(band_ratio))
echo "band_quad_err_deg = $&band_quad"
echo "band_ratio_db = $&band_gain"
.endc
.end
