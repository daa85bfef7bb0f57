* comparator bench: ripple and drop of the pair's well node under VDD ripple
* ============================================================================
*  comparator_well.sp    Well node under supply ripple
* ============================================================================

* VDD carries a 100 mV p-p 20 MHz square ripple from 1 us; the well filter settles
* within 20 us, and the ripple is read over the last 1 us.
Vsup   vdd0   0     pwl(0 0 0.5u {vdd})
Vrip   vdd    vdd0  pulse(-0.05 0.05 1u 2n 2n 23n 50n)
Vbias  vddb   0     pwl(0 0 0.5u {vdd})
Ibn    vddb   vbn   100n
Xbn    vbn    vbn   0     0     sky130_fd_pr__nfet_01v8 w=0.42 l=4
Ibp    vbp    0     100n
Xbp    vbp    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=4

Vclk   clk    0     pwl(0 0 2u 0 2.002u {vdd})
Xreset vdd    0     clk   vbn   ct    rstb  rows_reset
Viin   iin    0     10m
Vct    ct     0     pwl(0 0 0.5u {vdd} 2.8u {vdd} 4.6u 0)
Cout   out    0     50f
Xdut   vdd    0     ct    iin   rstb  vbn   vbp   out   comparator

.control
  tran 2n 21u
  meas tran vw_max max v(xdut.vw) from=20u to=21u
  meas tran vw_min min v(xdut.vw) from=20u to=21u
  meas tran vw_avg avg v(xdut.vw) from=20u to=21u
  meas tran vdd_avg avg v(vdd) from=20u to=21u
  let vw_ripple_mv = (vw_max - vw_min) * 1e3
  let vw_drop_mv = (vdd_avg - vw_avg) * 1e3
  print vw_ripple_mv vw_drop_mv
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
