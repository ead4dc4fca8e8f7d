v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS floor amplifier} -400 -300 0 0 0.6 0.6 {}
T {Junction areas and perimeters are left at zero, so the kit model computes them from w and ng.} -400 -240 0 0 0.25 0.25 {}
C {iopin.sym} -400 -150 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p_VSS lab=VSS}
C {opin.sym} -400 -110 0 0 {name=p_gp lab=gp}
C {ipin.sym} -400 -90 0 0 {name=p_ps lab=ps}
C {ipin.sym} -400 -70 0 0 {name=p_vcb lab=vcb}
C {ipin.sym} -400 -50 0 0 {name=p_idown lab=idown}
C {ipin.sym} -400 -30 0 0 {name=p_ibias lab=ibias}
C {opin.sym} -400 -10 0 0 {name=p_ready lab=ready}
C {ipin.sym} -400 10 0 0 {name=p_holdb lab=holdb}
T {bias} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mbp l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reference diode, 10 uA from the bias block} 90 -10 0 0 0.2 0.2 {}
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
T {NMOS reference diode, two 5/2 um units} 90 310 0 0 0.2 0.2 {}
T {sense cascode} -60 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=Mcr l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l13 lab=vcb}
C {lab_pin.sym} -20 640 0 0 {name=l14 lab=pc}
C {lab_pin.sym} 20 670 0 1 {name=l15 lab=pc}
C {lab_pin.sym} 20 640 0 1 {name=l16 lab=vcb}
T {replica, 5 uA: holds ps at vcb, own well} 90 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Mcrs l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=pc}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {one unit, 5 uA} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=Mcp l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l21 lab=ps}
C {lab_pin.sym} -20 960 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 20 990 0 1 {name=l23 lab=sd}
C {lab_pin.sym} 20 960 0 1 {name=l24 lab=ps}
T {cascode of XMPS, 25 uA at the density of XMcr, own well} 90 950 0 0 0.2 0.2 {}
T {fold} -60 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=Mbot l=2u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l25 lab=sd}
C {lab_pin.sym} -20 1280 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 20 1310 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l28 lab=VSS}
T {ten units, 50 uA, twice the floor reference} 90 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=Mf l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l29 lab=vs}
C {lab_pin.sym} -20 1440 0 0 {name=l30 lab=vfg}
C {lab_pin.sym} 20 1470 0 1 {name=l31 lab=sd}
C {lab_pin.sym} 20 1440 0 1 {name=l32 lab=VSS}
T {carries 50 uA less the sense current} 90 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=Mfd l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=vfg}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=vfg}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=fr}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VSS}
T {replica of XMf at 5 uA} 90 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=Rfd w=1e-6 l=347e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1730 0 1 {name=l37 lab=fr}
C {lab_pin.sym} 0 1790 0 1 {name=l38 lab=VSS}
T {90 kohm, holds sd near 0.45 V} 70 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=Mfs l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -20 1920 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 20 1950 0 1 {name=l41 lab=vfg}
C {lab_pin.sym} 20 1920 0 1 {name=l42 lab=VDD}
T {5 uA} 90 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=Rs w=2e-6 l=178e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 0 2110 0 1 {name=l44 lab=vs}
T {23 kohm, compare node 0.6 V below VDD at the floor} 70 2070 0 0 0.2 0.2 {}
T {reference} 1340 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rr w=2e-6 l=178e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1400 30 0 1 {name=l46 lab=idown}
T {23 kohm, matched to XRs} 1470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 160 0 0 {name=Mref l=2u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l47 lab=idown}
C {lab_pin.sym} 1380 160 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 1420 190 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l50 lab=VSS}
T {five units, 25 uA} 1490 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=Mped l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l51 lab=idown}
C {lab_pin.sym} 1380 320 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 1420 350 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1420 320 0 1 {name=l54 lab=VSS}
T {1 uA pedestal keeps the amplifier off at zero current} 1490 310 0 0 0.2 0.2 {}
T {amplifier} 2740 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=Mt l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l55 lab=tl}
C {lab_pin.sym} 2780 0 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 2820 30 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l58 lab=VSS}
T {0.25 uA tail} 2890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 160 0 0 {name=Rdv w=0.5e-6 l=1545e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 130 0 1 {name=l59 lab=tl}
C {lab_pin.sym} 2800 190 0 1 {name=l60 lab=sv}
T {0.8 Mohm, gm near 0.7 uS puts the floor loop near 60 kHz} 2870 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 320 0 0 {name=Rdr w=0.5e-6 l=1545e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 290 0 1 {name=l61 lab=tl}
C {lab_pin.sym} 2800 350 0 1 {name=l62 lab=sr}
T {0.8 Mohm} 2870 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 480 0 0 {name=Mv l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l63 lab=xb}
C {lab_pin.sym} 2780 480 0 0 {name=l64 lab=vs}
C {lab_pin.sym} 2820 510 0 1 {name=l65 lab=sv}
C {lab_pin.sym} 2820 480 0 1 {name=l66 lab=VSS}
T {64 um2, about 1 mV sigma} 2890 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 640 0 0 {name=Mr l=4u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l67 lab=xa}
C {lab_pin.sym} 2780 640 0 0 {name=l68 lab=idown}
C {lab_pin.sym} 2820 670 0 1 {name=l69 lab=sr}
C {lab_pin.sym} 2820 640 0 1 {name=l70 lab=VSS}
T {matched to XMv} 2890 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=Mtd l=40u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2780 800 0 0 {name=l72 lab=td}
C {lab_pin.sym} 2820 830 0 1 {name=l73 lab=td}
C {lab_pin.sym} 2820 800 0 1 {name=l74 lab=VDD}
T {strong inversion, 1 uA} 2890 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 960 0 0 {name=Mts l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l75 lab=td}
C {lab_pin.sym} 2780 960 0 0 {name=l76 lab=nb}
C {lab_pin.sym} 2820 990 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2820 960 0 1 {name=l78 lab=VSS}
T {1 uA} 2890 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1120 0 0 {name=Mta l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1090 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2780 1120 0 0 {name=l80 lab=td}
C {lab_pin.sym} 2820 1150 0 1 {name=l81 lab=xa}
C {lab_pin.sym} 2820 1120 0 1 {name=l82 lab=VDD}
T {0.5 uA, 80 um2 so its mismatch stays under 1 mV at the input} 2890 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1280 0 0 {name=Mtb l=40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1250 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2780 1280 0 0 {name=l84 lab=td}
C {lab_pin.sym} 2820 1310 0 1 {name=l85 lab=xb}
C {lab_pin.sym} 2820 1280 0 1 {name=l86 lab=VDD}
T {matched to XMta} 2890 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1440 0 0 {name=Rpc w=1e-6 l=483e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1410 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2800 1470 0 1 {name=l88 lab=pcs}
T {125 kohm, 0.25 V across the top sources} 2870 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1600 0 0 {name=Mpcd l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l89 lab=pcs}
C {lab_pin.sym} 2780 1600 0 0 {name=l90 lab=pcb}
C {lab_pin.sym} 2820 1630 0 1 {name=l91 lab=pcb}
C {lab_pin.sym} 2820 1600 0 1 {name=l92 lab=VDD}
T {cascode bias, 2 uA} 2890 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1760 0 0 {name=Mpcs l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1730 0 1 {name=l93 lab=pcb}
C {lab_pin.sym} 2780 1760 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 2820 1790 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2820 1760 0 1 {name=l96 lab=VSS}
T {2 uA} 2890 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1920 0 0 {name=Mka l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1890 0 1 {name=l97 lab=xa}
C {lab_pin.sym} 2780 1920 0 0 {name=l98 lab=pcb}
C {lab_pin.sym} 2820 1950 0 1 {name=l99 lab=na}
C {lab_pin.sym} 2820 1920 0 1 {name=l100 lab=VDD}
T {cascode, low-impedance node xa} 2890 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2080 0 0 {name=Mkb l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2050 0 1 {name=l101 lab=xb}
C {lab_pin.sym} 2780 2080 0 0 {name=l102 lab=pcb}
C {lab_pin.sym} 2820 2110 0 1 {name=l103 lab=o}
C {lab_pin.sym} 2820 2080 0 1 {name=l104 lab=VDD}
T {cascode, Cc returns to its source} 2890 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2240 0 0 {name=Mna l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2210 0 1 {name=l105 lab=na}
C {lab_pin.sym} 2780 2240 0 0 {name=l106 lab=na}
C {lab_pin.sym} 2820 2270 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2820 2240 0 1 {name=l108 lab=VSS}
T {mirror, 160 um2 for matching} 2890 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2400 0 0 {name=Mnb l=80u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 1 {name=l109 lab=o}
C {lab_pin.sym} 2780 2400 0 0 {name=l110 lab=na}
C {lab_pin.sym} 2820 2430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2820 2400 0 1 {name=l112 lab=VSS}
T {matched to XMna} 2890 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2560 0 0 {name=Cc1 model=cap_cmim w=57.475e-6 l=57.475e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2530 0 1 {name=lc1t lab=gp}
C {lab_pin.sym} 2800 2590 0 1 {name=lc1b lab=xb}
T {20 pF in four units under the MIM area limit, returned to the cascode node so o carries only tens of fF} 2870 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2720 0 0 {name=Cc2 model=cap_cmim w=57.475e-6 l=57.475e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2690 0 1 {name=lc2t lab=gp}
C {lab_pin.sym} 2800 2750 0 1 {name=lc2b lab=xb}
T {one quarter of Cc} 2870 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2880 0 0 {name=Cc3 model=cap_cmim w=57.475e-6 l=57.475e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2850 0 1 {name=lc3t lab=gp}
C {lab_pin.sym} 2800 2910 0 1 {name=lc3b lab=xb}
T {one quarter of Cc} 2870 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3040 0 0 {name=Cc4 model=cap_cmim w=57.475e-6 l=57.475e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 3010 0 1 {name=lc4t lab=gp}
C {lab_pin.sym} 2800 3070 0 1 {name=lc4b lab=xb}
T {one quarter of Cc} 2870 3030 0 0 0.2 0.2 {}
T {pull-down} 4140 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=Mpd l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l115 lab=gp}
C {lab_pin.sym} 4180 0 0 0 {name=l116 lab=o}
C {lab_pin.sym} 4220 30 0 1 {name=l117 lab=pdr}
C {lab_pin.sym} 4220 0 0 1 {name=l118 lab=VSS}
T {absorbs the skew of the gp leg} 4290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 160 0 0 {name=Rpd w=1e-6 l=193e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 130 0 1 {name=l119 lab=pdr}
C {lab_pin.sym} 4200 190 0 1 {name=l120 lab=pds}
T {50 kohm, limits the pull device gm on gp} 4270 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 320 0 0 {name=Msw l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 290 0 1 {name=l121 lab=pds}
C {lab_pin.sym} 4180 320 0 0 {name=l122 lab=holdb}
C {lab_pin.sym} 4220 350 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 4220 320 0 1 {name=l124 lab=VSS}
T {off while the gate is held and asleep} 4290 310 0 0 0.2 0.2 {}
T {clamp of o} 4140 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 640 0 0 {name=Mir l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 610 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 4180 640 0 0 {name=l126 lab=ibias}
C {lab_pin.sym} 4220 670 0 1 {name=l127 lab=clg}
C {lab_pin.sym} 4220 640 0 1 {name=l128 lab=VDD}
T {0.2 uA, so the idle pull-down leaves the leg skew to the acting loop} 4290 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 800 0 0 {name=Mr2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l129 lab=clg}
C {lab_pin.sym} 4180 800 0 0 {name=l130 lab=clg}
C {lab_pin.sym} 4220 830 0 1 {name=l131 lab=r1}
C {lab_pin.sym} 4220 800 0 1 {name=l132 lab=VSS}
T {replica of XMcl} 4290 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 960 0 0 {name=Mr1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 930 0 1 {name=l133 lab=r1}
C {lab_pin.sym} 4180 960 0 0 {name=l134 lab=r1}
C {lab_pin.sym} 4220 990 0 1 {name=l135 lab=r1r}
C {lab_pin.sym} 4220 960 0 1 {name=l136 lab=VSS}
T {replica of XMpd} 4290 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 1120 0 0 {name=Rr1 w=1e-6 l=193e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 1090 0 1 {name=l137 lab=r1r}
C {lab_pin.sym} 4200 1150 0 1 {name=l138 lab=VSS}
T {replica of XRpd} 4270 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1280 0 0 {name=Mcl l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1250 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 4180 1280 0 0 {name=l140 lab=clg}
C {lab_pin.sym} 4220 1310 0 1 {name=l141 lab=o}
C {lab_pin.sym} 4220 1280 0 1 {name=l142 lab=VSS}
T {holds o where XMpd carries about 0.2 uA} 4290 1270 0 0 0.2 0.2 {}
T {ready} 5540 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 5600 0 0 0 {name=Rt w=1e-6 l=533e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -30 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 5600 30 0 1 {name=l144 lab=vt}
T {138 kohm, 80 % of the floor} 5670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 160 0 0 {name=Mvt l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 130 0 1 {name=l145 lab=vt}
C {lab_pin.sym} 5580 160 0 0 {name=l146 lab=nb}
C {lab_pin.sym} 5620 190 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 5620 160 0 1 {name=l148 lab=VSS}
T {5 uA} 5690 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 320 0 0 {name=Mqt l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 290 0 1 {name=l149 lab=qt}
C {lab_pin.sym} 5580 320 0 0 {name=l150 lab=nb}
C {lab_pin.sym} 5620 350 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 5620 320 0 1 {name=l152 lab=VSS}
T {1 uA} 5690 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 480 0 0 {name=Mq1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 450 0 1 {name=l153 lab=c}
C {lab_pin.sym} 5580 480 0 0 {name=l154 lab=vs}
C {lab_pin.sym} 5620 510 0 1 {name=l155 lab=qt}
C {lab_pin.sym} 5620 480 0 1 {name=l156 lab=VSS}
T {comparator} 5690 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 640 0 0 {name=Mq2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 610 0 1 {name=l157 lab=ql}
C {lab_pin.sym} 5580 640 0 0 {name=l158 lab=vt}
C {lab_pin.sym} 5620 670 0 1 {name=l159 lab=qt}
C {lab_pin.sym} 5620 640 0 1 {name=l160 lab=VSS}
T {comparator} 5690 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 800 0 0 {name=Mql l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 770 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 5580 800 0 0 {name=l162 lab=ql}
C {lab_pin.sym} 5620 830 0 1 {name=l163 lab=ql}
C {lab_pin.sym} 5620 800 0 1 {name=l164 lab=VDD}
T {load} 5690 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 960 0 0 {name=Mqo l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 930 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 5580 960 0 0 {name=l166 lab=ql}
C {lab_pin.sym} 5620 990 0 1 {name=l167 lab=c}
C {lab_pin.sym} 5620 960 0 1 {name=l168 lab=VDD}
T {load} 5690 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 1120 0 0 {name=Mqp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1090 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 5580 1120 0 0 {name=l170 lab=holdb}
C {lab_pin.sym} 5620 1150 0 1 {name=l171 lab=c}
C {lab_pin.sym} 5620 1120 0 1 {name=l172 lab=VDD}
T {holds ready low while held and asleep} 5690 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 1280 0 0 {name=Mi1p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1250 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 5580 1280 0 0 {name=l174 lab=c}
C {lab_pin.sym} 5620 1310 0 1 {name=l175 lab=ready}
C {lab_pin.sym} 5620 1280 0 1 {name=l176 lab=VDD}
T {output inverter} 5690 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 1440 0 0 {name=Mi1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1410 0 1 {name=l177 lab=ready}
C {lab_pin.sym} 5580 1440 0 0 {name=l178 lab=c}
C {lab_pin.sym} 5620 1470 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 5620 1440 0 1 {name=l180 lab=VSS}
T {output inverter} 5690 1430 0 0 0.2 0.2 {}
