Turn-off yield short with a 48 um input pair
============================================

With 48/3 um input devices the turnoff bench at ss_cold gave 96 early samples of 100 (margin 12.9 ns mean, 6.6 ns rms, least -2.55 ns), short of the 98 that the specification asks.
At 36 mV the turn-off threshold left only about two standard deviations of margin, because the latch delay at the coil slope takes 18 ns of the time to the current reversal.
A 36/3 um pair raises X and with it Voff, and the same bench gave 99 of 100 (16.7 ns mean, 7.2 ns rms), which is still a thin margin.
