* Pocalm power-down supply current, cold and after a wake and sleep

.include $ROOT/spice/pocalm_analog.spice

* The driver powers up with EN low and sits cold, and its current is taken over the
* last twindow before EN rises and the last twindow of the run. The sequencer's counts
* are in 10 us clocks, as rtl/sequencer.sv has them. CLK rises at 5 us and every 10 us
* after, and EN rises on a whole 10 us, so bias_en follows EN by the synchroniser's
* 2.5 clocks.
.param clock=10u floor_delay=2 ready_filter=2 handover_time=16 clamp_release=5 fade=30
.param twindow=0.5m ten={3 * twindow + 0.5m} tbias={ten + 2.5 * clock} tfloor={tbias + floor_delay * clock}
* awake time after READY, and power-down time to the end of the run
.param tawake=50u tpd=6m
* bound on the run, with the whole ready timeout
.param tbound={tfloor + 2m + (ready_filter + 1 + handover_time + clamp_release + fade) * clock + tawake + tpd}
.param edge=20n tmax=2u
.csparam clock={clock}
.csparam ten={ten}
.csparam tbias={tbias}
.csparam tfloor={tfloor}
.csparam ready_filter={ready_filter}
.csparam handover_time={handover_time}
.csparam clamp_release={clamp_release}
.csparam fade={fade}
.csparam tawake={tawake}
.csparam tpd={tpd}
.csparam tbound={tbound}
.csparam twindow={twindow}
.csparam edge={edge}
.csparam tmax={tmax}
.csparam vdig={vdig}

* Backward Euler only. With second-order Gear the run stopped on a time step at the
* first trip of a power-down ramp's detector, at every maximum step tried.
.option maxord=1

* supplies ramp up with EN low
vdd VDD 0 pwl(0 0 10u {vdd})
vddd VDDD 0 pwl(0 0 10u {vdig})

.include $ROOT/benches/lib/sources.spice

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

vin in1 cm 0
rin in1 IN 10
rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d asleep_d
+ OUT ps ps ns ns VDD 0 pocalm_analog

.control
let half = vdig / 2

* raise EN, bias_en and floor_en as the sequencer drives them
let ten_e = ten + edge
let tbias_e = tbias + edge
let tfloor_e = tfloor + edge
alter @ven[pwl] = [ 0 0 $&ten 0 $&ten_e $&vdig ]
alter @vbias[pwl] = [ 0 0 $&tbias 0 $&tbias_e $&vdig ]
alter @vfloor[pwl] = [ 0 0 $&tfloor 0 $&tfloor_e $&vdig ]

* Stop once both loop flags are up, time the rest of the wake from them, and resume
* the same run. The cold wait is passed once.
save i(vdd) i(vddd) v(EN) v(handover_d) v(ready_p_d) v(ready_n_d) v(OUT) v(HPCS)
stop when time > $&tfloor
tran 1u $&tbound 0 $&tmax uic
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
let tsleep = tready_out + tawake
let tstop = tsleep + tpd

* finish the wake, then EN low, which clears every sequencer output at once
let thandover_e = thandover + edge
let tunclamp_e = tunclamp + edge
let tunmute_e = tunmute + edge
let tsleep_e = tsleep + edge
alter @ven[pwl] = [ 0 0 $&ten 0 $&ten_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]
alter @vbias[pwl] = [ 0 0 $&tbias 0 $&tbias_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]
alter @vfloor[pwl] = [ 0 0 $&tfloor 0 $&tfloor_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]
alter @vhandover[pwl] = [ 0 0 $&thandover 0 $&thandover_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]
alter @vunclamp[pwl] = [ 0 0 $&tunclamp 0 $&tunclamp_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]
alter @vunmute[pwl] = [ 0 0 $&tunmute 0 $&tunmute_e $&vdig $&tsleep $&vdig $&tsleep_e 0 ]
stop when time > $&tstop
resume
setplot tran1

wrdata pd.txt i(vdd) i(vddd) v(EN) v(handover_d) v(ready_p_d) v(ready_n_d) v(OUT) v(HPCS)
echo "vdig $&vdig clock $&clock ten $&ten tfloor $&tfloor ready_filter $&ready_filter thandover $&thandover tsleep $&tsleep tstop $&tstop twindow $&twindow" > pd.params
rusage time tranpoints
.endc

.end
