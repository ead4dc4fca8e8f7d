v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS floor amplifier} -400 -300 0 0 0.6 0.6 {}
T {Junction areas and perimeters are left at zero, so the kit model computes them from w and ng.} -400 -240 0 0 0.25 0.25 {}
C {iopin.sym} -400 -150 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p_VSS lab=VSS}
C {opin.sym} -400 -110 0 0 {name=p_gn lab=gn}
C {ipin.sym} -400 -90 0 0 {name=p_ns lab=ns}
C {ipin.sym} -400 -70 0 0 {name=p_vcb lab=vcb}
C {ipin.sym} -400 -50 0 0 {name=p_idown lab=idown}
C {ipin.sym} -400 -30 0 0 {name=p_ibias lab=ibias}
C {opin.sym} -400 -10 0 0 {name=p_ready lab=ready}
C {ipin.sym} -400 10 0 0 {name=p_hold lab=hold}
T {bias} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mbp l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reference diode, 10 uA from the bias block, two 5/1 um units} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=Mpn l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {10 uA into the NMOS reference} 90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=Mnd l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {NMOS reference diode} 90 310 0 0 0.2 0.2 {}
T {fold at the sense drain} -60 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=Mcr l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l13 lab=vcb}
C {lab_pin.sym} -20 640 0 0 {name=l14 lab=vfg}
C {lab_pin.sym} 20 670 0 1 {name=l15 lab=vfg}
C {lab_pin.sym} 20 640 0 1 {name=l16 lab=vcb}
T {replica, 5 uA: holds ns at vcb, own well} 90 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Mcrs l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=vfg}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {5 uA} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=Mtop l=1u w=50u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 20 990 0 1 {name=l23 lab=ns}
C {lab_pin.sym} 20 960 0 1 {name=l24 lab=VDD}
T {ten units, 50 uA, twice the floor reference} 90 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=Mf l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l25 lab=ns}
C {lab_pin.sym} -20 1120 0 0 {name=l26 lab=vfg}
C {lab_pin.sym} 20 1150 0 1 {name=l27 lab=vs}
C {lab_pin.sym} 20 1120 0 1 {name=l28 lab=ns}
T {carries 50 uA less the sense current at the density of XMcr, own well} 90 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=Rs w=2e-6 l=178e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1250 0 1 {name=l29 lab=vs}
C {lab_pin.sym} 0 1310 0 1 {name=l30 lab=VSS}
T {23 kohm, compare node 0.6 V at the floor} 70 1270 0 0 0.2 0.2 {}
T {reference} -60 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rr w=2e-6 l=178e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l31 lab=idown}
C {lab_pin.sym} 0 1630 0 1 {name=l32 lab=VSS}
T {23 kohm, matched to XRs} 70 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=Mref l=1u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 20 1790 0 1 {name=l35 lab=idown}
C {lab_pin.sym} 20 1760 0 1 {name=l36 lab=VDD}
T {five units, 25 uA} 90 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=Mped l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 20 1950 0 1 {name=l39 lab=idown}
C {lab_pin.sym} 20 1920 0 1 {name=l40 lab=VDD}
T {1 uA pedestal keeps the amplifier off at zero current} 90 1910 0 0 0.2 0.2 {}
T {amplifier} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=Mt l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=tl}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=VDD}
T {0.25 uA tail} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=Rdv w=0.5e-6 l=1545e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 130 0 1 {name=l45 lab=tl}
C {lab_pin.sym} 1400 190 0 1 {name=l46 lab=sv}
T {0.8 Mohm, gm near 0.7 uS puts the floor loop near 60 kHz} 1470 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 320 0 0 {name=Rdr w=0.5e-6 l=1545e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 290 0 1 {name=l47 lab=tl}
C {lab_pin.sym} 1400 350 0 1 {name=l48 lab=sr}
T {0.8 Mohm} 1470 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 480 0 0 {name=Mv l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l49 lab=sv}
C {lab_pin.sym} 1380 480 0 0 {name=l50 lab=vs}
C {lab_pin.sym} 1420 510 0 1 {name=l51 lab=xb}
C {lab_pin.sym} 1420 480 0 1 {name=l52 lab=tl}
T {64 um2, under 1 mV sigma} 1490 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 640 0 0 {name=Mr l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l53 lab=sr}
C {lab_pin.sym} 1380 640 0 0 {name=l54 lab=idown}
C {lab_pin.sym} 1420 670 0 1 {name=l55 lab=xa}
C {lab_pin.sym} 1420 640 0 1 {name=l56 lab=tl}
T {matched to XMv} 1490 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=Mbd l=80u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l57 lab=bd}
C {lab_pin.sym} 1380 800 0 0 {name=l58 lab=bd}
C {lab_pin.sym} 1420 830 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l60 lab=VSS}
T {strong inversion, 1 uA} 1490 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 960 0 0 {name=Mbs l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1380 960 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 1420 990 0 1 {name=l63 lab=bd}
C {lab_pin.sym} 1420 960 0 1 {name=l64 lab=VDD}
T {1 uA} 1490 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1120 0 0 {name=Mba l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l65 lab=xa}
C {lab_pin.sym} 1380 1120 0 0 {name=l66 lab=bd}
C {lab_pin.sym} 1420 1150 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 1120 0 1 {name=l68 lab=VSS}
T {0.5 uA, 160 um2 so its mismatch stays near 1 mV at the input} 1490 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1280 0 0 {name=Mbb l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 1 {name=l69 lab=xb}
C {lab_pin.sym} 1380 1280 0 0 {name=l70 lab=bd}
C {lab_pin.sym} 1420 1310 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 1280 0 1 {name=l72 lab=VSS}
T {matched to XMba} 1490 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1440 0 0 {name=Rnc w=1e-6 l=483e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1410 0 1 {name=l73 lab=ncs}
C {lab_pin.sym} 1400 1470 0 1 {name=l74 lab=VSS}
T {125 kohm, 0.25 V across the bottom sources} 1470 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1600 0 0 {name=Mncd l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l75 lab=ncb}
C {lab_pin.sym} 1380 1600 0 0 {name=l76 lab=ncb}
C {lab_pin.sym} 1420 1630 0 1 {name=l77 lab=ncs}
C {lab_pin.sym} 1420 1600 0 1 {name=l78 lab=VSS}
T {cascode bias, 2 uA} 1490 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1760 0 0 {name=Mncs l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1380 1760 0 0 {name=l80 lab=ibias}
C {lab_pin.sym} 1420 1790 0 1 {name=l81 lab=ncb}
C {lab_pin.sym} 1420 1760 0 1 {name=l82 lab=VDD}
T {2 uA} 1490 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1920 0 0 {name=Mka l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 1 {name=l83 lab=na}
C {lab_pin.sym} 1380 1920 0 0 {name=l84 lab=ncb}
C {lab_pin.sym} 1420 1950 0 1 {name=l85 lab=xa}
C {lab_pin.sym} 1420 1920 0 1 {name=l86 lab=VSS}
T {cascode, low-impedance node xa} 1490 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2080 0 0 {name=Mkb l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 1 {name=l87 lab=o}
C {lab_pin.sym} 1380 2080 0 0 {name=l88 lab=ncb}
C {lab_pin.sym} 1420 2110 0 1 {name=l89 lab=xb}
C {lab_pin.sym} 1420 2080 0 1 {name=l90 lab=VSS}
T {cascode, Cc returns to its source} 1490 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2240 0 0 {name=Mpa l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2210 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1380 2240 0 0 {name=l92 lab=na}
C {lab_pin.sym} 1420 2270 0 1 {name=l93 lab=na}
C {lab_pin.sym} 1420 2240 0 1 {name=l94 lab=VDD}
T {mirror, 80 um2 for matching} 1490 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2400 0 0 {name=Mpb l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1380 2400 0 0 {name=l96 lab=na}
C {lab_pin.sym} 1420 2430 0 1 {name=l97 lab=o}
C {lab_pin.sym} 1420 2400 0 1 {name=l98 lab=VDD}
T {matched to XMpa} 1490 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2560 0 0 {name=Cc1 model=cap_cmim w=57.475e-6 l=57.475e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2530 0 1 {name=lc1t lab=xb}
C {lab_pin.sym} 1400 2590 0 1 {name=lc1b lab=gn}
T {20 pF in four units under the MIM area limit, returned to the cascode node so o carries only tens of fF} 1470 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2720 0 0 {name=Cc2 model=cap_cmim w=57.475e-6 l=57.475e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2690 0 1 {name=lc2t lab=xb}
C {lab_pin.sym} 1400 2750 0 1 {name=lc2b lab=gn}
T {one quarter of Cc} 1470 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2880 0 0 {name=Cc3 model=cap_cmim w=57.475e-6 l=57.475e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2850 0 1 {name=lc3t lab=xb}
C {lab_pin.sym} 1400 2910 0 1 {name=lc3b lab=gn}
T {one quarter of Cc} 1470 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3040 0 0 {name=Cc4 model=cap_cmim w=57.475e-6 l=57.475e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3010 0 1 {name=lc4t lab=xb}
C {lab_pin.sym} 1400 3070 0 1 {name=lc4b lab=gn}
T {one quarter of Cc} 1470 3030 0 0 0.2 0.2 {}
T {pull-up} 2740 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=Mpu l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l101 lab=pur}
C {lab_pin.sym} 2780 0 0 0 {name=l102 lab=o}
C {lab_pin.sym} 2820 30 0 1 {name=l103 lab=gn}
C {lab_pin.sym} 2820 0 0 1 {name=l104 lab=VDD}
T {absorbs the skew of the gn leg} 2890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 160 0 0 {name=Rpu w=1e-6 l=193e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 130 0 1 {name=l105 lab=pus}
C {lab_pin.sym} 2800 190 0 1 {name=l106 lab=pur}
T {50 kohm, limits the pull device gm on gn} 2870 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 320 0 0 {name=Msw l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2780 320 0 0 {name=l108 lab=hold}
C {lab_pin.sym} 2820 350 0 1 {name=l109 lab=pus}
C {lab_pin.sym} 2820 320 0 1 {name=l110 lab=VDD}
T {off while the gate is held and asleep} 2890 310 0 0 0.2 0.2 {}
T {clamp of o} 2740 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 640 0 0 {name=Mir l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l111 lab=clg}
C {lab_pin.sym} 2780 640 0 0 {name=l112 lab=nb}
C {lab_pin.sym} 2820 670 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2820 640 0 1 {name=l114 lab=VSS}
T {0.2 uA, so the idle pull-up leaves the leg skew to the acting loop} 2890 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=Mr2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l115 lab=r1}
C {lab_pin.sym} 2780 800 0 0 {name=l116 lab=clg}
C {lab_pin.sym} 2820 830 0 1 {name=l117 lab=clg}
C {lab_pin.sym} 2820 800 0 1 {name=l118 lab=VDD}
T {replica of XMcl} 2890 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 960 0 0 {name=Mr1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l119 lab=r1r}
C {lab_pin.sym} 2780 960 0 0 {name=l120 lab=r1}
C {lab_pin.sym} 2820 990 0 1 {name=l121 lab=r1}
C {lab_pin.sym} 2820 960 0 1 {name=l122 lab=VDD}
T {replica of XMpu} 2890 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1120 0 0 {name=Rr1 w=1e-6 l=193e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1090 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2800 1150 0 1 {name=l124 lab=r1r}
T {replica of XRpu} 2870 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1280 0 0 {name=Mcl l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1250 0 1 {name=l125 lab=o}
C {lab_pin.sym} 2780 1280 0 0 {name=l126 lab=clg}
C {lab_pin.sym} 2820 1310 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2820 1280 0 1 {name=l128 lab=VDD}
T {holds o where XMpu carries about 0.2 uA} 2890 1270 0 0 0.2 0.2 {}
T {ready} 4140 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4200 0 0 0 {name=Rt w=1e-6 l=533e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 -30 0 1 {name=l129 lab=vt}
C {lab_pin.sym} 4200 30 0 1 {name=l130 lab=VSS}
T {138 kohm, 80 % of the floor} 4270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 160 0 0 {name=Mvt l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 130 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 4180 160 0 0 {name=l132 lab=ibias}
C {lab_pin.sym} 4220 190 0 1 {name=l133 lab=vt}
C {lab_pin.sym} 4220 160 0 1 {name=l134 lab=VDD}
T {5 uA} 4290 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 320 0 0 {name=Mqt l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 290 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 4180 320 0 0 {name=l136 lab=ibias}
C {lab_pin.sym} 4220 350 0 1 {name=l137 lab=qt}
C {lab_pin.sym} 4220 320 0 1 {name=l138 lab=VDD}
T {1 uA} 4290 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 480 0 0 {name=Mq1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 450 0 1 {name=l139 lab=qt}
C {lab_pin.sym} 4180 480 0 0 {name=l140 lab=vs}
C {lab_pin.sym} 4220 510 0 1 {name=l141 lab=c}
C {lab_pin.sym} 4220 480 0 1 {name=l142 lab=VDD}
T {comparator} 4290 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 640 0 0 {name=Mq2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 610 0 1 {name=l143 lab=qt}
C {lab_pin.sym} 4180 640 0 0 {name=l144 lab=vt}
C {lab_pin.sym} 4220 670 0 1 {name=l145 lab=ql}
C {lab_pin.sym} 4220 640 0 1 {name=l146 lab=VDD}
T {comparator} 4290 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 800 0 0 {name=Mql l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l147 lab=ql}
C {lab_pin.sym} 4180 800 0 0 {name=l148 lab=ql}
C {lab_pin.sym} 4220 830 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 4220 800 0 1 {name=l150 lab=VSS}
T {load} 4290 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 960 0 0 {name=Mqo l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 930 0 1 {name=l151 lab=c}
C {lab_pin.sym} 4180 960 0 0 {name=l152 lab=ql}
C {lab_pin.sym} 4220 990 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 4220 960 0 1 {name=l154 lab=VSS}
T {load} 4290 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1120 0 0 {name=Mqn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1090 0 1 {name=l155 lab=c}
C {lab_pin.sym} 4180 1120 0 0 {name=l156 lab=hold}
C {lab_pin.sym} 4220 1150 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 4220 1120 0 1 {name=l158 lab=VSS}
T {holds ready low while held and asleep} 4290 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1280 0 0 {name=Mi1p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1250 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 4180 1280 0 0 {name=l160 lab=c}
C {lab_pin.sym} 4220 1310 0 1 {name=l161 lab=r1b}
C {lab_pin.sym} 4220 1280 0 1 {name=l162 lab=VDD}
T {inverter} 4290 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1440 0 0 {name=Mi1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1410 0 1 {name=l163 lab=r1b}
C {lab_pin.sym} 4180 1440 0 0 {name=l164 lab=c}
C {lab_pin.sym} 4220 1470 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 4220 1440 0 1 {name=l166 lab=VSS}
T {inverter} 4290 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1600 0 0 {name=Mi2p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 4180 1600 0 0 {name=l168 lab=r1b}
C {lab_pin.sym} 4220 1630 0 1 {name=l169 lab=ready}
C {lab_pin.sym} 4220 1600 0 1 {name=l170 lab=VDD}
T {output inverter} 4290 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1760 0 0 {name=Mi2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1730 0 1 {name=l171 lab=ready}
C {lab_pin.sym} 4180 1760 0 0 {name=l172 lab=r1b}
C {lab_pin.sym} 4220 1790 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 4220 1760 0 1 {name=l174 lab=VSS}
T {output inverter} 4290 1750 0 0 0.2 0.2 {}
