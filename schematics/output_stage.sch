v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage} -400 -300 0 0 0.6 0.6 {}
T {Junction areas and perimeters are left at zero, so the kit model computes them from w and ng.} -400 -240 0 0 0.25 0.25 {}
C {iopin.sym} -400 -150 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -110 0 0 {name=p_gp lab=gp}
C {ipin.sym} -400 -90 0 0 {name=p_gn lab=gn}
C {opin.sym} -400 -70 0 0 {name=p_OUT lab=OUT}
C {opin.sym} -400 -50 0 0 {name=p_ps lab=ps}
C {opin.sym} -400 -30 0 0 {name=p_ns lab=ns}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.45u w=3000u ng=300 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {31 mA peak at ss with gp down to 0.3 V, 300 units of 10 um} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MPS l=0.45u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=ps}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {1:25 sense copy, 12 units at the centroid of XMP} 90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MN l=0.45u w=1000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {31 mA peak at ss with gn up to VDD - 0.3 V, 100 units of 10 um} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNS l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=ns}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {1:25 sense copy, 4 units at the centroid of XMN} 90 470 0 0 0.2 0.2 {}
