* Pocalm power-down at the peak of a 20 Hz tone

.include $ROOT/spice/pocalm_analog.spice

* The driver wakes with the tone already playing at IN, and EN falls at the tone's
* positive peak (peak=1) or negative peak (peak=-1) at tsleep. The sequencer's counts
* are in 10 us clocks, as rtl/sequencer.sv has them, with CLK rising at 5 us and every
* 10 us after.
.param peak=1 freq=20 vtone=0.5
.param clock=10u floor_delay=2 ready_filter=2 handover_time=16 clamp_release=5 fade=30
.param ten=50u tbias={ten + 2.5 * clock} tfloor={tbias + floor_delay * clock}
* EN falls 1.2 ms after it rose, after READY at every corner, and the run lasts at
* most tpd after that
.param tsleep={ten + 1.2m} tpd=6m tstop={tsleep + tpd}
.param phase={90 - 360 * freq * tsleep}
.param edge=20n tmax=2u
.csparam peak={peak}
.csparam freq={freq}
.csparam vtone={vtone}
.csparam clock={clock}
.csparam ten={ten}
.csparam tbias={tbias}
.csparam tfloor={tfloor}
.csparam ready_filter={ready_filter}
.csparam handover_time={handover_time}
.csparam clamp_release={clamp_release}
.csparam fade={fade}
.csparam tsleep={tsleep}
.csparam tstop={tstop}
.csparam edge={edge}
.csparam tmax={tmax}
.csparam vdig={vdig}

* Backward Euler only, as in the pd bench. With second-order Gear the power-down
* stopped on a time step as the ramps' detectors tripped.
.option maxord=1

* supplies ramp up with EN low
vdd VDD 0 pwl(0 0 10u {vdd})
vddd VDDD 0 pwl(0 0 10u {vdig})

.include $ROOT/benches/lib/sources.spice

* The tone plays from the start, at the phase that puts its peak at tsleep, so IN
* never steps while the driver is awake.
vtone in1 cm dc 0 sin(0 {peak * vtone} {freq} 0 0 {phase})
rin in1 IN 10

* EN and the sequencer outputs, with 20 ns edges through 1 kohm. The control section
* sets when they rise and fall.
ven ens 0 0
vbias biass 0 0
vfloor floors 0 0
vhandover handovers 0 0
vunclamp unclamps 0 0
vunmute unmutes 0 0
ren ens EN 1k
rbias biass bias_en_d 1k
rfloor floors floor_en_d 1k
rhandover handovers handover_d 1k
runclamp unclamps unclamp_d 1k
runmute unmutes unmute_d 1k
xcrp ready_p_d 0 cparasitic C=5f
xcrn ready_n_d 0 cparasitic C=5f
xcas asleep_d 0 cparasitic C=5f

rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d asleep_d
+ OUT ps ps ns ns VDD 0 pocalm_analog

.control
let half = vdig / 2

* raise EN, bias_en and floor_en as the sequencer drives them, and drop every one at tsleep
let ten_e = ten + edge
let tbias_e = tbias + edge
let tfloor_e = tfloor + edge
let tsleep_e = tsleep + edge
alter @ven[pwl] = [ 0 0 $&ten 0 $&ten_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]
alter @vbias[pwl] = [ 0 0 $&tbias 0 $&tbias_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]
alter @vfloor[pwl] = [ 0 0 $&tfloor 0 $&tfloor_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]

* Stop once both loop flags are up, and time the rest of the wake from them.
save v(OUT) v(HPCS) v(IN) v(EN) i(vdd) i(vddd) v(ready_p_d) v(ready_n_d)
stop when time > $&tfloor
tran 1u $&tstop 0 $&tmax uic
delete all
stop when v(ready_p_d) > $&half
resume
delete all
stop when v(ready_n_d) > $&half
resume
delete all
meas tran tready_p when v(ready_p_d)=$&half rise=1 td=$&tfloor
meas tran tready_n when v(ready_n_d)=$&half rise=1 td=$&tfloor
set ready_p_text = "$&tready_p"
set ready_n_text = "$&tready_n"

* Both flags go through two synchroniser flops and then hold for the whole filter.
setplot const
let tready = max($ready_p_text, $ready_n_text)
let first_edge = ceil((tready - clock / 2) / clock) * clock + clock / 2
let thandover = first_edge + (ready_filter + 1) * clock
let tunclamp = thandover + handover_time * clock
let tunmute = tunclamp + clamp_release * clock
let tready_out = tunmute + fade * clock
let thandover_e = thandover + edge
let tunclamp_e = tunclamp + edge
let tunmute_e = tunmute + edge
alter @vhandover[pwl] = [ 0 0 $&thandover 0 $&thandover_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]
alter @vunclamp[pwl] = [ 0 0 $&tunclamp 0 $&tunclamp_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]
alter @vunmute[pwl] = [ 0 0 $&tunmute 0 $&tunmute_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]

* Run until the supply has stayed under 1 uA for a little over 100 us, checked every
* 100 us after EN falls, and never past tstop.
let hold = 100u
let tcheck = tsleep + 2 * hold
let tfrom = tcheck - hold - 10u
let checks = floor((tstop - tcheck) / hold)
stop when time > $&tcheck
resume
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
echo "peak $&peak freq $&freq vtone $&vtone tready_out $&const.tready_out tsleep $&tsleep tstop $&tstop vdig $&vdig" > pop_signal.params
rusage time tranpoints
.endc

.end
