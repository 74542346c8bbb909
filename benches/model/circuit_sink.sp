* cesdriveamp output NMOS against its gate, out held at 1.65 V
.param vout=1.65

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vin src 0 {vout/4}
Rs src inp 50
Xdut vdd vss 0 inp out pd cesdriveamp
Vhold out 0 {vout}

.option klu
.control
set num_threads=1

* Stage 1's gain sweeps out1 across its whole range within about 1 mV at inp, so the step
* is fine and the range is centred on the divider's tap.
dc Vin 0.4105 0.4145 5u
set wr_singlescale
set wr_vecnames
wrdata sink.txt v(xdut.xcore.out1) i(Vhold)
.endc
.end
