#!/usr/bin/env python3
# ============================================================================
#  benchgen.py    Testbench decks for the comparator study
# ============================================================================

LIB = '/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice'


def head(title, corner, seed, sub):
    # ngspice runs in the study folder, so the includes are relative to it
    s = [f'* {title}', f'.lib {LIB} {corner}', '.include ../../build/spice/timing_core.spice',
         '.include ../../build/spice/rows_reset.spice', f'.include {sub}.spice', '.option method=gear reltol=1e-4']
    if seed is not None: s.append(f'.option seed={seed}')
    return s


def bias(vsrc='vdd'):
    return [f'Ibn {vsrc} vbn 100n', 'XDbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4',
            'XPbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4',
            'XNbp vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4']


def supply(ripple_phase=None):
    if ripple_phase is None:
        return ['Vdd vdd 0 pwl(0 0 0.5u 1.8)', 'Vddc vddc 0 pwl(0 0 0.5u 1.8)']
    d = ripple_phase
    # 100 mV p-p 20 MHz square about 1.8 V, 2 ns edges
    w = f'pulse(1.75 1.85 {d}n 2n 2n 23n 50n)'
    # supply ramps up by a B-source product so the run starts from zero (uic)
    return [f'Vr0 vr0 0 {w}', 'Vramp vramp 0 pwl(0 0 0.5u 1)', 'Bdd vdd 0 v=v(vr0)*v(vramp)', 'Bddc vddc 0 v=v(vr0)*v(vramp)']


def enc(title, corner='tt', iin=10e-9, sub='comparator', seed=None, ripple=None, tstop=21.5e-6):
    s = head(title, corner, seed, sub) + supply(ripple) + bias()
    s += ['Vclk clk 0 pulse(0 1.8 1u 2n 2n 5u 10u)',
          'Xtc ct iin 0 timing_core', 'Xrr vdd 0 clk vbn ct rstb rows_reset',
          'Vis vis 0 1.8', f'Iin vis iin {iin}',
          f'Xc vddc 0 ct iin rstb vbn vbp out {sub}', 'Cout out 0 50f',
          '.control', 'set num_threads=1', f'tran 2n {tstop} 0 5n uic',
          'meas tran tclk when v(clk)=0.9 rise=2',
          'meas tran trst when v(rstb)=0.9 rise=2',
          'meas tran tx when v(ct)=v(iin) fall=1 from=11.35u',
          'meas tran tout when v(out)=0.9 rise=1 from=11.02u',
          'let lat = tout - tx', 'let dly = tout - tclk', 'print lat dly',
          'meas tran idd avg i(Vddc) from=tclk to=21.001u' if ripple is None else 'meas tran idd avg i(Bddc) from=tclk to=21.001u',
          'meas tran vwpp pp v(xc.vw) from=15u to=16u',
          'meas tran vwavg avg v(xc.vw) from=15u to=16u',
          'meas tran iinpp pp v(iin) from=15u to=16u',
          '.endc', '.end']
    return '\n'.join(s) + '\n'


def ramp(title, corner='tt', vcm=0.01, slope=4e3, sub='comparator', seed=None, tstop=None):
    # one reset (CLK at 1 us) with CT held at VDD, a fast fall to 24 mV above the crossing, then the slow ramp
    t0 = 1.4e-6                  # after RSTB rise (about 1.27 us) and phases
    vst = vcm + 0.02 + 0.004     # start of slow ramp, 24 mV above the crossing
    t1 = 2.4e-6                  # fast fall 1.8 -> vst from t0 to t1
    tc = t1 + (vst - vcm) / slope
    tend = tc + 6e-6 if tstop is None else tstop
    vend = vst - slope * (tend - t1)
    s = head(title, corner, seed, sub) + supply() + bias()
    s += ['Vclk clk 0 pulse(0 1.8 1u 2n 2n 5u 20u)',
          'Xtc ctr iin 0 timing_core', 'Xrr vdd 0 clk vbn ctr rstb rows_reset',
          f'Vct ct 0 pwl(0 1.8 {t0} 1.8 {t1} {vst} {tend} {vend})',
          'Vis vis 0 1.8', f'Iin vis iin {vcm/1e6}',
          f'Xc vddc 0 ct iin rstb vbn vbp out {sub}', 'Cout out 0 50f',
          '.control', 'set num_threads=1', f'tran 2n {tend} 0 10n uic',
          f'meas tran tout when v(out)=0.9 rise=1 from=1.5u',
          'meas tran vct find v(ct) at=tout',
          'meas tran viin find v(iin) at=tout',
          'meas tran tx when v(ct)=v(iin) fall=1 from=2.4u',
          'let lat = tout - tx', 'let vd_mv = (vct - viin)*1000', 'print lat vd_mv',
          '.endc', '.end']
    return '\n'.join(s) + '\n'


def load(title, corner='tt', sub='comparator', vcm=0.01):
    # CT is held at VDD through the reset and then falls at 0.5 V/us from an ideal source.
    # The source current divided by the slope is the load capacitance of the comparator on CT.
    s = head(title, corner, None, sub) + supply() + bias()
    s += ['Vclk clk 0 pulse(0 1.8 1u 2n 2n 5u 20u)',
          'Xtc ctr iin 0 timing_core', 'Xrr vdd 0 clk vbn ctr rstb rows_reset',
          'Vct ct 0 pwl(0 1.8 2.2u 1.8 5.8u 0)',
          'Vis vis 0 1.8', f'Iin vis iin {vcm/1e6}',
          f'Xc vddc 0 ct iin rstb vbn vbp out {sub}', 'Cout out 0 50f',
          '.control', 'set num_threads=1', 'tran 2n 5.8u 0 5n uic']
    for v in (1.0, 0.8, 0.5, 0.3, 0.1):
        t = 2.2e-6 + (1.8 - v) / 0.5e6
        s.append(f'meas tran i{int(v*10):02d} avg i(Vct) from={t-40e-9} to={t+40e-9}')
        s.append(f'let c{int(v*10):02d}_ff = -i{int(v*10):02d} / 0.5e6 * 1e15')
        s.append(f'print c{int(v*10):02d}_ff')
    s += ['.endc', '.end']
    return '\n'.join(s) + '\n'
