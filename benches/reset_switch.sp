* rows_reset bench: switch on-resistance and reset pulse width
* ============================================================================
*  reset_switch.sp    On-resistance and pulse of the reset rows
* ============================================================================

Vdd    vdd    0     {vdd}
Vbias  vddb   0     {vdd}
Ibias  vddb   vbn   200n
Xbias  vbn    vbn   0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=4
Vclk   clk    0     pulse(0 {vdd} 1u 2n 2n 5u 10u)
Vct    ct     0     {vdd-0.01}
Xdut   vdd    0     clk  vbn  ct   rstb  rows_reset

.control
  tran 1n 2u

  * on-resistance 100 ns into the pulse, 10 mV across the switch
  meas tran switch_current find i(Vct) at=1.1u
  let ron_kohm = 0.01 / switch_current / 1e3
  print ron_kohm

  * pulse width at half the supply
  let half = v(vdd)[0] / 2
  set halfv = $&half
  meas tran rstb_fall when v(rstb)=$halfv fall=1
  meas tran rstb_rise when v(rstb)=$halfv rise=1 from=1u
  let rst_width_ns = (rstb_rise - rstb_fall) * 1e9
  print rst_width_ns
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
