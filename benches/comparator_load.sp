* comparator bench: load on CT against V(CT) while the comparator decides
* ============================================================================
*  comparator_load.sp    Input load on the timing node
* ============================================================================

* CT falls at 1 V/us, close to the 0.8 V/us of the timing node at 1 V, so
* the current that the comparator draws from CT is its load times 1e6.
Vdd    vdd    0     pwl(0 0 0.5u {vdd})
Vbias  vddb   0     pwl(0 0 0.5u {vdd})
Ibn    vddb   vbn   100n
Xbn    vbn    vbn   0     0     sky130_fd_pr__nfet_01v8 w=0.42 l=4
Ibp    vbp    0     100n
Xbp    vbp    vbp   vddb  vddb  sky130_fd_pr__pfet_01v8 w=0.42 l=4

Vclk   clk    0     pwl(0 0 2u 0 2.002u {vdd})
Xreset vdd    0     clk   vbn   ct    rstb  rows_reset
Viin   iin    0     10m
Vct    ct     0     pwl(0 0 0.5u {vdd} 2.8u {vdd} 4.6u 0)
Cout   out    0     50f
Xdut   vdd    0     ct    iin   rstb  vbn   vbp   out   comparator

.control
  tran 1n 4.6u
  meas tran i_1v5 find i(Vct) at=3.1u
  meas tran i_1v0 find i(Vct) at=3.6u
  meas tran i_0v8 find i(Vct) at=3.8u
  meas tran i_0v5 find i(Vct) at=4.1u
  meas tran i_0v3 find i(Vct) at=4.3u
  meas tran i_0v1 find i(Vct) at=4.5u
  meas tran i_0v01 find i(Vct) at=4.59u
  let cload_1v5_ff = i_1v5 * 1e9
  let cload_1v0_ff = i_1v0 * 1e9
  let cload_0v8_ff = i_0v8 * 1e9
  let cload_0v5_ff = i_0v5 * 1e9
  let cload_0v3_ff = i_0v3 * 1e9
  let cload_0v1_ff = i_0v1 * 1e9
  let cload_0v01_ff = i_0v01 * 1e9
  let loads = vector(6)
  let loads[0] = cload_1v0_ff
  let loads[1] = cload_0v8_ff
  let loads[2] = cload_0v5_ff
  let loads[3] = cload_0v3_ff
  let loads[4] = cload_0v1_ff
  let loads[5] = cload_0v01_ff
  let cload_max_ff = vecmax(loads)
  print cload_1v5_ff cload_1v0_ff cload_0v8_ff cload_0v5_ff cload_0v3_ff cload_0v1_ff cload_0v01_ff
  print cload_max_ff
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
