* bias reference bench: current, supply current and start-up time
* ============================================================================
*  bias_ref.sp    Reference current and start-up of bias_ref
* ============================================================================

* VDD ramps from discharged nodes in 1 us. The W 0.42 L 4 copies on VBN and
* VBP are the units that every bias device of the encoder repeats.
Vdd    vdd    0     pwl(0 0 1u {vdd})
Vmeas  vmeas  0     pwl(0 0 1u {vdd})
Vn     vmeas  dn    0
Xn     dn     vbn   0     0     sky130_fd_pr__nfet_01v8 w=0.42 l=4
Vp     dp     0     0
Xp     dp     vbp   vmeas vmeas sky130_fd_pr__pfet_01v8 w=0.42 l=4
Xdut   vdd    0     vbn   vbp   bias_ref

.control
  tran 2n 20u 0 10n uic
  let iref = i(Vn)
  meas tran iref_end find iref at=19u
  let iref_na = iref_end * 1e9
  meas tran ip_end find i(Vp) at=19u
  let iref_p_na = ip_end * 1e9
  meas tran idd_end find i(Vdd) at=19u
  let idd_na = -idd_end * 1e9
  let target = 0.9 * iref_end
  set level = "$&target"
  meas tran t90 when iref=$level rise=1
  let startup_us = t90 * 1e6
  meas tran vbn_v find v(vbn) at=19u
  meas tran vbp_v find v(vbp) at=19u
  print iref_na iref_p_na idd_na startup_us vbn_v vbp_v
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
