* mirror_n_1to1 DC bench: gain error, input voltage and output resistance at 1 uA
* ============================================================================
*  mirror_dc.sp    DC bench of the 1:1 NMOS mirror
* ============================================================================

Vdd   vdd  0    {vdd}
Iin   vdd  in   1u
Vout  out  0    {vdd/2}
Xdut  in   out  0    mirror_n_1to1

.control
  * operating point with the output at half the supply
  op
  let iout = -i(Vout)
  let gain_error_pct = 100 * (iout / 1e-6 - 1)
  let vin_v = v(in)
  print gain_error_pct
  print vin_v

  * output resistance from a 100 mV step about half the supply; each op
  * opens a new plot, so values are carried across in variables
  let low = v(vdd) / 2 - 0.05
  let high = v(vdd) / 2 + 0.05
  set vlow = $&low
  set vhigh = $&high
  alter Vout dc = $vlow
  op
  let iout_low = -i(Vout)
  set ilow = $&iout_low
  alter Vout dc = $vhigh
  op
  let iout_high = -i(Vout)
  let rout_mohm = 0.1 / (iout_high - $ilow) / 1e6
  print rout_mohm
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
