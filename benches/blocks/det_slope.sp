vmps_det slope, settling, droop and current

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND BIAS STAND-INS
vdd vdd 0 {vdd}
vdet_meter vdd vdd_det 0
idet vdd vdet 10u
XMD vdet vdet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdet vdet 0 10p
ibuf vdd vbuf 60u
XMB vbuf vbuf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbuf vbuf 0 10p

* TONE
* The source stands in for the VGA loads (100 ohm a side at vdd - 0.4 V). Its amplitude
* steps by db_step between the two held levels.
.param source_amp = 0.080
.param db_step = 0.5
vlevel level 0 pwl(0 {source_amp} 34n {source_amp} 35n {source_amp*pow(10, db_step/20)})
bsp src_p 0 v = {vdd-0.4} + v(level)*sin(2*3.14159265*2.45e9*time)
bsn src_n 0 v = {vdd-0.4} - v(level)*sin(2*3.14159265*2.45e9*time)
rsp src_p out_p 100
rsn src_n out_n 100

* CONTROL LINES
vhold_a hold_a_src 0 pwl(0 0 13n 0 13.1n {vdd} 33n {vdd} 33.1n 0)
vhold_b hold_b_src 0 pwl(0 0 41n 0 41.1n {vdd} 61n {vdd} 61.1n 0)
* reset overlaps the start of each hold window, so the hold capacitor is cleared with the
* rectifier and the level is always approached from below
vreset reset_src 0 pwl(0 0 13n 0 13.1n {vdd} 15n {vdd} 15.1n 0 41n 0 41.1n {vdd} 43n {vdd} 43.1n 0)
ven en_src 0 pwl(0 {vdd} 170n {vdd} 170.1n 0)
* one comparator decision after the droop read, so its kickback stays out of the droop
vclk clk_src 0 pwl(0 0 165n 0 165.08n {vdd} 177.5n {vdd} 177.58n 0)
xbha hold_a_src 0 0 vdd vdd hold_a sky130_fd_sc_hd__buf_2
xbhb hold_b_src 0 0 vdd vdd hold_b sky130_fd_sc_hd__buf_2
xbrs reset_src 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* DETECTOR, BUFFER AND COMPARATOR
xdet out_p out_n hold_a hold_b reset en va vb vdet vdd_det 0 vmps_det
xbuf out_p out_n rfout_p rfout_n vbuf vdd 0 vmps_buf
rlp vdd rfout_p 50
rln vdd rfout_n 50
xcmp va vb clk cmp_out vdd 0 vmps_cmp
cload cmp_out 0 5f

.control
set num_threads=1
save v(cmp_out) v(va) v(vb) v(out_p) v(out_n) v(xdet.rect) i(vdet_meter) v(hold_a) v(hold_b)
tran 5p 182n 0 5p

meas tran in_pp pp v(out_p) from=5n to=9n
let in_amp_mv = in_pp/2*1000
meas tran level_a find v(va) at=36n
meas tran level_b find v(vb) at=64n
meas tran va_end find v(va) at=32.9n
meas tran va_late find v(va) at=161n
meas tran vb_late find v(vb) at=161n
meas tran i_det avg i(vdet_meter) from=3n to=9n
meas tran i_off avg i(vdet_meter) from=174n to=180n
meas tran decision find v(cmp_out) at=177n
meas tran va_after find v(va) at=181.5n
meas tran vb_after find v(vb) at=181.5n
let kick_diff_mv = ((va_after - vb_after) - (va_late - vb_late))*1000
let err_a = abs(v(va) - va_end)
meas tran t_last when err_a=1m fall=last from=13n to=32.9n
meas tran t_hold when v(hold_a)=0.85 rise=1
let settle_ns = (t_last - t_hold)*1e9
let slope_mv_per_db = (level_b - level_a)/0.5*1000
let droop_mv = (level_a - va_late)*1000
let det_current_ma = i_det*1000
let det_off_current_ua = i_off*1e6
echo "in_amp_mv = $&in_amp_mv"
echo "level_a_v = $&level_a"
echo "level_b_v = $&level_b"
echo "slope_mv_per_db = $&slope_mv_per_db"
echo "settle_ns = $&settle_ns"
echo "droop_mv = $&droop_mv"
echo "cmp_decision_v = $&decision"
echo "cmp_kick_diff_mv = $&kick_diff_mv"
echo "det_current_ma = $&det_current_ma"
echo "det_off_current_ua = $&det_off_current_ua"
.endc
.end
