* pair_p_input bench: input offset and input capacitance at 10 mV common mode
* ============================================================================
*  pair_offset.sp    Offset and input capacitance of the PMOS input pair
* ============================================================================

Vdd    vdd   0    {vdd}
Itail  vdd   tail 100n
Vcm    cm    0    0.01
Vdp    inp   cm   dc 0 ac 1
Ediff  inn   cm   inp  cm  -1
Vop    outp  0    0
Von    outn  0    0
Xdut   inp   inn  outp outn tail 0 pair_p_input

.control
  * offset: the differential input that balances the drain currents
  dc Vdp -0.01 0.01 0.0001
  let imbalance = i(Vop) - i(Von)
  meas dc half_offset when imbalance=0
  let offset_mv = 2000 * half_offset
  print offset_mv

  * capacitance into INP for a differential input at 1 MHz
  ac lin 1 1e6 1e6
  let cin_ff = abs(imag(i(Vdp))) / (2 * pi * 1e6) * 1e15
  print cin_ff
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
