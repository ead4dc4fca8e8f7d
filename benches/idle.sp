* Pocalm idle currents, power and offset

.include $ROOT/spice/pocalm_analog.spice
.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/fixture.spice

* shunt for the awake operating point, at most 1.9 nA from each node
.option rshunt=1e9
.include $ROOT/benches/lib/meters.spice

vin in1 cm 0
rin in1 IN 10

rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d asleep_d OUT ps psf ns nsf VDDO VSSO pocalm_analog

.control
save v(OUT) v(HPCS) i(vdd) i(vddd) i(vmp) i(vmn) i(vps) i(vns)
tran 1u 60u 0 1u
let imp = i(vmp) - i(vps)
let imn = i(vmn) - i(vns)
wrdata idle.txt v(OUT) v(HPCS) i(vdd) i(vddd) imp imn
rusage time tranpoints
.endc

.end
