v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nested Miller compensation} -400 -300 0 0 0.6 0.6 {}
T {Junction areas and perimeters are left at zero, so the kit model computes them from w and ng.} -400 -240 0 0 0.25 0.25 {}
C {ipin.sym} -400 -150 0 0 {name=p_x1 lab=x1}
C {ipin.sym} -400 -130 0 0 {name=p_gp lab=gp}
C {ipin.sym} -400 -110 0 0 {name=p_gn lab=gn}
C {ipin.sym} -400 -90 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -400 -70 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=258e-6 l=258e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=c1}
T {Cm1 100 pF, crossover near 1 MHz with gm1 1.6 mS} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R1 w=2e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 1 {name=l3 lab=c1}
C {lab_pin.sym} 0 190 0 1 {name=l4 lab=x1}
T {3.9 kohm nulling resistor, its zero near 400 kHz buys margin at the 0.8 MHz crossover and keeps 9 dB of gain margin with 100 pF alone} 70 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C2p model=cap_cmim w=47e-6 l=47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 0 350 0 1 {name=l6 lab=c2p}
T {Cm2p 3.2 pF, damps the inner loop against the cascoded stage2's higher gain} 70 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R2p w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 1 {name=l7 lab=c2p}
C {lab_pin.sym} 0 510 0 1 {name=l8 lab=gp}
T {2.6 kohm nulling resistor} 70 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C2n model=cap_cmim w=47e-6 l=47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 0 670 0 1 {name=l10 lab=c2n}
T {Cm2n 3.2 pF, matched to Cm2p} 70 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2n w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l11 lab=c2n}
C {lab_pin.sym} 0 830 0 1 {name=l12 lab=gn}
T {2.6 kohm nulling resistor} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 0 990 0 1 {name=l14 lab=VSS}
T {estimated wire load, 20 fF} 70 950 0 0 0.2 0.2 {}
