* Pocalm whole driver, wake, tone and power-down

.include $ROOT/spice/pocalm_analog.spice
.include $ROOT/benches/lib/sequencer_cosim.spice

.param freq=1093.75 period={1/freq} vrest=0.02 vtone=0.5
* EN falls sleep_delay after the tone starts, two periods and 50 us by default
.param ten=30u tclk=1.1m ttone=1.1m sleep_delay=1.87857m tsleep={ttone + sleep_delay} tstop={tsleep + 1.5m}
.csparam ten={ten}
.csparam ttone={ttone}
.csparam tsleep={tsleep}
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

* logic inputs with real edges
* The host stops CLK when the tone starts, because every clock edge costs the whole
* transistor circuit about 20 time steps. Power-down needs no clock.
vclk clks 0 pulse(0 {vdig} 0.5u 20n 20n 0.48u 1u {tclk/1u})
rclk clks CLK 100
ven ens 0 pwl(0 0 {ten} 0 {ten + 20n} {vdig} {tsleep} {vdig} {tsleep + 20n} 0)
ren ens EN 1k
vrst rsts 0 {vdig}
rrst rsts RST_N 1k

* load: 16 ohm || 100 pF returned to the common
rload OUT cm 16
cload OUT cm 100p

* the core wired as pocalm_core wires it, with its output stage metered
xanalog VDD 0 VDDD IN OUT HPCS IREF EN bias_en floor_en handover unclamp unmute ready_p ready_n asleep OUT ps psf ns nsf VDDO VSSO pocalm_analog
xseq VDDD 0 CLK RST_N EN ready_p ready_n bias_en floor_en handover unclamp unmute READY seq_cosim

.control
save v(OUT) v(IN) v(HPCS) v(EN) v(READY) v(unclamp) v(ready_p) v(ready_n) i(vdd) i(vmp) i(vmn) i(vps) i(vns)
tran 0.5u $&tstop 0 1u uic
let imp = i(vmp) - i(vps)
let imn = i(vmn) - i(vns)
wrdata whole.txt v(OUT) v(IN) v(HPCS) v(EN) v(READY) v(unclamp) v(ready_p) v(ready_n) i(vdd) imp imn
echo "ten $&ten ttone $&ttone tsleep $&tsleep freq $&freq sleep_delay $&sleep_delay" > whole.params
.endc

.end
