* comparator bench: trip point over the input range
* ============================================================================
*  comparator_range.sp    Trip point from 5 mV to 1.4 V
* ============================================================================

* The bias currents stand in for the encoder's reference, and rows_reset
* gives one reset pulse. IIN is held at each level in turn, and CT ramps
* through it at 2 mV/us after the reset, so the latency moves the trip
* point by about half a millivolt.
.param lev=0.005
Vdd    vdd    0     pwl(0 0 0.5u {vdd})
Vbias  vddb   0     pwl(0 0 0.5u {vdd})
Ibn    vddb   vbn   100n
Xbn    vbn    vbn   0     0     sky130_fd_pr__nfet_01v8 w=0.42 l=4
Ibp    vbp    0     100n
Xbp    vbp    vbp   vddb  vddb  sky130_fd_pr__pfet_01v8 w=0.42 l=4

Vclk   clk    0     pwl(0 0 2u 0 2.002u {vdd})
Xreset vdd    0     clk   vbn   ct    rstb  rows_reset
Viin   iin    0     pwl(0 0 0.5u {lev})
Vct    ct     0     pwl(0 0 0.5u {vdd} 2.6u {vdd} 3.6u {lev+0.006} 8.6u {lev-0.004})
Cout   out    0     50f
Xdut   vdd    0     ct    iin   rstb  vbn   vbp   out   comparator

* The charge that the storage switches leave is resolved at reltol 1e-5
* only. At the default 1e-3 the trip points at ff were 0.34 mV off, and
* at 1e-5 a 20 ns step reads within 2 uV of 1e-6 at 2 ns.
.options reltol=1e-5

.control
  * one run a level; the error is CT less IIN at the OUT edge
  alterparam lev=0.005
  reset
  tran 20n 8.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let trip_5m_mv = (vtrip - 0.005) * 1e3
  print trip_5m_mv
  set held_5m = $&trip_5m_mv

  alterparam lev=0.01
  reset
  tran 20n 8.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let trip_10m_mv = (vtrip - 0.01) * 1e3
  print trip_10m_mv
  set held_10m = $&trip_10m_mv

  alterparam lev=0.02
  reset
  tran 20n 8.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let trip_20m_mv = (vtrip - 0.02) * 1e3
  print trip_20m_mv
  set held_20m = $&trip_20m_mv

  alterparam lev=0.05
  reset
  tran 20n 8.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let trip_50m_mv = (vtrip - 0.05) * 1e3
  print trip_50m_mv
  set held_50m = $&trip_50m_mv

  alterparam lev=0.1
  reset
  tran 20n 8.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let trip_100m_mv = (vtrip - 0.1) * 1e3
  print trip_100m_mv
  set held_100m = $&trip_100m_mv

  alterparam lev=0.2
  reset
  tran 20n 8.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let trip_200m_mv = (vtrip - 0.2) * 1e3
  print trip_200m_mv
  set held_200m = $&trip_200m_mv

  alterparam lev=0.5
  reset
  tran 20n 8.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let trip_500m_mv = (vtrip - 0.5) * 1e3
  print trip_500m_mv
  set held_500m = $&trip_500m_mv

  alterparam lev=0.8
  reset
  tran 20n 8.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let trip_800m_mv = (vtrip - 0.8) * 1e3
  print trip_800m_mv
  set held_800m = $&trip_800m_mv

  alterparam lev=1.0
  reset
  tran 20n 8.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let trip_1v0_mv = (vtrip - 1.0) * 1e3
  print trip_1v0_mv
  set held_1v0 = $&trip_1v0_mv

  alterparam lev=1.4
  reset
  tran 20n 8.6u
  let half = vecmax(v(vdd)) / 2
  set halfv = $&half
  meas tran tout when v(out)=$halfv rise=1 from=2.6u
  meas tran vtrip find v(ct) at=tout
  let trip_1v4_mv = (vtrip - 1.4) * 1e3
  print trip_1v4_mv
  set held_1v4 = $&trip_1v4_mv
  * spread of the trip point over the range; each run made its own plot,
  * so the figures come back from variables
  let trips = vector(10)
  let trips[0] = $held_5m
  let trips[1] = $held_10m
  let trips[2] = $held_20m
  let trips[3] = $held_50m
  let trips[4] = $held_100m
  let trips[5] = $held_200m
  let trips[6] = $held_500m
  let trips[7] = $held_800m
  let trips[8] = $held_1v0
  let trips[9] = $held_1v4
  let trip_spread_mv = vecmax(trips) - vecmin(trips)
  print trip_spread_mv
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
