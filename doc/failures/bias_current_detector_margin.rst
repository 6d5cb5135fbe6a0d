Ready stuck low in one ss_cold mismatch sample
==============================================

Sample 17 of ``signoff sim signoff/adsr.toml shorting --corner ss_cold`` never tripped, because ``ready`` from the bias block stayed low. The current-detector level was 0.96 V against about 1.13 V nominal at ss_cold, too close to the threshold of the 2/4 detector nmos to beat its pullup. The detector nmos is now 8/1, and the loop devices were enlarged (nmos unit 8/8, mirror 16/8), which cut the reference sigma at tt from 7.6% to 2.5%; the 30 ss_cold samples then all trip.
