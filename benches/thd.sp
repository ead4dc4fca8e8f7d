* Pocalm THD at 1093.75 Hz into 16 ohm || 100 pF

.include $ROOT/spice/pocalm_analog.spice
.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/fixture.spice

* shunt for the awake operating point, at most 1.9 nA from each node
.option rshunt=1e9
.include $ROOT/benches/lib/meters.spice

.param vpp=1 freq=1093.75
.csparam freq={freq}
.csparam tstop={3/freq}

* tone through a 10 ohm source
vtone in1 cm dc 0 sin(0 {vpp/2} {freq})
rin in1 IN 10

rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d asleep_d OUT ps psf ns nsf VDDO VSSO pocalm_analog

.control
save v(OUT) v(IN) i(vmp) i(vmn) i(vps) i(vns)
tran 0.1u $&tstop 0 0.1u
let imp = i(vmp) - i(vps)
let imn = i(vmn) - i(vns)
wrdata thd.txt v(OUT) v(IN) imp imn
echo "freq $&freq" > thd.params
.endc

.end
