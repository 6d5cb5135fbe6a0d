Quiescent current in the comparator's wake band
===============================================

With one ac node held between the rails where its comparator wakes, the controller drew more than the 250 uA of the specification's quiescent row at tt and 3.3 V. The fault was found twice.

First fault
-----------

The inverters on ``sense`` were short, and their crowbar current beside the awake comparator gave 279.7 uA at 0.60 of the rail (design review A1). Both were made long (0.42/2 um), which moved the wake to about 0.42 of the rail. The quiescent bench of that time stepped each ac node by 0.0125 of the rail and read 243.4 uA at 0.425 of the rail.

Second fault
------------

That bench stepped over a band about 6 mV wide just above the wake level. Stepped by 0.0001 of the rail, the extracted core drew 272.66 uA at 0.4168 of the rail going up and 309.41 uA at 0.4167 going down.

Cause
~~~~~

The long wake inverter has little gain, so over a few mV of ``sense`` its output ``asleep`` sat between the rails (1.46 V at 0.4168 of the rail, with ``awake`` at 2.60 V, on the schematic core, in the runs that found the fault). The short ``awake`` inverter and the cascode-off and tail switches that ``awake`` drives were then partly on together with a partly woken comparator, which drew 227 uA against 199 uA fully awake.

Fix
~~~

The wake stage is a six-transistor Schmitt trigger. ``xmwakenfeed`` and ``xmwakepfeed`` follow ``asleep`` onto the middle nodes of the NMOS and PMOS stacks, so ``asleep`` snaps once the input device of the other side overcomes the follower, and until then it moves at most 0.18 V from its rail, while ``awake`` moves by less than 0.1 mV. The NMOS stack is 2/1 and 1/1 with a 0.42/4 follower, and the PMOS stack two 0.42/4 devices with a 0.42/4 follower. At tt the extracted core wakes at 0.374 of the rail and sleeps at 0.273. The core's layout gains four devices at the right of the comparator band, with each follower's drain rising to the channel side of the other row's ring, and its cell is 11.8 um wider.

Attempts
~~~~~~~~

1. A weak inverter from ``awake`` back to ``asleep``, with the inverter on ``sense`` kept. The loop's gain comes from the ``awake`` inverter itself, so it snaps only once that inverter is partly on. Going down, ``asleep`` rose 1.05 to 1.16 V before the snap, and the comparator alone drew 213 to 218 uA against 197 uA awake. Not kept.
2. The Schmitt trigger with all stack devices 0.42/1 and 0.42/16 followers. A follower that weak snaps only once the pull-up stack leaves triode: at ff_hot and 3.6 V ``asleep`` sagged by 1.0 V, ``awake`` rose by 47 to 71 mV and the comparator drew about 8 uA more before the wake. The followers became 0.42/4, the NMOS stack 2/1 and 1/1 for a fast wake, and the upper PMOS 0.42/4, which also moved the wake level down.
3. The same with the lower PMOS 0.42/1. The quiescent bench on the schematic gave 249.72 uA at tt, on the coarse step at 0.375 of the rail where the comparator woke, and about 245 uA in the awake states just above the wake, where the PMOS stack and its follower still conduct. The lower PMOS became 0.42/4, which took about 3 uA off those states.

Runs
~~~~

==========================================  ===============================================  ==================================================================================
Check                                       Figure                                           Run
==========================================  ===============================================  ==================================================================================
quiescent, tt, 3.3 V, before the fix        309.41 uA, ac1 stepped down to 0.4167            ``signoff sim signoff/adsr.toml quiescent --corner tt``, extracted core
quiescent, tt, 3.3 V, after the fix         244.95 uA, ac1 stepped up to 0.3737              the same
the next step up, and the static maximum    240.7 uA; 241.5 uA at 0.375 and 0.4125           a copy of that run printing every step
both ac nodes at vss                        61.1 uA                                          the same run
delay, ss_hot, 2.5 V                        turn-off 12.77 ns, turn-on 10.59 ns              ``signoff sim signoff/active_diode.toml delay --corner ss_hot --at vdd=2.5``
the same, former core                       turn-off 12.77 ns, turn-on 10.63 ns              the same, on a work tree of the commit before the fix
model agreement, tt                         92.45% model, 92.22% transistors, 0.23 points    ``signoff sim signoff/adsr.toml model --corner tt``
reference resistor fault, tt                286.1 uA                                         ``signoff sim signoff/adsr.toml quiescent --corner tt`` on a patched copy
==========================================  ===============================================  ==================================================================================

The worst figure after the fix lies on the step where the trigger snaps: 0.5 us after a step of 0.33 mV so close to the fold the comparator is still settling, and the next step reads 4.3 uA less. The bench counts it as it stands.

The wake levels and the sag before the snap come from scratch slow ramps of ``sense`` (3.3 V over 200 us) on the schematic comparator with the bias block, at tt and 3.3 V, ss_cold and ss_hot at 2.5 V and ff_hot at 3.6 V. The wake moves from 0.335 of the rail at ff_hot and 3.6 V to 0.467 at ss_cold and 2.5 V, and the sleep from 0.242 to 0.297. On a scratch ramp of ``sense`` from 0 to the rail in 40 ns, ``awake`` rises 17.29 ns ahead of the rail at ss_cold and 2.5 V, 17.89 ns at ss_hot and 2.5 V, 21.58 ns at tt and 22.89 ns at ff_hot and 3.6 V, against 17.39, 17.22, 20.16 and 20.72 ns with the former inverter.
