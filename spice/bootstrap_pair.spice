* bootstrap_pair: P and N bootstrapped switches

.include spice/bootstrap_switch.spice

.subckt bootstrap_pair vip vin topp topn trk dbl vdd vss
Xp vip topp trk dbl vdd vss bootstrap_switch
Xn vin topn trk dbl vdd vss bootstrap_switch
.ends bootstrap_pair
