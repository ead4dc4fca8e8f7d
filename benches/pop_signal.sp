* Pocalm power-down at the peak of a 20 Hz tone

.include $ROOT/spice/pocalm_analog.spice
.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/fixture.spice

* shunt for the awake operating point, at most 1.9 nA from each node
.option rshunt=1e9

* Backward Euler only. With second-order Gear the run stopped on a time step at
* the bench's reference mirror as the bias released IREF.
.option maxord=1

* EN falls at the tone's positive peak (peak=1) or negative peak (peak=-1), tlead after
* the start, and the run lasts tpd after that.
.param peak=1 freq=20 vtone=0.5 tlead=200u tpd=6m edge=20n
.param tsleep={tlead} tstop={tlead + tpd}
.param phase={90 - 360 * freq * tlead}

* Coarse steps are enough, because nothing moves faster than the 20 Hz tone
* and the fades. The simulator still shortens the step at every edge.
.param tmax=5u
.csparam tsleep={tsleep}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam edge={edge}
.csparam vdig={vdig}
.csparam peak={peak}
.csparam freq={freq}
.csparam vtone={vtone}

* The tone starts from the operating point at its own phase, so IN has no step.
* At 20 Hz the awake driver follows it quasi-statically.
vtone in1 cm dc 0 sin(0 {peak * vtone} {freq} 0 0 {phase})
rin in1 IN 10

rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d asleep_d OUT ps ps ns ns VDD 0 pocalm_analog

.control
* EN falls and clears every sequencer output at once
let tsleep_e = tsleep + edge
alter @vawake[pwl] = [ 0 $&vdig $&tsleep $&vdig $&tsleep_e 0 ]

* Run until the supply has stayed under 1 uA for a little over 100 us, checked every
* 100 us after EN falls, and never past tstop.
let hold = 100u
let tcheck = tsleep + 2 * hold
let tfrom = tcheck - hold - 10u
let checks = floor((tstop - tcheck) / hold)
save v(OUT) v(HPCS) v(IN) v(EN) i(vdd) i(vddd)
stop when time > $&tcheck
tran 1u $&tstop 0 $&tmax
repeat $&checks
  setplot tran1
  let supply = abs(i(vdd) + i(vddd))
  meas tran supply_max MAX supply from=$&const.tfrom to=$&const.tcheck
  if supply_max < 1u
    break
  end
  setplot const
  let tcheck = tcheck + hold
  let tfrom = tcheck - hold - 10u
  delete all
  stop when time > $&tcheck
  resume
end
setplot tran1

wrdata pop_signal.txt v(OUT) v(HPCS) v(IN) v(EN) i(vdd) i(vddd)
echo "peak $&peak freq $&freq vtone $&vtone tsleep $&tsleep tstop $&tstop vdig $&vdig" > pop_signal.params
rusage time tranpoints
.endc

.end
