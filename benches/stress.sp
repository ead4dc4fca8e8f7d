* Pocalm stress of the sg13_lv input pair in every state

.include $ROOT/spice/pocalm_analog.spice
.include $ROOT/spice/pocalm_core.spice
.include $ROOT/benches/lib/sequencer_cosim.spice

* state 1: VDD ramp with EN low, clocked wake, 1 Vpp tone, RST_N and EN low at a tone peak
* state 2: from the awake operating point, tones of 1.2, 1.4 and 2 Vpp and a step overload
*          of each sign
* state 3: VDD ramp with EN low, clocked wake, CLK stopped, EN low, then EN high again
*          while CLK is still stopped
.param state=1
.param freq=1093.75 period={1/freq}

* wake from EN at ten, READY by ten + twakemax at the latest
.param ten=120u twakemax=1.2m tclkstop={ten + twakemax}

* events after READY
.param ttone=50u tpeak={ttone + period/4} trelease={tpeak + 10u} tsleep=50u twake={tsleep + 550u}
.param amplitude={state == 1 ? 0.5 : 0}
.param ttones=50u tstep={ttones + 3*period + 200u}
.param tstop={state == 2 ? tstep + 500u : ten + twakemax + (state == 1 ? tpeak + 700u : twake + 500u)}
.param treadyby={state == 2 ? 0 : ten + twakemax}
.csparam state={state}
.csparam tstop={tstop}
.csparam treadyby={treadyby}
.csparam vdig={vdig}

.if (state == 2)

.include $ROOT/benches/lib/sources.spice

* Note that the fixture's 1 Gohm node shunts reach states 1 and 3 as well, because
* ngspice takes every .option line before it evaluates .if.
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

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d OUT ps ps ns ns VDD 0 pocalm_analog

* READY stands for the awake state that the fixture holds
rready awake READY 1k

.else

* VDD ramps up with EN low
vdd VDD 0 pwl(0 0 100u {vdd})
vddd VDDD 0 pwl(0 0 100u {vdig})

.include $ROOT/benches/lib/sources.spice

* The wake lasts as long as the sequencer makes it, so every later event is timed
* from READY's first rise. age counts from there at 1 V per ms and keeps counting
* after READY falls. Braced expressions in these B sources are parenthesised,
* because ngspice pastes them in as text.
bage 0 age i = (v(READY) > ({vdig/2}) || v(age) > 1e-3) ? 1e-3 : 0
cage age 0 1u
rage age 0 1g

* 1 Vpp tone from ttone after READY
btone i1 cm v = v(age) > ({ttone/1e-3}) ? ({amplitude}) * sin(({2*pi*freq}) * (1e-3 * v(age) - ({ttone}))) : 0
rin i1 IN 10

* The host runs CLK from EN high until READY first rises, and never after tclkstop,
* because every clock edge costs the transistor circuit about 20 time steps.
vclkraw clkraw 0 pulse(0 {vdig} {ten - 4.5u} 20n 20n 0.48u 1u {(tclkstop - ten) / 1u + 4})
bclk clks 0 v = v(clkraw) * max(0, min(1, 1 - v(READY) / ({vdig}))) * max(0, min(1, 1 - v(age) / 1e-3))
rclk clks CLK 100

* EN high at ten. State 1 drops EN and RST_N together at the tone peak and lifts
* RST_N 10 us later. State 3 drops EN with CLK stopped and lifts it again at twake.
venraw enraw 0 pwl(0 0 {ten} 0 {ten + 20n} {vdig})
.if (state == 1)
ben ens 0 v = v(enraw) * max(0, min(1, (({tpeak}) - 1e-3 * v(age)) / 2e-8))
brst rsts 0 v = ({vdig}) * min(1, max(0, min(1, (({tpeak}) - 1e-3 * v(age)) / 2e-8)) + max(0, min(1, (1e-3 * v(age) - ({trelease})) / 2e-8)))
.else
ben ens 0 v = v(enraw) * min(1, max(0, min(1, (({tsleep}) - 1e-3 * v(age)) / 2e-8)) + max(0, min(1, (1e-3 * v(age) - ({twake})) / 2e-8)))
vrst rsts 0 {vdig}
.endif
ren ens EN 1k
rrst rsts RST_N 1k

rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN CLK RST_N READY pocalm_core

.endif

.control
if $&state = 2
  save v(xdut.vcb) v(xdut.inn) v(xdut.xs1.fa) v(xdut.xs1.fb) v(xdut.xs1.tail) v(OUT) i(vdd) v(READY)
else
  save v(xdut.xanalog.vcb) v(xdut.xanalog.inn) v(xdut.xanalog.xs1.fa) v(xdut.xanalog.xs1.fb) v(xdut.xanalog.xs1.tail) v(OUT) i(vdd) v(READY)
end
tran 1u $&tstop 0 0.5u
if $&state = 2
  wrdata stress.txt v(xdut.vcb) v(xdut.inn) v(xdut.xs1.fa) v(xdut.xs1.fb) v(xdut.xs1.tail) v(OUT) i(vdd) v(READY)
else
  wrdata stress.txt v(xdut.xanalog.vcb) v(xdut.xanalog.inn) v(xdut.xanalog.xs1.fa) v(xdut.xanalog.xs1.fb) v(xdut.xanalog.xs1.tail) v(OUT) i(vdd) v(READY)
end
echo "state $&state tstop $&tstop ready_by $&treadyby vdig $&vdig" > stress.params
rusage time tranpoints
.endc

.end
