Turn-off delay with high wiring capacitance
===========================================

signoff extracts the core once, in Magic's typical wiring style, and simulates that netlist at every corner, so the slow corners' high capacitance never reaches the wiring. The bench ``wiring`` of the core's configuration extracts the same layout in the style of each corner's cap setting (``ngspice(hrhc)`` at ss_cold and ss_hot, ``ngspice(lrlc)`` at ff_hot, the typical style at tt) and runs the delay deck on it. With the high style the core of the first drawing missed the 15 ns of the specification's delay row at two points.

==============  ============  ==========  ==========
Corner          Wiring        2.5 V       3.6 V
==============  ============  ==========  ==========
tt              1140.9 fF     12.57 ns    12.89 ns
ss_cold         1320.8 fF     14.04 ns    15.95 ns
ss_hot          1320.8 fF     15.10 ns    14.81 ns
ff_hot          1061.0 fF     11.92 ns    12.19 ns
==============  ============  ==========  ==========

The figures are extracted, from ``signoff sim signoff/active_diode.toml wiring --corner ss_cold,tt --at vdd=2.5,3.6`` and the same command at ss_hot and ff_hot, on the first drawing. At tt the bench gave exactly the delays of the ``delay`` bench on signoff's own extraction, and its netlist held the same devices and the same capacitance between every pair of nets. The nominal turnoff run on the high-capacitance core at ss_cold and 2.5 V turned off 29.08 ns before the current reversed, against 30.22 ns on signoff's extraction.

Cause
-----

The turn-off was the slow edge at every point, and the extra 15.8% of wiring added 1.28 ns to it at ss_cold and 3.6 V (14.67 to 15.95 ns) and 1.17 ns at ss_hot and 2.5 V (13.93 to 15.10 ns). Among the internal nets the high style added most to the gate of the output stage's pull-up (``xdriver_pg``, 42.8 to 63.2 fF) and to the fold nodes (``fold1`` 42.9 to 52.5 fF, ``fold2`` 34.2 to 43.4 fF), each counted with every capacitor on the net except those to the rails, from the two extractions matched device by device.

Status
------

Met by the present circuit and drawing, with the level shifter's limited keepers, the break-before-make output stage and the redrawn layout, which the wiring bench did not change. The same command at every corner and both output points gives 10.88 to 13.70 ns, worst at ss_hot and 2.5 V, within the project's 14 ns target, with 1254.8 fF of typical wiring, 17.1% more in the high style and 7.2% less in the low one. The nominal turnoff run at ss_cold and 2.5 V gives 30.37 ns of margin on the high-capacitance core, against 31.46 ns on signoff's extraction (``signoff sim signoff/adsr.toml turnoff --corner ss_cold --samples 0``).
