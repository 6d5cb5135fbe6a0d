Quiescent current in the comparator's wake band
======================================  =================  ==========================================================================
Check                                   Figure             Run
======================================  =================  ==========================================================================
quiescent, worst step, tt 3.3 V         244.1 uA           ``signoff sim signoff/adsr.toml quiescent --corner tt``
quiescent, both ac nodes at vss         60.3 uA            the same run
efficiency and pulses, ss_cold 2.5 V    92.3%, 1           ``signoff sim signoff/adsr.toml efficiency --corner ss_cold --at vdd=2.5``
efficiency and pulses, ss_hot 2.5 V     89.9%, 1           the same at ss_hot
efficiency, current left, ff_hot 3.6 V  91.7%, 44.5 mA     the same at ff_hot and 3.6 V
delay, every corner and point           12.81 to 14.59 ns  ``signoff run signoff/active_diode.toml``
Voff, every corner and point            47.6 to 95.3 mV    the same run
======================================  =================  ==========================================================================

These runs had the bias block's high-rail shunts, since taken out (failure note Current left at turn-off at ff_hot and 3.6 V); without them the clean-clone run of ``.ci/run`` gives 246.0 uA at the worst step, 0.44 of the rail, and after the later changes of the fold sources and the reference (design review A2 to A4) 243.4 uA at 0.425 of the rail. DRC and LVS passed in the same run of ``signoff/active_diode.toml``. The wake level was not measured at the other corners.
