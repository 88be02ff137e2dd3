* Comparator, preamp into StrongARM latch, out = 1 when inp > inn
.include spice/preamp.spice
.include spice/strongarm.spice
.include spice/bias.spice

.subckt comparator inp inn clk out outb vdd vss
Xbias vbn vdd vss bias
Xpre inp inn prep pren vbn vdd vss preamp
Xlatch prep pren clk out outb vdd vss strongarm

* estimated wire loads
Cvbn vbn vss 5f
Cprep prep vss 4f
Cpren pren vss 4f
.ends comparator
