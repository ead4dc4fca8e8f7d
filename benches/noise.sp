* Pocalm input-referred noise, 20 Hz to 24 kHz

.include $ROOT/spice/pocalm_analog.spice
.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/fixture.spice

* shunt for the awake operating point, at most 1.9 nA from each node
.option rshunt=1e9

vin in1 cm dc 0 ac 1
rin in1 IN 10

rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d asleep_d OUT ps ps ns ns VDD 0 pocalm_analog

.control
* The decade grid starts just under 20 Hz so that a point falls just past 24 kHz;
* with 20 Hz to 24k the last point is 22.96 kHz and the top of the band is lost.
noise v(OUT, cm) vin dec 50 19.963 24.1k 1
setplot noise1
let band_low = frequency[0]
let band_high = frequency[length(frequency)-1]
print band_low band_high > noise_band.txt
setplot noise2
print all > noise.txt
.endc

.end
