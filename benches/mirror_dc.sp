* mirror_n_1to1 DC bench: gain error, input voltage and output resistance at 1 uA
* ============================================================================
*  mirror_dc.sp    DC bench of the 1:1 NMOS mirror
* ============================================================================

Vdd   vdd  0    {vdd}
Iin   vdd  in   1u
Vout  out  0    0.9
Xdut  in   out  0    mirror_n_1to1

.control
  * operating point with the output at mid-supply
  op
  let iout = -i(Vout)
  let gain_error_pct = 100 * (iout / 1e-6 - 1)
  let vin_v = v(in)
  print gain_error_pct
  print vin_v

  * output resistance from a 100 mV step about 0.9 V
  dc Vout 0.85 0.95 0.1
  let iout_step = -i(Vout)
  let rout_mohm = 0.1 / (iout_step[1] - iout_step[0]) / 1e6
  print rout_mohm
.endc
.end
