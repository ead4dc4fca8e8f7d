v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Headset common buffer} -400 -400 0 0 0.6 0.6 {}
T {Junction areas are left at 0 so that the PDK wrapper computes them from w and ng.} -400 -340 0 0 0.25 0.25 {}
T {The drive node sits about 0.5 V above the mirror node, and M4 is ratioed to cancel the offset this causes.} -400 -310 0 0 0.25 0.25 {}
C {iopin.sym} -360 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -140 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -120 0 0 {name=p3 lab=HPCS}
C {opin.sym} -360 -100 0 0 {name=p4 lab=vcb}
C {iopin.sym} -360 -80 0 0 {name=p5 lab=ibias}
C {ipin.sym} -360 -60 0 0 {name=p_sleepb lab=sleepb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=ibias}
T {takes the 10 uA reference, long L for matching} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MB1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=p11 lab=ibias}
C {lab_pin.sym} 440 0 0 1 {name=p12 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=p13 lab=sink}
T {copies the reference 1:1 into MB2} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MB2 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=p14 lab=sink}
C {lab_pin.sym} 820 0 0 0 {name=p15 lab=sink}
C {lab_pin.sym} 860 0 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 860 30 0 1 {name=p17 lab=VSS}
T {sink reference, W/L 40 at 10 uA} 910 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MT l=1u w=480u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=p18 lab=tail}
C {lab_pin.sym} 1240 0 0 0 {name=p19 lab=sink}
C {lab_pin.sym} 1280 0 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 1280 30 0 1 {name=p21 lab=VSS}
T {tail 120 uA (12 x MB2), wide so it saturates under 0.12 V when cold} 1330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M1 l=2u w=8000u ng=160 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=p22 lab=mirror}
C {lab_pin.sym} -20 240 0 0 {name=p23 lab=vcb}
C {lab_pin.sym} 20 240 0 1 {name=p24 lab=VSS}
C {lab_pin.sym} 20 270 0 1 {name=p25 lab=tail}
T {inverting input, 16,000 um2 for flicker, weak inversion for gm 1.3 mS} 70 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 240 0 0 {name=M2 l=2u w=8000u ng=160 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 210 0 1 {name=p26 lab=drive}
C {lab_pin.sym} 400 240 0 0 {name=p27 lab=HPCS}
C {lab_pin.sym} 440 240 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 440 270 0 1 {name=p29 lab=tail}
T {non-inverting input, matches M1} 490 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 240 0 0 {name=M3 l=12u w=240u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=p30 lab=VDD}
C {lab_pin.sym} 820 240 0 0 {name=p31 lab=mirror}
C {lab_pin.sym} 860 240 0 1 {name=p32 lab=VDD}
C {lab_pin.sym} 860 270 0 1 {name=p33 lab=mirror}
T {mirror diode, L 12u keeps its gm and flicker low} 910 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 240 0 0 {name=M4 l=12u w=249.6u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=p34 lab=VDD}
C {lab_pin.sym} 1240 240 0 0 {name=p35 lab=mirror}
C {lab_pin.sym} 1280 240 0 1 {name=p36 lab=VDD}
C {lab_pin.sym} 1280 270 0 1 {name=p37 lab=drive}
T {4% wider than M3 to cancel the offset of its lower drain voltage} 1330 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M5 l=0.5u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=p38 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=p39 lab=drive}
C {lab_pin.sym} 20 480 0 1 {name=p40 lab=VDD}
C {lab_pin.sym} 20 510 0 1 {name=p41 lab=vcb}
T {output device, weak inversion for gm2 near 1.5 mS into 50 pF} 70 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 480 0 0 {name=M6 l=1u w=280u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=p42 lab=vcb}
C {lab_pin.sym} 400 480 0 0 {name=p43 lab=sink}
C {lab_pin.sym} 440 480 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 440 510 0 1 {name=p45 lab=VSS}
T {output sink 70 uA (7 x MB2)} 490 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 480 0 0 {name=CC model=cap_cmim w=180u l=180u m=1 spiceprefix=X}
C {lab_pin.sym} 840 450 0 1 {name=p46 lab=vcb}
C {lab_pin.sym} 840 510 0 1 {name=p47 lab=miller}
T {Miller capacitor, 49 pF for 55 deg at the fast corner} 910 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 480 0 0 {name=RZ w=1e-6 l=9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 450 0 1 {name=p48 lab=miller}
C {lab_pin.sym} 1260 510 0 1 {name=p49 lab=drive}
T {nulling resistor, about 2.6 kohm, zero just above the crossover} 1330 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 690 0 1 {name=p50 lab=drive}
C {lab_pin.sym} 0 750 0 1 {name=p51 lab=VSS}
T {wire, drive across the pair} 70 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 720 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=p52 lab=mirror}
C {lab_pin.sym} 420 750 0 1 {name=p53 lab=VSS}
T {wire, mirror across the pair} 490 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 720 0 0 {name=CW3 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 840 690 0 1 {name=p54 lab=tail}
C {lab_pin.sym} 840 750 0 1 {name=p55 lab=VSS}
T {wire, tail between the pair halves} 910 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 720 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=p56 lab=sink}
C {lab_pin.sym} 1260 750 0 1 {name=p57 lab=VSS}
T {wire, sink bias to MT and M6} 1330 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=p58 lab=miller}
C {lab_pin.sym} 0 990 0 1 {name=p59 lab=VSS}
T {wire, CC to RZ} 70 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MK l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=pk1 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=pk2 lab=sleepb}
C {lab_pin.sym} 20 2400 0 1 {name=pk3 lab=VDD}
C {lab_pin.sym} 20 2430 0 1 {name=pk4 lab=drive}
T {parks the output device off while asleep} 70 2380 0 0 0.2 0.2 {}
