* Pocalm stress of the sg13_lv input pair in every state

.include $ROOT/spice/pocalm_analog.spice
.include $ROOT/spice/pocalm_core.spice
.include $ROOT/benches/lib/sequencer_cosim.spice

* state 1: VDD ramp with EN low, clocked wake, 1 Vpp tone to its first peak
* state 2: from the awake operating point, tones of 1.2, 1.4 and 2 Vpp and a step overload
*          of each sign
* state 3: VDD ramp with EN low, clocked wake, CLK stopped, EN low, then EN high again
*          while CLK is still stopped, until asleep
* state 4: as state 1, then RST_N and EN low at the tone's first peak, until asleep
* State 4 repeats the clocked wake because its power-down, started from the awake
* operating point with the 1 Gohm node shunt, stopped on a time step at tt, and the
* awake point does not converge without the shunt.
.param state=1
.param freq=1093.75 period={1/freq}
.param ten=120u tclkstop=1.12m ttone=1.15m tpeak={ttone + period/4} tsleep=1.15m twake=1.7m
.param ttones=50u tstep={ttones + 3*period + 200u}
* Each state that powers the driver down runs tpd past EN's fall, so that it ends asleep.
.param tpd=6m
.param tstop={state == 1 ? tpeak + 50u : state == 2 ? tstep + 500u : state == 3 ? tsleep + tpd : tpeak + tpd}
.param treadyby={state == 1 || state == 4 ? ttone : state == 3 ? tsleep : 0}
.param tdown={state == 3 ? tsleep : state == 4 ? tpeak : 0}

* ngspice evaluates the OSDI devices at the last Newton iterate, not at a predicted
* point, so after a rejected step Newton restarts from the rejected solution. At the
* slow corner that start lies across floor_p's fold cut-off at the output crossing,
* and the 0.5 us step stopped state 2 there. Its 0.1 us step keeps the start close.
.param tmax={state == 2 ? 0.1u : 0.5u}

* State 2 starts from the awake point, which needs the fixture's 1 Gohm node shunt.
* ngspice applies every .option line whatever the .if around it, so the shunt is
* set by state, and 1e30 ohm leaves the other states unshunted.
.option rshunt={state == 2 ? 1e9 : 1e30}
.csparam state={state}
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam treadyby={treadyby}
.csparam tdown={tdown}
.csparam from_awake={state == 2 ? 1 : 0}
.csparam vdig={vdig}

.if (state == 2)

.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/fixture.spice

* tones of 1.2, 1.4 and 2 Vpp, one period each, then a step overload of each sign
vt12 i1 cm dc 0 sin(0 0.6 {freq} {ttones})
vt12e i2 i1 dc 0 sin(0 -0.6 {freq} {ttones + period})
vt14 i3 i2 dc 0 sin(0 0.7 {freq} {ttones + period})
vt14e i4 i3 dc 0 sin(0 -0.7 {freq} {ttones + 2*period})
vt20 i5 i4 dc 0 sin(0 1.0 {freq} {ttones + 2*period})
vt20e i6 i5 dc 0 sin(0 -1.0 {freq} {ttones + 3*period})
vstep i7 i6 pwl(0 0 {tstep} 0 {tstep + 1u} 0.8 {tstep + 100u} 0.8 {tstep + 101u} -0.8
+ {tstep + 200u} -0.8 {tstep + 201u} 0)
rin i7 IN 10

rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d asleep_d OUT ps ps ns ns VDD 0 pocalm_analog

* READY stands for the awake state that the fixture holds
rready awake READY 1k

.else

* VDD ramps up with EN low
vdd VDD 0 pwl(0 0 100u {vdd})
vddd VDDD 0 pwl(0 0 100u {vdig})

.include $ROOT/benches/lib/sources.spice

* 1 Vpp tone, after READY at every corner
vtone i1 cm dc 0 sin(0 {state == 3 ? 0 : 0.5} {freq} {ttone})
rin i1 IN 10

* The host runs the 100 kHz CLK from EN high until READY, and never after tclkstop,
* because every clock edge costs the transistor circuit about 40 time steps.
vclkraw clkraw 0 pulse(0 {vdig} {ten - 45u} 20n 20n 4.98u 10u {(tclkstop - ten) / 10u + 4})
bclk clks 0 v = v(clkraw) * max(0, min(1, 1 - v(READY) / {vdig}))
rclk clks CLK 100

* EN high at ten. State 4 drops EN and RST_N together at the tone peak and lifts RST_N
* after 10 us. State 3 drops EN with CLK stopped and lifts it again at twake.
.if (state == 1)
ven ens 0 pwl(0 0 {ten} 0 {ten + 20n} {vdig})
vrst rsts 0 {vdig}
.elseif (state == 4)
ven ens 0 pwl(0 0 {ten} 0 {ten + 20n} {vdig} {tpeak} {vdig} {tpeak + 20n} 0)
vrst rsts 0 pwl(0 {vdig} {tpeak} {vdig} {tpeak + 20n} 0 {tpeak + 10u} 0 {tpeak + 10.02u} {vdig})
.else
ven ens 0 pwl(0 0 {ten} 0 {ten + 20n} {vdig} {tsleep} {vdig} {tsleep + 20n} 0 {twake} 0 {twake + 20n} {vdig})
vrst rsts 0 {vdig}
.endif
ren ens EN 1k
rrst rsts RST_N 1k

rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN CLK RST_N READY pocalm_core

.endif

.control
if $&from_awake = 1
  save v(xdut.vcb) v(xdut.inn) v(xdut.xs1.fa) v(xdut.xs1.fb) v(xdut.xs1.tail) v(OUT) i(vdd) i(vddd) v(READY)
else
  save v(xdut.xanalog.vcb) v(xdut.xanalog.inn) v(xdut.xanalog.xs1.fa) v(xdut.xanalog.xs1.fb) v(xdut.xanalog.xs1.tail) v(OUT) i(vdd) i(vddd) v(READY)
end

* A state that powers down runs until the supply has stayed under 1 uA for a little
* over 100 us, checked every 100 us after EN falls, and never past tstop.
let hold = 100u
if tdown > 0
  let tcheck = tdown + 2 * hold
  let checks = floor((tstop - tcheck) / hold)
else
  let tcheck = tstop
  let checks = 0
end
let tfrom = tcheck - hold - 10u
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

if $&from_awake = 1
  wrdata stress.txt v(xdut.vcb) v(xdut.inn) v(xdut.xs1.fa) v(xdut.xs1.fb) v(xdut.xs1.tail) v(OUT) i(vdd) i(vddd) v(READY)
else
  wrdata stress.txt v(xdut.xanalog.vcb) v(xdut.xanalog.inn) v(xdut.xanalog.xs1.fa) v(xdut.xanalog.xs1.fb) v(xdut.xanalog.xs1.tail) v(OUT) i(vdd) i(vddd) v(READY)
end
echo "state $&state tstop $&tstop ready_by $&treadyby tdown $&tdown vdig $&vdig" > stress.params
rusage time tranpoints
.endc

.end
