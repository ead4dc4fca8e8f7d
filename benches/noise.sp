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

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d OUT ps ps ns ns VDD 0 pocalm_analog

.control
noise v(OUT, cm) vin dec 50 20 24k 1
setplot noise2
print all > noise.txt
.endc

.end
