.subckt comp sfo thr hit ibias vdd vss
rb ibias vss 1meg
bh hit 0 v = v(thr) > v(sfo) ? v(vdd) : 0
.ends
