* comparator bench: latency, input range and supply current on the timing core
* ============================================================================
*  comparator_trip.sp    Latency and range of the comparator
* ============================================================================

* the bias currents stand in for the reference of the encoder
Vdd    vdd    0     pwl(0 0 0.5u {vdd})
Vcomp  vddc   0     pwl(0 0 0.5u {vdd})
Vbias  vddb   0     pwl(0 0 0.5u {vdd})
Ibn    vddb   vbn   100n
Xbn    vbn    vbn   0     0     sky130_fd_pr__nfet_01v8 w=0.42 l=4
Ibp    vbp    0     100n
Xbp    vbp    vbp   vddb  vddb  sky130_fd_pr__pfet_01v8 w=0.42 l=4

Vclk   clk    0     pulse(0 {vdd} 2u 2n 2n 10u 20u)
Iin    vddb   iin   dc 10n
Cout   out    0     50f
Xcore  ct     iin   0     timing_core
Xreset vdd    0     clk   vbn   ct    rstb  rows_reset
Xdut   vddc   0     ct    iin   rstb  vbn   vbp   out   comparator

.control
  * one reset an input current, from the first CLK edge at 2 us; the clock
  * period is 20 us, so that the 5 nA crossing at ss falls inside it. Each
  * transient stops at least 0.9 us after its OUT edge at ss
  alter Iin dc = 5n
  tran 2n 15u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tclk when v(clk)=$halfv rise=1
  meas tran tcross when v(ct)=v(iin) fall=1 from=2.3u
  meas tran tout when v(out)=$halfv rise=1 from=2u
  let latency_5n_us = (tout - tcross) * 1e6
  let delay_5n_us = (tout - tclk) * 1e6
  print latency_5n_us delay_5n_us

  alter Iin dc = 10n
  tran 2n 12.5u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tclk when v(clk)=$halfv rise=1
  meas tran tcross when v(ct)=v(iin) fall=1 from=2.3u
  meas tran tout when v(out)=$halfv rise=1 from=2u
  let latency_10n_us = (tout - tcross) * 1e6
  let delay_10n_us = (tout - tclk) * 1e6
  print latency_10n_us delay_10n_us
  meas tran rstb_fall when v(rstb)=$halfv fall=1 from=2u
  meas tran rstb_rise when v(rstb)=$halfv rise=1 from=2u
  meas tran phg_open when v(xdut.phg)=$halfv fall=1 from=2u
  meas tran out_enable when v(xdut.xlogic.en)=$halfv fall=1 from=2.1u
  let zero_ns = (phg_open - rstb_fall) * 1e9
  let enable_ns = (out_enable - rstb_rise) * 1e9
  print zero_ns enable_ns
  meas tran idd_avg avg i(Vcomp) from=2u to=12u
  let idd_ua = -idd_avg * 1e6
  print idd_ua

  alter Iin dc = 100n
  tran 2n 9u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tclk when v(clk)=$halfv rise=1
  meas tran tcross when v(ct)=v(iin) fall=1 from=2.3u
  meas tran tout when v(out)=$halfv rise=1 from=2u
  let latency_100n_us = (tout - tcross) * 1e6
  let delay_100n_us = (tout - tclk) * 1e6
  print latency_100n_us delay_100n_us

  alter Iin dc = 1u
  tran 2n 5u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tclk when v(clk)=$halfv rise=1
  meas tran tcross when v(ct)=v(iin) fall=1 from=2.3u
  meas tran tout when v(out)=$halfv rise=1 from=2u
  let latency_1u_us = (tout - tcross) * 1e6
  let delay_1u_us = (tout - tclk) * 1e6
  print latency_1u_us delay_1u_us

  alter Iin dc = 1.4u
  tran 2n 5u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tclk when v(clk)=$halfv rise=1
  meas tran tcross when v(ct)=v(iin) fall=1 from=2.3u
  meas tran tout when v(out)=$halfv rise=1 from=2u
  let latency_1u4_us = (tout - tcross) * 1e6
  let delay_1u4_us = (tout - tclk) * 1e6
  print latency_1u4_us delay_1u4_us
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
