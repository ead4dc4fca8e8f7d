* Pocalm floor loop gains, Tian's method at each sense return

.include $ROOT/spice/pocalm_analog.spice
.include $ROOT/benches/lib/sources.spice
.include $ROOT/benches/lib/fixture.spice

* shunt for the awake operating point, at most 1.9 nA from each node
.option rshunt=1e9

* The operating points at 2 mA also need looser tolerances.
.option abstol=1e-10 vntol=1e-5

* vbias sets the resting input. Positive sinks at OUT, so floor_p holds MP, and
* negative sources, so floor_n holds MN. 2 mV is the idle point, 32 mV is 2 mA.
.param vbias=0 vacp=0 iacp=0 vacn=0 iacn=0

vin in1 cm {vbias}
rin in1 IN 10

vprobep PS PSF dc 0 ac {vacp}
iprobep 0 PSF dc 0 ac {iacp}
vproben NS NSF dc 0 ac {vacn}
iproben 0 NSF dc 0 ac {iacn}

rload OUT cm 16
cload OUT cm 100p

xdut VDD 0 VDDD IN OUT HPCS IREF EN bias_en_d floor_en_d handover_d unclamp_d unmute_d ready_p_d ready_n_d asleep_d OUT PS PSF NS NSF VDD 0 pocalm_analog

.control
* two injections per loop, at the idle point and at 2 mA
foreach bias 0.002 0.032
  alterparam vbias=$bias
  alterparam vacp=1
  reset
  ac dec 40 10 100e6
  alterparam vacp=0
  alterparam iacp=1
  reset
  ac dec 40 10 100e6
  alterparam iacp=0
end
foreach bias -0.002 -0.032
  alterparam vbias=$bias
  alterparam vacn=1
  reset
  ac dec 40 10 100e6
  alterparam vacn=0
  alterparam iacn=1
  reset
  ac dec 40 10 100e6
  alterparam iacn=0
end

* combine each pair of injections
let tv = -ac1.v(ps)/ac1.v(psf)
let ti = -ac2.i(vprobep)/(ac2.i(vprobep)+1)
let t = (tv*ti-1)/(tv+ti+2)
let mag_p_idle = db(t)
let phase_p_idle = 180/pi*cph(t)
let tv = -ac3.v(ps)/ac3.v(psf)
let ti = -ac4.i(vprobep)/(ac4.i(vprobep)+1)
let t = (tv*ti-1)/(tv+ti+2)
let mag_p_acting = db(t)
let phase_p_acting = 180/pi*cph(t)
let tv = -ac5.v(ns)/ac5.v(nsf)
let ti = -ac6.i(vproben)/(ac6.i(vproben)+1)
let t = (tv*ti-1)/(tv+ti+2)
let mag_n_idle = db(t)
let phase_n_idle = 180/pi*cph(t)
let tv = -ac7.v(ns)/ac7.v(nsf)
let ti = -ac8.i(vproben)/(ac8.i(vproben)+1)
let t = (tv*ti-1)/(tv+ti+2)
let mag_n_acting = db(t)
let phase_n_acting = 180/pi*cph(t)
wrdata floor_loop.txt mag_p_idle phase_p_idle mag_p_acting phase_p_acting mag_n_idle phase_n_idle mag_n_acting phase_n_acting
.endc

.end
