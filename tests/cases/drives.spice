* placeholder until make drives runs on the whole circuit
.param drive_tt_2p5 = 0.75
.param drive_tt_3p6 = 0.85
.param weak_drive = {drive_tt_2p5}
.param strong_drive = {drive_tt_3p6}
