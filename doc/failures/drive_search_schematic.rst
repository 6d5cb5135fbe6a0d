Drive searched on the schematic core
====================================

The drive search of this landing ran the whole circuit with the core's schematic, to save time, while every bench simulates the extracted core. At ss_cold and 3.6 V its secant search stopped at its second try, 0.8205 V, on a drift read as zero, although 0.8005 V had given +0.67 mV a cycle. The efficiency bench on the extracted core then saw the rail rise 1.2 mV a cycle over its 40 us run and gave no value. The same search on the extracted core gave +0.180 and +1.395 mV a cycle at the first two tries and settled at 0.7975 V, which tests/cases/drives.spice now holds with its tries. ``make drives`` runs on the extracted core again, as the benches do.
