.subckt comparator inp inn ibias clk sample rejoin compare pd outp outn vdd vss
xpre inp inn mid_p mid_n ibias sample rejoin compare pd vdd vss preamp
xlatch mid_p mid_n clk outp outn vdd vss strongarm_latch
.ends comparator
