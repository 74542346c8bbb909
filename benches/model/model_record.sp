* cesdriveamp model, long record: a coherent sine through the kit switch into the 10 pF sampling capacitor
.include model.param
.include record.param

Vdd vdd 0 {vdd}
Vss vss 0 0

* SINE from 0.3 to 2.5 V at out, with the amplifier's input noise as a seeded source
Vin src 0 sin(0.35 0.275 {fin} 0 0 {phase})
Rs src noisy 50
Anoise %vd([inp noisy]) noise
N1 inp fb out vdd vss amplifier

* DIVIDER as its two resistances, from the DC current of the fit's loop runs
* The extracted divider's 120 switch fingers made each half of the record 20 times slower.
* Its ratio error is a gain error, which SINAD does not see, and its noise is already in the
* input source.
Rfeedback out fb {rfeedback}
Rground fb 0 {rground}

* SAMPLING SWITCH: kit transmission gate, closed for the acquisition window of each conversion
* The gate and reset drives are smooth windows cut from a cosine, because PULSE sources stopped
* the run with a time step too small after some hundred conversions.
XMsn out gate samp vss sg13_hv_nmos w=40u l=0.45u ng=4
XMsp out gateb samp vdd sg13_hv_pmos w=80u l=0.4u ng=8
Bgate gate 0 v = 0.5 * v(vdd) * (1 + tanh((cos({omega} * (time - {gate_center})) - {gate_level}) / {width}))
Egateb gateb 0 vdd gate 1
Csamp samp 0 10p

* CONVERSION: the capacitor array returns to its reset level before the next acquisition
Vreset reset 0 {reset}
Breset samp reset i = 5m * v(samp, reset) * (1 + tanh((cos({omega} * (time - {reset_center})) - {reset_level}) / {width}))

* reltol 3e-5 moves the samples by 8 uV rms against 1e-5, against 180 uV of noise and
* distortion, and saves a third of the run.
.option reltol=3e-5 abstol=1e-12 vntol=1e-7
.tran 2n {stop} 0 10n
.control
pre_osdi $ROOT/build/cesdriveamp.osdi
set num_threads=1
save v(samp) v(out)
run
set wr_singlescale
set wr_vecnames
wrdata record.txt v(samp)
.endc
.end
