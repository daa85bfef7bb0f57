* log encoder supply bench, written by benches/encoder_decks.py
* ============================================================================
*  supply.sp    Delay shift with VDD at 0.9 and 1.1 times
* ============================================================================

* CLK comes from logic on the same supply, so it follows VDD
.param scale = 1
.options reltol=1e-4 method=gear
.csparam vdd_level = {vdd}

Vdd    vdd    0     pwl(0 0 0.5u {vdd*scale})
Vsrc   vsrc   0     pwl(0 0 0.5u 1.8)
Iin    vsrc   iin   pwl(0 0 0.5u 1e-06 15.318u 1e-06 15.328u 1e-07 29.693u 1e-07 29.703u 1e-08)
Vclk   clk    0     pulse(0 {vdd*scale} 2u 2n 2n 4.998u 10u)
Cout   out    0     50f
Xdut   vdd    0     clk   iin   out   log_encoder

.control
  tran 2n 42u 0 10n uic
  let rrep_high_nom_v = vecmax(v(xdut.xcore.rrep_1))
  let rrep_low_nom_v = vecmin(v(xdut.xcore.rrep_1))
  foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let node_high = vecmax(v(xdut.xcore.rrep_$node))
    let node_low = vecmin(v(xdut.xcore.rrep_$node))
    if node_high > rrep_high_nom_v
      let rrep_high_nom_v = node_high
    end
    if node_low < rrep_low_nom_v
      let rrep_low_nom_v = node_low
    end
  end
  let rrep_ceiling = vdd_level + 0.5
  if rrep_high_nom_v > rrep_ceiling | rrep_low_nom_v < -0.5
    echo "note: R_REP left its band (false state), run again with method=trap"
    option method=trap
    tran 2n 42u 0 10n uic
    let rrep_high_nom_v = vecmax(v(xdut.xcore.rrep_1))
    let rrep_low_nom_v = vecmin(v(xdut.xcore.rrep_1))
    foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let node_high = vecmax(v(xdut.xcore.rrep_$node))
      let node_low = vecmin(v(xdut.xcore.rrep_$node))
      if node_high > rrep_high_nom_v
        let rrep_high_nom_v = node_high
      end
      if node_low < rrep_low_nom_v
        let rrep_low_nom_v = node_low
      end
    end
    option method=gear
  end
  print rrep_high_nom_v rrep_low_nom_v
  let half = vdd_level / 2
  set halfv = "$&half"
  meas tran tclk_nom_1u when v(clk)=$halfv rise=2
  meas tran tout_nom_1u when v(out)=$halfv rise=1 from=12.001u to=22.001u
  let delay_nom_1u_us = (tout_nom_1u - tclk_nom_1u) * 1e6
  meas tran iavg_nom_1u avg i(Vdd) from=12.001u to=22.001u
  let idd_nom_1u_ua = -iavg_nom_1u * 1e6
  print delay_nom_1u_us idd_nom_1u_ua
  meas tran tclk_nom_100n when v(clk)=$halfv rise=3
  meas tran tout_nom_100n when v(out)=$halfv rise=1 from=22.001u to=32.001u
  let delay_nom_100n_us = (tout_nom_100n - tclk_nom_100n) * 1e6
  meas tran iavg_nom_100n avg i(Vdd) from=22.001u to=32.001u
  let idd_nom_100n_ua = -iavg_nom_100n * 1e6
  print delay_nom_100n_us idd_nom_100n_ua
  meas tran tclk_nom_10n when v(clk)=$halfv rise=4
  meas tran tout_nom_10n when v(out)=$halfv rise=1 from=32.001u to=42.001u
  let delay_nom_10n_us = (tout_nom_10n - tclk_nom_10n) * 1e6
  meas tran iavg_nom_10n avg i(Vdd) from=32.001u to=42.001u
  let idd_nom_10n_ua = -iavg_nom_10n * 1e6
  print delay_nom_10n_us idd_nom_10n_ua
  alterparam scale = 0.9
  reset
  tran 2n 42u 0 10n uic
  let rrep_high_low_v = vecmax(v(xdut.xcore.rrep_1))
  let rrep_low_low_v = vecmin(v(xdut.xcore.rrep_1))
  foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let node_high = vecmax(v(xdut.xcore.rrep_$node))
    let node_low = vecmin(v(xdut.xcore.rrep_$node))
    if node_high > rrep_high_low_v
      let rrep_high_low_v = node_high
    end
    if node_low < rrep_low_low_v
      let rrep_low_low_v = node_low
    end
  end
  let rrep_ceiling = vdd_level * 0.9 + 0.5
  if rrep_high_low_v > rrep_ceiling | rrep_low_low_v < -0.5
    echo "note: R_REP left its band (false state), run again with method=trap"
    option method=trap
    tran 2n 42u 0 10n uic
    let rrep_high_low_v = vecmax(v(xdut.xcore.rrep_1))
    let rrep_low_low_v = vecmin(v(xdut.xcore.rrep_1))
    foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let node_high = vecmax(v(xdut.xcore.rrep_$node))
      let node_low = vecmin(v(xdut.xcore.rrep_$node))
      if node_high > rrep_high_low_v
        let rrep_high_low_v = node_high
      end
      if node_low < rrep_low_low_v
        let rrep_low_low_v = node_low
      end
    end
    option method=gear
  end
  print rrep_high_low_v rrep_low_low_v
  let half = vdd_level * 0.9 / 2
  set halfv = "$&half"
  meas tran tclk_low_1u when v(clk)=$halfv rise=2
  meas tran tout_low_1u when v(out)=$halfv rise=1 from=12.001u to=22.001u
  let delay_low_1u_us = (tout_low_1u - tclk_low_1u) * 1e6
  meas tran iavg_low_1u avg i(Vdd) from=12.001u to=22.001u
  let idd_low_1u_ua = -iavg_low_1u * 1e6
  print delay_low_1u_us idd_low_1u_ua
  meas tran tclk_low_100n when v(clk)=$halfv rise=3
  meas tran tout_low_100n when v(out)=$halfv rise=1 from=22.001u to=32.001u
  let delay_low_100n_us = (tout_low_100n - tclk_low_100n) * 1e6
  meas tran iavg_low_100n avg i(Vdd) from=22.001u to=32.001u
  let idd_low_100n_ua = -iavg_low_100n * 1e6
  print delay_low_100n_us idd_low_100n_ua
  meas tran tclk_low_10n when v(clk)=$halfv rise=4
  meas tran tout_low_10n when v(out)=$halfv rise=1 from=32.001u to=42.001u
  let delay_low_10n_us = (tout_low_10n - tclk_low_10n) * 1e6
  meas tran iavg_low_10n avg i(Vdd) from=32.001u to=42.001u
  let idd_low_10n_ua = -iavg_low_10n * 1e6
  print delay_low_10n_us idd_low_10n_ua
  alterparam scale = 1.1
  reset
  tran 2n 42u 0 10n uic
  let rrep_high_high_v = vecmax(v(xdut.xcore.rrep_1))
  let rrep_low_high_v = vecmin(v(xdut.xcore.rrep_1))
  foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let node_high = vecmax(v(xdut.xcore.rrep_$node))
    let node_low = vecmin(v(xdut.xcore.rrep_$node))
    if node_high > rrep_high_high_v
      let rrep_high_high_v = node_high
    end
    if node_low < rrep_low_high_v
      let rrep_low_high_v = node_low
    end
  end
  let rrep_ceiling = vdd_level * 1.1 + 0.5
  if rrep_high_high_v > rrep_ceiling | rrep_low_high_v < -0.5
    echo "note: R_REP left its band (false state), run again with method=trap"
    option method=trap
    tran 2n 42u 0 10n uic
    let rrep_high_high_v = vecmax(v(xdut.xcore.rrep_1))
    let rrep_low_high_v = vecmin(v(xdut.xcore.rrep_1))
    foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let node_high = vecmax(v(xdut.xcore.rrep_$node))
      let node_low = vecmin(v(xdut.xcore.rrep_$node))
      if node_high > rrep_high_high_v
        let rrep_high_high_v = node_high
      end
      if node_low < rrep_low_high_v
        let rrep_low_high_v = node_low
      end
    end
    option method=gear
  end
  print rrep_high_high_v rrep_low_high_v
  let half = vdd_level * 1.1 / 2
  set halfv = "$&half"
  meas tran tclk_high_1u when v(clk)=$halfv rise=2
  meas tran tout_high_1u when v(out)=$halfv rise=1 from=12.001u to=22.001u
  let delay_high_1u_us = (tout_high_1u - tclk_high_1u) * 1e6
  meas tran iavg_high_1u avg i(Vdd) from=12.001u to=22.001u
  let idd_high_1u_ua = -iavg_high_1u * 1e6
  print delay_high_1u_us idd_high_1u_ua
  meas tran tclk_high_100n when v(clk)=$halfv rise=3
  meas tran tout_high_100n when v(out)=$halfv rise=1 from=22.001u to=32.001u
  let delay_high_100n_us = (tout_high_100n - tclk_high_100n) * 1e6
  meas tran iavg_high_100n avg i(Vdd) from=22.001u to=32.001u
  let idd_high_100n_ua = -iavg_high_100n * 1e6
  print delay_high_100n_us idd_high_100n_ua
  meas tran tclk_high_10n when v(clk)=$halfv rise=4
  meas tran tout_high_10n when v(out)=$halfv rise=1 from=32.001u to=42.001u
  let delay_high_10n_us = (tout_high_10n - tclk_high_10n) * 1e6
  meas tran iavg_high_10n avg i(Vdd) from=32.001u to=42.001u
  let idd_high_10n_ua = -iavg_high_10n * 1e6
  print delay_high_10n_us idd_high_10n_ua
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
