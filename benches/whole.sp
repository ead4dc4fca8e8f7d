* Pocalm whole driver, wake, tone and power-down

.include $ROOT/spice/pocalm_analog.spice
.include $ROOT/benches/lib/sequencer_cosim.spice

.param freq=1093.75 period={1/freq} vrest=0.02 vtone=0.5
* EN falls sleep_delay after the tone starts, two periods and 50 us by default, and the
* run lasts tpd after that, so that it ends asleep at every corner
.param ten=30u ttone=1.1m sleep_delay=1.87857m tsleep={ttone + sleep_delay} tpd=6m
* With tlow above zero, EN comes back tlow after it fell, and the run lasts until tagain
* after READY rises again, and never past a bound that allows the whole power-down and
* a wake.
.param tlow=0 tagain=300u
.param twake={tsleep + tlow} tstop={tlow > 0 ? twake + tpd + 1.5m : tsleep + tpd}
.param tclk={tlow > 0 ? tstop : ttone}

* Every node gets 1 Tohm to ground, about 1 pA at 1 V and far under the junction
* leakage. Without it the slow run stopped on a time step in the bias release.
.option rshunt=1e12
.csparam ten={ten}
.csparam ttone={ttone}
.csparam tsleep={tsleep}
.csparam twake={twake}
.csparam tlow={tlow}
.csparam tagain={tagain}
.csparam vdig={vdig}
.csparam freq={freq}
.csparam tstop={tstop}
.csparam sleep_delay={sleep_delay}

* supplies ramp up with EN low
vdd VDD 0 pwl(0 0 10u {vdd})
vddd VDDD 0 pwl(0 0 10u {vdig})

.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/meters.spice

* input: rests 20 mV above the common, two periods of tone
vrest inrest cm {vrest}
vtone1 in1 inrest dc 0 sin(0 {vtone} {freq} {ttone})
vtone2 in2 in1 dc 0 sin(0 {-vtone} {freq} {ttone + 2*period})
rin in2 IN 10

* EN, and EN back high after tlow when it is set
.if (tlow > 0)
ven ens 0 pwl(0 0 {ten} 0 {ten + 20n} {vdig} {tsleep} {vdig} {tsleep + 20n} 0 {twake} 0 {twake + 20n} {vdig})
.else
ven ens 0 pwl(0 0 {ten} 0 {ten + 20n} {vdig} {tsleep} {vdig} {tsleep + 20n} 0)
.endif
ren ens EN 1k
vrst rsts 0 {vdig}
rrst rsts RST_N 1k

* The host runs the 100 kHz CLK only while EN is high and READY is low, and never
* after tclk, because every clock edge costs the whole transistor circuit about 40
* time steps. Power-down needs no clock.
vclkraw clkraw 0 pulse(0 {vdig} 5u 20n 20n 4.98u 10u {tclk / 10u})
bclk clks 0 v = v(clkraw) * max(0, min(1, v(ens) / {vdig})) * max(0, min(1, 1 - v(READY) / {vdig}))
rclk clks CLK 100

* load: 16 ohm || 100 pF returned to the common
rload OUT cm 16
cload OUT cm 100p

* the core wired as pocalm_core wires it, with its output stage metered
xanalog VDD 0 VDDD IN OUT HPCS IREF EN bias_en floor_en handover unclamp unmute ready_p ready_n asleep
+ OUT ps psf ns nsf VDDO VSSO pocalm_analog
xseq VDDD 0 CLK RST_N EN ready_p ready_n asleep bias_en floor_en handover unclamp unmute READY seq_cosim

.control
* Run until the supply has stayed under 1 uA for a little over 100 us, checked every
* 100 us after EN falls, and never past tstop. With EN back high, stop just after it
* rises and wait for READY below.
let hold = 100u
let half = vdig / 2
if tlow > 0
  let tcheck = twake + 20u
  let checks = 0
else
  let tcheck = tsleep + 2 * hold
  let checks = floor((tstop - tcheck) / hold)
end
let tfrom = tcheck - hold - 10u
save v(OUT) v(IN) v(HPCS) v(EN) v(READY) v(unclamp) v(ready_p) v(ready_n) v(asleep) i(vdd) i(vddd) i(vmp) i(vmn) i(vps) i(vns)
stop when time > $&tcheck
tran 0.5u $&tstop 0 1u uic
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
setplot const
if tlow > 0
  delete all
  stop when v(READY) > $&const.half
  resume
  setplot tran1
  meas tran tready_again when v(READY)=$&const.half rise=1 td=$&const.twake
  let tend = tready_again + $&const.tagain
  delete all
  stop when time > $&tend
  resume
end
setplot tran1

let imp = i(vmp) - i(vps)
let imn = i(vmn) - i(vns)
wrdata whole.txt v(OUT) v(IN) v(HPCS) v(EN) v(READY) v(unclamp) v(ready_p) v(ready_n) v(asleep) i(vdd) i(vddd) imp imn
echo "ten $&ten ttone $&ttone tsleep $&tsleep twake $&twake tlow $&tlow tstop $&tstop freq $&freq sleep_delay $&sleep_delay" > whole.params
rusage time tranpoints
.endc

.end
