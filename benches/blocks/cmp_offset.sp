vmps_cmp offset search, decision time and noise estimate at two input common modes

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* 40 MHz, first rising edge at 5 ns and the second at 30 ns
vclk clk_src 0 pulse(0 {vdd} 5n 80p 80p 12.42n 25n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* INPUTS
* The common mode is set in .control to each held detector level in turn. The step source
* is zero during the search and moves the input between the two edges for the decision-time
* run. Each input sees a 0.5 pF hold capacitor behind 1 kohm.
vcm cm 0 1.20
vdiff dp cm 0
vstep ds dp pulse(0 0 20n 100p 100p 100n 200n)
ehalf_p src_p cm ds cm 0.5
ehalf_n src_n cm ds cm -0.5
rsp src_p in_p 1k
rsn src_n in_n 1k
chp in_p 0 0.5p
chn in_n 0 0.5p

* COMPARATOR
xcmp in_p in_n clk out valid vdd 0 vmps_cmp
cload out 0 5f
cvalid valid 0 5f

* NOISE REPLICA
* The input pair and tail with the current they carry early in the preamp phase, into
* resistors that hold the drains near where they start. Used only for the .noise estimate.
vrep_meter rep_src 0 0
vnn rep_n 0 1.20
vnp rep_p rep_n 0 ac 1
XN1 rep_dn rep_p rep_tail 0 sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=8 ad=9.28 as=9.28 pd=71.7 ps=71.7
XN2 rep_dp rep_n rep_tail 0 sky130_fd_pr__nfet_01v8 w=64 l=0.3 nf=8 ad=9.28 as=9.28 pd=71.7 ps=71.7
XN3 rep_tail vdd rep_src 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
rrep_p vdd rep_dp 300
rrep_n vdd rep_dn 300

.control
set num_threads=1

foreach tag 120
  let common = $tag/100
  alter vcm dc = common
  alter vnn dc = common
  alter @vstep[pulse] = [ 0 0 20n 100p 100p 100n 200n ]
  delete all
  save v(out) v(clk) v(xcmp.op) v(xcmp.on)

* bisection of the trip point, one clock edge per step
  set low = -0.008
  set high = 0.008
  repeat 16
    let mid = ($low + $high)/2
    set middle = "$&mid"
    alter vdiff dc = $middle
    tran 5p 16n
    let decided = v(out)[length(v(out))-1]
    if decided > 0.9
      set high = $middle
    else
      set low = $middle
    end
    destroy
  end
  let trip = ($low + $high)/2
  let offset_mv = trip*1000
  echo "offset_mv_cm$tag = $&offset_mv"

* decision time at 0.2 mV past the trip point, after a low decision
  let start = trip + 0.0002
  alter vdiff dc = $&start
  alter @vstep[pulse] = [ -0.0022 0 20n 100p 100p 100n 200n ]
  tran 5p 36n
  meas tran first_low find v(out) at=29n
  meas tran t_clk when v(clk)=0.85 rise=2
  meas tran t_out when v(out)=0.85 rise=1 from=29n
  meas tran t_preamp when v(xcmp.on)=1.2 fall=1 from=30n
  let decision_ns = (t_out - t_clk)*1e9
  let preamp_ns = (t_preamp - t_clk)*1e9
  echo "first_decision_v_cm$tag = $&first_low"
  echo "decision_ns_cm$tag = $&decision_ns"
  echo "preamp_ns_cm$tag = $&preamp_ns"
  set preamp_time = "$&preamp_ns"

* input noise of the preamp, white level times 1/(2 T) of the integration time
  save all
  op
  let rep_current = i(vrep_meter)*1e6
  echo "replica_current_ua_cm$tag = $&rep_current"
  noise v(rep_dp, rep_dn) vnp dec 5 1e8 1e10
  setplot previous
  let input_psd = inoise_spectrum[5]
  let noise_mv = sqrt(input_psd^2/(2*$preamp_time*1e-9))*1000
  echo "noise_estimate_mv_rms_cm$tag = $&noise_mv"
  destroy all
end
.endc
.end
