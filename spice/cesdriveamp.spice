.subckt cesdriveamp vdd vss sgnd inp out pd chop
Xpdctl vdd vss pd en enb pdctl
Xbias vdd vss sgnd en enb vbp vbpc vbn vbnc bias
Xcore vdd vss inp fb chop out vbp vbpc vbn vbnc enb core
Xdivider out fb sgnd en vss divider
.ends cesdriveamp
