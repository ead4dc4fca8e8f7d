* Pocalm main loop gain, Tian's method at the feedback return

.include $ROOT/spice/pocalm_analog.spice
.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/fixture.spice

* shunt for the awake operating point, at most 1.9 nA from each node
.option rshunt=1e9

* The operating points also need looser tolerances.
.option abstol=1e-10 vntol=1e-5

.param vac=1 iac=0 lload=1p

vin IN cm 0

* probe between OUT and the feedback network
vprobe OUT OUTF dc 0 ac {vac}
iprobe 0 OUTF dc 0 ac {iac}

* 16 ohm || 100 pF, or through 1 H for 100 pF alone above the audio band
lload OUT lo {lload}
rload lo cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d asleep_d OUTF ps ps ns ns VDD 0 pocalm_analog

.control
* sweep voltage then current injection, with the load and without
foreach inductance 1p 1
  alterparam lload=$inductance
  alterparam vac=1
  alterparam iac=0
  reset
  ac dec 40 100 200e6
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 40 100 200e6
end
* combine the two injections
let tv_load = -ac1.v(out)/ac1.v(outf)
let ti_load = -ac2.i(vprobe)/(ac2.i(vprobe)+1)
let t_load = (tv_load*ti_load-1)/(tv_load+ti_load+2)
let tv_cap = -ac3.v(out)/ac3.v(outf)
let ti_cap = -ac4.i(vprobe)/(ac4.i(vprobe)+1)
let t_cap = (tv_cap*ti_cap-1)/(tv_cap+ti_cap+2)
let mag_load = db(t_load)
let phase_load = 180/pi*cph(t_load)
let mag_cap = db(t_cap)
let phase_cap = 180/pi*cph(t_cap)
wrdata loop.txt mag_load phase_load mag_cap phase_cap
.endc

.end
