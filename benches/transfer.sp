* log encoder transfer bench, written by benches/encoder_decks.py
* ============================================================================
*  transfer.sp    Delay against Iin from 10 nA to 1 uA
* ============================================================================

.options reltol=1e-4 method=gear
.csparam vdd_level = {vdd}

Vdd    vdd    0     pwl(0 0 0.5u {vdd})
Vsrc   vsrc   0     pwl(0 0 0.5u 1.8)
Iin    vsrc   iin   pwl(0 0 0.5u 1e-06 25.318u 1e-06 25.328u 5.62341e-07 36.412u 5.62341e-07 36.422u 3.16228e-07 47.505u 3.16228e-07 47.515u 1.77828e-07 58.599u 1.77828e-07 58.609u 1e-07 69.693u 1e-07 69.703u 5.62341e-08 80.787u 5.62341e-08 80.797u 3.16228e-08 91.001u 3.16228e-08 91.011u 1.77828e-08 101.001u 1.77828e-08 101.011u 1e-08)
Vclk   clk    0     pulse(0 {vdd} 2u 2n 2n 4.998u 10u)
Cout   out    0     50f
Xdut   vdd    0     clk   iin   out   log_encoder

.control
  tran 2n 112u 0 10n uic
  let rrep_high_v = vecmax(v(xdut.xcore.rrep_1))
  let rrep_low_v = vecmin(v(xdut.xcore.rrep_1))
  foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let node_high = vecmax(v(xdut.xcore.rrep_$node))
    let node_low = vecmin(v(xdut.xcore.rrep_$node))
    if node_high > rrep_high_v
      let rrep_high_v = node_high
    end
    if node_low < rrep_low_v
      let rrep_low_v = node_low
    end
  end
  let rrep_ceiling = vdd_level + 0.5
  if rrep_high_v > rrep_ceiling | rrep_low_v < -0.5
    echo "note: R_REP left its band (false state), run again with method=trap"
    option method=trap
    tran 2n 112u 0 10n uic
    let rrep_high_v = vecmax(v(xdut.xcore.rrep_1))
    let rrep_low_v = vecmin(v(xdut.xcore.rrep_1))
    foreach node 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let node_high = vecmax(v(xdut.xcore.rrep_$node))
      let node_low = vecmin(v(xdut.xcore.rrep_$node))
      if node_high > rrep_high_v
        let rrep_high_v = node_high
      end
      if node_low < rrep_low_v
        let rrep_low_v = node_low
      end
    end
    option method=gear
  end
  print rrep_high_v rrep_low_v
  let half = vdd_level / 2
  set halfv = "$&half"
  meas tran tclk_1u when v(clk)=$halfv rise=3
  meas tran tout_1u when v(out)=$halfv rise=1 from=22.001u to=32.001u
  let delay_1u_us = (tout_1u - tclk_1u) * 1e6
  meas tran iavg_1u avg i(Vdd) from=22.001u to=32.001u
  let idd_1u_ua = -iavg_1u * 1e6
  meas tran tcross_1u when v(xdut.ct)=v(iin) fall=1 from=22.301u to=32.001u
  let cross_1u_us = (tcross_1u - tclk_1u) * 1e6
  print delay_1u_us idd_1u_ua cross_1u_us
  meas tran tclk_562n when v(clk)=$halfv rise=4
  meas tran tout_562n when v(out)=$halfv rise=1 from=32.001u to=42.001u
  let delay_562n_us = (tout_562n - tclk_562n) * 1e6
  meas tran iavg_562n avg i(Vdd) from=32.001u to=42.001u
  let idd_562n_ua = -iavg_562n * 1e6
  print delay_562n_us idd_562n_ua
  meas tran tclk_316n when v(clk)=$halfv rise=5
  meas tran tout_316n when v(out)=$halfv rise=1 from=42.001u to=52.001u
  let delay_316n_us = (tout_316n - tclk_316n) * 1e6
  meas tran iavg_316n avg i(Vdd) from=42.001u to=52.001u
  let idd_316n_ua = -iavg_316n * 1e6
  print delay_316n_us idd_316n_ua
  meas tran tclk_178n when v(clk)=$halfv rise=6
  meas tran tout_178n when v(out)=$halfv rise=1 from=52.001u to=62.001u
  let delay_178n_us = (tout_178n - tclk_178n) * 1e6
  meas tran iavg_178n avg i(Vdd) from=52.001u to=62.001u
  let idd_178n_ua = -iavg_178n * 1e6
  print delay_178n_us idd_178n_ua
  meas tran tclk_100n when v(clk)=$halfv rise=7
  meas tran tout_100n when v(out)=$halfv rise=1 from=62.001u to=72.001u
  let delay_100n_us = (tout_100n - tclk_100n) * 1e6
  meas tran iavg_100n avg i(Vdd) from=62.001u to=72.001u
  let idd_100n_ua = -iavg_100n * 1e6
  print delay_100n_us idd_100n_ua
  meas tran tclk_56n when v(clk)=$halfv rise=8
  meas tran tout_56n when v(out)=$halfv rise=1 from=72.001u to=82.001u
  let delay_56n_us = (tout_56n - tclk_56n) * 1e6
  meas tran iavg_56n avg i(Vdd) from=72.001u to=82.001u
  let idd_56n_ua = -iavg_56n * 1e6
  print delay_56n_us idd_56n_ua
  meas tran tclk_32n when v(clk)=$halfv rise=9
  meas tran tout_32n when v(out)=$halfv rise=1 from=82.001u to=92.001u
  let delay_32n_us = (tout_32n - tclk_32n) * 1e6
  meas tran iavg_32n avg i(Vdd) from=82.001u to=92.001u
  let idd_32n_ua = -iavg_32n * 1e6
  print delay_32n_us idd_32n_ua
  meas tran tclk_18n when v(clk)=$halfv rise=10
  meas tran tout_18n when v(out)=$halfv rise=1 from=92.001u to=102.001u
  let delay_18n_us = (tout_18n - tclk_18n) * 1e6
  meas tran iavg_18n avg i(Vdd) from=92.001u to=102.001u
  let idd_18n_ua = -iavg_18n * 1e6
  print delay_18n_us idd_18n_ua
  meas tran tclk_10n when v(clk)=$halfv rise=11
  meas tran tout_10n when v(out)=$halfv rise=1 from=102.001u to=112.001u
  let delay_10n_us = (tout_10n - tclk_10n) * 1e6
  meas tran iavg_10n avg i(Vdd) from=102.001u to=112.001u
  let idd_10n_ua = -iavg_10n * 1e6
  meas tran tcross_10n when v(xdut.ct)=v(iin) fall=1 from=102.301u to=112.001u
  let cross_10n_us = (tcross_10n - tclk_10n) * 1e6
  print delay_10n_us idd_10n_ua cross_10n_us
  meas tran rstb_10n when v(xdut.rstb)=$halfv rise=1 from=102.001u
  meas tran vct_a find v(xdut.ct) at=103.501u
  meas tran vct_b find v(xdut.ct) at=106.501u
  let tau_us = 3 / ln(vct_a / vct_b)
  let v0_v = vct_a * exp(((103.501e-6 - rstb_10n) * 1e6) / tau_us)
  let rst_ns = (rstb_10n - 102.001e-6) * 1e9
  print tau_us v0_v rst_ns
  write transfer.raw v(clk) v(out)
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
