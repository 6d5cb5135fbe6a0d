Ready asserted at a 1.5 V rail
==============================

In the bias start-up testbench at tt, ``ready`` rose while the rail passed 1.5 V with the loop still off, and the loop itself only started near 2.4 V. The weak pullups of the start-up and current-detector nodes had their gates on the divider tap, so below 2 V they carried almost nothing and both nodes floated low. The pullups now have their gates on vss (two 0.42/20 devices in series each), and the ready NOR has long pullups, after which the loop starts near 1.5 V and ``ready`` rises only above 2 V.
