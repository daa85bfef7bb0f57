* timing_core bench: R_T C_T time constant, both resistors and their mismatch
* ============================================================================
*  timing_tau.sp    Time constant and resistors of the timing core
* ============================================================================

* The switch starts closed in the operating point. Left to find its own
* state, the op stops on a loose solution with R_T 0.05 % high.
Vpre   pre   0    {vdd}
S1     pre   ct   hold 0    release on
Vhold  hold  0    pwl(0 1 0.1u 1 0.101u 0)
Viin   iin   0    1.0
Xdut   ct    iin  0    timing_core

.model release sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
  * resistors while C_T is held at VDD
  op
  let held_current = i(Vpre)
  let held_voltage = v(ct)
  let rt_mohm = -held_voltage / held_current / 1e6
  let rrep_current = i(Viin)
  let rrep_mohm = -1.0 / rrep_current / 1e6
  let mismatch_pct = 100 * (rt_mohm / rrep_mohm - 1)
  print held_current held_voltage rrep_current
  print rt_mohm
  print rrep_mohm
  print mismatch_pct
  set heldv = $&held_voltage
  set rtv = $&rt_mohm

  * time constant from the release to 1/e of the held voltage
  tran 10n 5u
  let target = $heldv * exp(-1)
  set targetv = $&target
  meas tran tau_s trig v(hold) val=0.5 fall=1 targ v(ct) val=$targetv fall=1
  let tau_us = tau_s * 1e6
  let ct_total_pf = tau_s / ($rtv * 1e6) * 1e12
  print tau_us
  print ct_total_pf
  shell sh $ROOT/benches/run_cpu.sh
.endc
.end
