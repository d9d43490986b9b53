vmps_cmp trip point and decision time at the ends of the input common-mode range

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* 40 MHz, first rising edge at 5 ns and the second at 30 ns
vclk clk_src 0 pulse(0 {vdd} 5n 80p 80p 12.42n 25n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* INPUTS
vcm cm 0 1.0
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

.control
set num_threads=1

foreach tag 100 155
  let common = $tag/100
  alter vcm dc = common
  alter @vstep[pulse] = [ 0 0 20n 100p 100p 100n 200n ]
  delete all
  save v(out) v(clk)

* bisection of the trip point, read 11 ns after the edge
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
  tran 5p 42n
  meas tran first_low find v(out) at=29n
  meas tran t_clk when v(clk)=0.85 rise=2
  meas tran t_out when v(out)=0.85 rise=1 from=29n
  let decision_ns = (t_out - t_clk)*1e9
  echo "first_decision_v_cm$tag = $&first_low"
  echo "decision_ns_cm$tag = $&decision_ns"
  destroy all
end
.endc
.end
