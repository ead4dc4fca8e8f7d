* Bench common and reference

* headset common, sensed at the jack through 1 ohm of contact and trace
vcm cm 0 {vcm}
rhpcs cm HPCS 1

* reference current from the bench mirror
iref 0 refd 10u
xmref refd refd 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xmout IREF refd 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
