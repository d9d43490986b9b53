vmps_buf gain, input capacitance, current and compression

* SUPPLY AND BIAS STAND-IN
vdd vdd 0 {vdd}
ibias vdd vbuf 60u
XMB vbuf vbuf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbias vbuf 0 10p

* VGA OUTPUT STAND-IN
* Each side is the 100 ohm VGA load at vdd - 0.4 V. The sine is zero for the AC run.
.param amp = 0
vcm cm 0 {vdd-0.4}
vsp src_p cm dc 0 ac 0.5 sin(0 {amp} 2.45g)
vsn src_n cm dc 0 ac 0.5 180 sin(0 {-amp} 2.45g)
rsp src_p sense_p 100
rsn src_n sense_n 100
vip sense_p in_p 0
vin sense_n in_n 0

* DEVICE UNDER TEST
xbuf in_p in_n rfout_p rfout_n vbuf vdd 0 vmps_buf
rlp vdd rfout_p 50
rln vdd rfout_n 50
vload vdd vdd_load 0

* FUNDAMENTAL PROJECTIONS
bic ic 0 v = (v(in_p)-v(in_n))*cos(2*3.14159265*2.45e9*time)
bis is 0 v = (v(in_p)-v(in_n))*sin(2*3.14159265*2.45e9*time)
boc oc 0 v = (v(rfout_p)-v(rfout_n))*cos(2*3.14159265*2.45e9*time)
bos os 0 v = (v(rfout_p)-v(rfout_n))*sin(2*3.14159265*2.45e9*time)

.control
set num_threads=1
save all

op
let ibuf_ma = (v(vdd)-v(rfout_p) + v(vdd)-v(rfout_n))/50*1000
echo "buf_current_ma = $&ibuf_ma"
echo "rfout_dc_v = $&v(rfout_p)"
echo "vbuf_v = $&v(vbuf)"

ac lin 1 2.45g 2.45g
let gain = (v(rfout_p)-v(rfout_n))/(v(in_p)-v(in_n))
let gain_db = db(gain)
let cin_ff = imag(i(vip)/v(in_p))/(2*3.14159265*2.45e9)*1e15
let phase_deg = cph(gain)*180/3.14159265
echo "gain_db = $&gain_db"
echo "gain_phase_deg = $&phase_deg"
echo "cin_ff = $&cin_ff"

* compression sweep, per-side peak amplitude in mV
set gain_list = ( )
foreach level 10 50 100 150 200 250 300 350 400
  let amp_v = $level*1e-3
  alter @vsp[sin] = [ 0 $&amp_v 2.45g ]
  alter @vsn[sin] = [ 0 -$&amp_v 2.45g ]
  tran 2p 4.1n 0 2p
  meas tran ici integ v(ic) from=1.6327n to=4.0816n
  meas tran isi integ v(is) from=1.6327n to=4.0816n
  meas tran oci integ v(oc) from=1.6327n to=4.0816n
  meas tran osi integ v(os) from=1.6327n to=4.0816n
  let level_gain = db(sqrt(oci^2+osi^2)/sqrt(ici^2+isi^2))
  echo "gain_db_at_$level = $&level_gain"
  let stored_gain = level_gain + 100
  set gain_list = ( $gain_list $&stored_gain )
end
compose levels values 10 50 100 150 200 250 300 350 400
compose stored_gains values $gain_list
let gains = stored_gains - 100
let drop = gains[0] - gains
let jdx = 0
let p1db_mv = 0
while jdx < length(levels) - 1
  if drop[jdx] < 1
    if drop[jdx+1] >= 1
      let p1db_mv = levels[jdx] + (levels[jdx+1]-levels[jdx])*(1-drop[jdx])/(drop[jdx+1]-drop[jdx])
    end
  end
  let jdx = jdx + 1
end
let ip1db_dbm = 10*log10((2*p1db_mv*1e-3)^2/2/100/1e-3)
echo "ip1db_mv_peak_per_side = $&p1db_mv"
echo "ip1db_dbm = $&ip1db_dbm"
.endc
.end
