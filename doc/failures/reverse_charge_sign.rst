Reverse charge read as zero
===========================

The first efficiency bench summed the ``[id]`` vector of the power PMOS instances and counted its negative part as reverse charge. A run of the bench on a bridge whose gates simply followed the opposite ac node, where the PMOS conducted with up to 1.49 V of reverse drop, still read 0%, because the model reports its current in the orientation it picks for itself, from the terminal at the higher potential. The bench now gives that magnitude the sign of the drain-to-source voltage, and the same run reads reverse charge of about 80% of the forward charge.
