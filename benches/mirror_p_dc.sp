* mirror_p_bias DC bench: ratio errors of both outputs at 100 nA in
* ============================================================================
*  mirror_p_dc.sp    DC bench of the 1:2:2 PMOS bias mirror
* ============================================================================

Vdd   vdd   0    {vdd}
Iin   in    0    100n
Vo1   out1  0    {vdd/2}
Vo2   out2  0    {vdd/2}
Xdut  vdd   in   out1  out2  0    mirror_p_bias

.control
  * operating point with both outputs at half the supply
  op
  let out1_error_pct = 100 * (i(Vo1) / 200n - 1)
  let out2_error_pct = 100 * (i(Vo2) / 200n - 1)
  let vsg_v = v(vdd) - v(in)
  print out1_error_pct
  print out2_error_pct
  print vsg_v
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
