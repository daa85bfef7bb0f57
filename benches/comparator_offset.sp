* comparator bench: trip point at 10 mV common mode after offset cancellation
* ============================================================================
*  comparator_offset.sp    Trip point at 10 mV common mode
* ============================================================================

* The bias currents stand in for the encoder's reference, and rows_reset
* gives one reset pulse, whose edges set the switches' charge. IIN is held
* at 10 mV and CT ramps through it at 0.5 mV/us after the reset, so the
* latency moves the trip point by about a quarter of a millivolt.
Vdd    vdd    0     pwl(0 0 0.5u {vdd})
Vbias  vddb   0     pwl(0 0 0.5u {vdd})
Ibn    vddb   vbn   100n
Xbn    vbn    vbn   0     0     sky130_fd_pr__nfet_01v8 w=0.42 l=4
Ibp    vbp    0     100n
Xbp    vbp    vbp   vddb  vddb  sky130_fd_pr__pfet_01v8 w=0.42 l=4

Vclk   clk    0     pwl(0 0 2u 0 2.002u {vdd})
Xreset vdd    0     clk   vbn   ct    rstb  rows_reset
Viin   iin    0     10m
Vct    ct     0     pwl(0 0 0.5u {vdd} 2.6u {vdd} 3.6u 16m 27.6u 4m)
Cout   out    0     50f
Xdut   vdd    0     ct    iin   rstb  vbn   vbp   out   comparator

* The charge that the storage switches leave is resolved at reltol 1e-6
* only. At the default 1e-3 the trip point of a sample was up to 0.4 mV
* off, and at 1e-6 a 20 ns step reads within 3 uV of a 2 ns step.
.options reltol=1e-6

.control
  tran 20n 27.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let offset_mv = (vtrip - 0.01) * 1e3
  print offset_mv
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
