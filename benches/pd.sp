* Pocalm power-down supply current

.include $ROOT/spice/pocalm_analog.spice

* supplies ramp up with EN low, so no operating point is needed
vdd VDD 0 pwl(0 0 10u {vdd})
vddd VDDD 0 pwl(0 0 10u {vdig})

.include $ROOT/benches/lib/sources.spice

* enable and sequencer outputs low
vasleep asleep 0 0
ren asleep EN 1k
rbias asleep bias_en_d 1k
rfloor asleep floor_en_d 1k
rhandover asleep handover_d 1k
runclamp asleep unclamp_d 1k
runmute asleep unmute_d 1k
xcrp ready_p_d 0 cparasitic C=5f
xcrn ready_n_d 0 cparasitic C=5f

vin in1 cm 0
rin in1 IN 10
rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d OUT ps ps ns ns VDD 0 pocalm_analog

.control
save i(vdd) i(vddd)
tran 1u 200u 0 1u uic
meas tran idd_vdd avg i(vdd) from=150u to=200u
meas tran idd_vddd avg i(vddd) from=150u to=200u
let idd_ua = -(idd_vdd + idd_vddd)*1e6
print idd_ua
.endc

.end
