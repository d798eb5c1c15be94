akispwm selector flop recovery from clear
.include cells/spwm_logic.sp
.param tclear = 20n

* supply
vvdd vdd 0 {vdd}

* release the clear through the logic's clear gate
vrelease release 0 pwl(0 {vdd} {tclear} {vdd} {tclear + 0.2n} 0)
xclr release 0 0 0 0 vdd vdd clear_b sky130_fd_sc_hd__nor3_1

* flop on CLK, and the three other flops on the clear net as its load
xff vdd 0 clk vdd clear_b vdd q q_n spwm_dff side=7
xload1 vdd 0 0 vdd clear_b vdd load1 load1_n spwm_dff
xload2 vdd 0 0 vdd clear_b vdd load2 load2_n spwm_dff
xload3 vdd 0 0 vdd clear_b vdd load3 load3_n spwm_dff

* CLK through 50 ohm, 0.5 ns edges, delay set in the sweep
vclk clk_source 0 pulse(0 {vdd} {tclear} 0.5n 0.5n 100n 400n)
rclk clk_source clk 50

.option method=gear
.ic v(q)=0 v(q_n)={vdd}
.csparam vdd_level = {vdd}
.csparam tclear_level = {tclear}
.control
* Sweep the CLK edge across the clear's release
* Each run moves the CLK edge by the offset after the release starts. The
* recovery time is the smallest CLK-after-clear_b time, both at VDD/2, from
* which every later edge sets the flop.
let half = vdd_level / 2
set recovery = -1
set clock_to_q_max = 0
set taken_all = 1
foreach offset 3.0n 2.8n 2.6n 2.4n 2.2n 2.0n 1.9n 1.8n 1.7n 1.6n 1.5n 1.4n 1.3n 1.2n 1.1n 1.0n 0.9n 0.8n 0.7n 0.6n 0.5n 0.4n 0.3n 0.2n 0.1n 0.0n -0.2n -0.4n
  let edge = tclear_level + $offset
  set edge = "$&edge"
  alter @vclk[pulse] = [ 0 $&vdd_level $edge 0.5n 0.5n 100n 400n ]
  tran 5p 100n
  meas tran t_release when v(clear_b)=$&half rise=1
  meas tran t_edge when v(clk)=$&half rise=1
  meas tran q_end find v(q) at=95n
  let separation = t_edge - t_release
  set separation = "$&separation"
  if q_end > half
    meas tran t_q when v(q)=$&half rise=1
    let clock_to_q = t_q - t_edge
    set clock_to_q = "$&clock_to_q"
    echo "offset $offset: edge $separation s after clear_b, taken, clock to q $clock_to_q s"
    if $taken_all > 0
      set recovery = "$separation"
    end
    if clock_to_q > $clock_to_q_max
      set clock_to_q_max = "$clock_to_q"
    end
  else
    echo "offset $offset: edge $separation s after clear_b, not taken"
    set taken_all = 0
  end
  destroy all
end
let recovery_ns = $recovery * 1e9
let clock_to_q_ns = $clock_to_q_max * 1e9
print recovery_ns clock_to_q_ns
.endc
.end
