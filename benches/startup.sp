* log encoder start-up bench, written by benches/encoder_decks.py
* ============================================================================
*  startup.sp    Delays after VDD ramps of 1 us and 10 ms
* ============================================================================

.options reltol=1e-4 method=gear
.csparam vdd_level = {vdd}
.param ramp = 1u

* the clock starts 1 us after the ramp ends
Vdd    vdd    0     pwl(0 0 {ramp} {vdd})
Vsrc   vsrc   0     pwl(0 0 {ramp} 1.8)
Iin    vsrc   iin   pwl(0 0 {ramp} 100n)
Vclk   clk    0     pulse(0 {vdd} {ramp+1u} 2n 2n 4.998u 10u)
Cout   out    0     50f
Xdut   vdd    0     clk   iin   out   log_encoder

.control
  tran 2n 22.001u 0 10n uic
  let rrep_high_fast_v = vecmax(v(xdut.xcore.rrep_1))
  let rrep_low_fast_v = vecmin(v(xdut.xcore.rrep_1))
  foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let node_high = vecmax(v(xdut.xcore.rrep_$node))
    let node_low = vecmin(v(xdut.xcore.rrep_$node))
    if node_high > rrep_high_fast_v
      let rrep_high_fast_v = node_high
    end
    if node_low < rrep_low_fast_v
      let rrep_low_fast_v = node_low
    end
  end
  let rrep_ceiling = vdd_level + 0.5
  if rrep_high_fast_v > rrep_ceiling | rrep_low_fast_v < -0.5
    echo "note: R_REP left its band (false state), run again with method=trap"
    option method=trap
    tran 2n 22.001u 0 10n uic
    let rrep_high_fast_v = vecmax(v(xdut.xcore.rrep_1))
    let rrep_low_fast_v = vecmin(v(xdut.xcore.rrep_1))
    foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let node_high = vecmax(v(xdut.xcore.rrep_$node))
      let node_low = vecmin(v(xdut.xcore.rrep_$node))
      if node_high > rrep_high_fast_v
        let rrep_high_fast_v = node_high
      end
      if node_low < rrep_low_fast_v
        let rrep_low_fast_v = node_low
      end
    end
    option method=gear
  end
  print rrep_high_fast_v rrep_low_fast_v
  let half = vdd_level / 2
  set halfv = "$&half"
  meas tran tclk_fast1 when v(clk)=$halfv rise=1
  meas tran tout_fast1 when v(out)=$halfv rise=1 from=2.001u to=12.000u
  let startup_fast1_us = (tout_fast1 - tclk_fast1) * 1e6
  print startup_fast1_us
  meas tran tclk_fast2 when v(clk)=$halfv rise=2
  meas tran tout_fast2 when v(out)=$halfv rise=1 from=12.001u to=22.000u
  let startup_fast2_us = (tout_fast2 - tclk_fast2) * 1e6
  print startup_fast2_us
  alterparam ramp = 10m
  reset
  tran 2n 10021.001u 0 1u uic
  let rrep_high_slow_v = vecmax(v(xdut.xcore.rrep_1))
  let rrep_low_slow_v = vecmin(v(xdut.xcore.rrep_1))
  foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let node_high = vecmax(v(xdut.xcore.rrep_$node))
    let node_low = vecmin(v(xdut.xcore.rrep_$node))
    if node_high > rrep_high_slow_v
      let rrep_high_slow_v = node_high
    end
    if node_low < rrep_low_slow_v
      let rrep_low_slow_v = node_low
    end
  end
  let rrep_ceiling = vdd_level + 0.5
  if rrep_high_slow_v > rrep_ceiling | rrep_low_slow_v < -0.5
    echo "note: R_REP left its band (false state), run again with method=trap"
    option method=trap
    tran 2n 10021.001u 0 1u uic
    let rrep_high_slow_v = vecmax(v(xdut.xcore.rrep_1))
    let rrep_low_slow_v = vecmin(v(xdut.xcore.rrep_1))
    foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let node_high = vecmax(v(xdut.xcore.rrep_$node))
      let node_low = vecmin(v(xdut.xcore.rrep_$node))
      if node_high > rrep_high_slow_v
        let rrep_high_slow_v = node_high
      end
      if node_low < rrep_low_slow_v
        let rrep_low_slow_v = node_low
      end
    end
    option method=gear
  end
  print rrep_high_slow_v rrep_low_slow_v
  let half = vdd_level / 2
  set halfv = "$&half"
  meas tran tclk_slow1 when v(clk)=$halfv rise=1
  meas tran tout_slow1 when v(out)=$halfv rise=1 from=10001.001u to=10011.000u
  let startup_slow1_us = (tout_slow1 - tclk_slow1) * 1e6
  print startup_slow1_us
  meas tran tclk_slow2 when v(clk)=$halfv rise=2
  meas tran tout_slow2 when v(out)=$halfv rise=1 from=10011.001u to=10021.000u
  let startup_slow2_us = (tout_slow2 - tclk_slow2) * 1e6
  print startup_slow2_us
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
