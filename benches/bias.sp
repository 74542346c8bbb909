* bias block alone: reference current copied into an NMOS sink unit after a supply ramp
.param tramp=1u

* SUPPLY RAMP with the block enabled
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Vsgnd sgnd 0 0
Ven en 0 pwl(0 0 {tramp} {vdd})
Venb enb 0 0

Xbias vdd vss sgnd en enb vbp vbpc vbn vbnc bias

* COPIES OUTSIDE THE BLOCK
* the core's NMOS sink unit, its drain held at the level of cn
Xsink sink_drain vbn vss vss sg13_hv_nmos w=13.3u l=4u ng=2
Vsink_read sink_hold sink_drain 0
Vsink_hold sink_hold 0 0.35
* the core's PMOS source unit, its drain held mid-supply
Xsource source_drain vbp vdd vdd sg13_hv_pmos w=13u l=1u ng=2
Vsource_read source_drain source_hold 0
Vsource_hold source_hold 0 1.65

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(Vsink_read) i(Vsource_read) i(Vdd)
tran 5n 20u 0 20n uic
meas tran sink avg i(Vsink_read) from=18u to=20u
meas tran source avg i(Vsource_read) from=18u to=20u
meas tran supply avg i(Vdd) from=18u to=20u
let iref_ua = sink*1e6
let source_ua = source*1e6
let block_ua = -supply*1e6 - source_ua
echo "iref_ua = $&iref_ua"
echo "source_ua = $&source_ua"
echo "block_ua = $&block_ua"
.endc
.end
