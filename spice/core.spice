.include stage1.spice
.include stage2.spice

.subckt core vdd vss inp inn chop out vbp vbpc vbn vbnc enb
X1 vdd vss inp inn chop out1 cn vbp vbpc vbn vbnc stage1
X2 vdd vss out1 cn out vbp enb stage2
.ends core
