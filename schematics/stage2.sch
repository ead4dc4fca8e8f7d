v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage 2, folded cascode with two matched legs} -400 -300 0 0 0.6 0.6 {}
T {Junction areas and perimeters are left at zero, so the kit model computes them from w and ng.} -400 -240 0 0 0.25 0.25 {}
C {iopin.sym} -400 -150 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -110 0 0 {name=p_x1 lab=x1}
C {opin.sym} -400 -90 0 0 {name=p_ref2 lab=ref2}
C {opin.sym} -400 -70 0 0 {name=p_gp lab=gp}
C {opin.sym} -400 -50 0 0 {name=p_gn lab=gn}
C {ipin.sym} -400 -30 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -400 -10 0 0 {name=p_sleep lab=sleep}
C {ipin.sym} -400 10 0 0 {name=p_sleepb lab=sleepb}
C {ipin.sym} -400 30 0 0 {name=p_hold lab=hold}
C {ipin.sym} -400 50 0 0 {name=p_holdb lab=holdb}
C {ipin.sym} -400 70 0 0 {name=p_hp lab=hp}
C {ipin.sym} -400 90 0 0 {name=p_hn lab=hn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mbp l=1.5u w=45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reference diode, the 10 uA unit of every PMOS source} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=Mpb1 l=1.5u w=22.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {5 uA into the tail reference} 90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=Mnd l=2u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {tail reference, 1/8 of the tail} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=Mt l=2u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {tail 40 uA, 0.67 uA a square saturates within 0.15 V} 90 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M1 l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=fr}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VSS}
T {input device, two pair units of 80 um2} 90 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M2a l=2u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=fp}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=ref2}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
T {ref2 half folding into the gp leg} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=M2b l=2u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=fn}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=ref2}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=VSS}
T {ref2 half folding into the gn leg} 90 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=Mtr l=1.5u w=180u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=fr}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=VDD}
T {40 uA top of the M1 fold, four units} 90 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=Mtp l=1.5u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 20 1310 0 1 {name=l35 lab=fp}
C {lab_pin.sym} 20 1280 0 1 {name=l36 lab=VDD}
T {gp leg source, 20 uA, 135 um2 holds the skew at 8 sigma} 90 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=Mtn l=1.5u w=90u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 1440 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 20 1470 0 1 {name=l39 lab=fn}
C {lab_pin.sym} 20 1440 0 1 {name=l40 lab=VDD}
T {gn leg source, matched to XMtp} 90 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=Mqr l=0.5u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l41 lab=fr}
C {lab_pin.sym} -20 1600 0 0 {name=l42 lab=vcp}
C {lab_pin.sym} 20 1630 0 1 {name=l43 lab=m}
C {lab_pin.sym} 20 1600 0 1 {name=l44 lab=VDD}
T {PMOS cascode into the sink diode} 90 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=Mqp l=0.5u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l45 lab=fp}
C {lab_pin.sym} -20 1760 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 20 1790 0 1 {name=l47 lab=gp}
C {lab_pin.sym} 20 1760 0 1 {name=l48 lab=VDD}
T {gp leg PMOS cascode, 0.1 V saturation} 90 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=Mqn l=0.5u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l49 lab=fn}
C {lab_pin.sym} 680 0 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 720 30 0 1 {name=l51 lab=gn}
C {lab_pin.sym} 720 0 0 1 {name=l52 lab=VDD}
T {gn leg PMOS cascode, lets gn rise to VDD - 0.3 V} 790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=Mcd l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l53 lab=m}
C {lab_pin.sym} 680 160 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 720 190 0 1 {name=l55 lab=nd}
C {lab_pin.sym} 720 160 0 1 {name=l56 lab=VSS}
T {cascode of the sink diode} 790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 320 0 0 {name=Msd l=2u w=80u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l57 lab=nd}
C {lab_pin.sym} 680 320 0 0 {name=l58 lab=m}
C {lab_pin.sym} 720 350 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 720 320 0 1 {name=l60 lab=VSS}
T {sink diode, 20 uA, half of it mirrored into each leg} 790 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 480 0 0 {name=Mcp l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l61 lab=gp}
C {lab_pin.sym} 680 480 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 720 510 0 1 {name=l63 lab=sp}
C {lab_pin.sym} 720 480 0 1 {name=l64 lab=VSS}
T {gp leg NMOS cascode, lets gp fall to 0.3 V} 790 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 640 0 0 {name=Msp l=2u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l65 lab=sp}
C {lab_pin.sym} 680 640 0 0 {name=l66 lab=m}
C {lab_pin.sym} 720 670 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 720 640 0 1 {name=l68 lab=VSS}
T {gp leg sink, 20 % below the leg source, so the skew stays well above the inactive pull-down} 790 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=Mcn l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l69 lab=gn}
C {lab_pin.sym} 680 800 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 720 830 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 720 800 0 1 {name=l72 lab=VSS}
T {gn leg NMOS cascode} 790 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 960 0 0 {name=Msn l=2u w=48u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l73 lab=sn}
C {lab_pin.sym} 680 960 0 0 {name=l74 lab=m}
C {lab_pin.sym} 720 990 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 720 960 0 1 {name=l76 lab=VSS}
T {gn leg sink, 20 % above the leg source} 790 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1120 0 0 {name=Mpb2 l=1.5u w=45u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 680 1120 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 720 1150 0 1 {name=l79 lab=ref2}
C {lab_pin.sym} 720 1120 0 1 {name=l80 lab=VDD}
T {10 uA into the ref2 stack} 790 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1280 0 0 {name=Rr w=1e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1250 0 1 {name=l81 lab=ref2}
C {lab_pin.sym} 700 1310 0 1 {name=l82 lab=rr}
T {34 kohm puts ref2 0.3 V above a pair unit's gate, the tail's headroom} 770 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1440 0 0 {name=Mnr l=2u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1410 0 1 {name=l83 lab=rr}
C {lab_pin.sym} 680 1440 0 0 {name=l84 lab=rr}
C {lab_pin.sym} 720 1470 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 720 1440 0 1 {name=l86 lab=VSS}
T {pair unit at the pair's current density} 790 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1600 0 0 {name=Mnp l=2u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l87 lab=vcp}
C {lab_pin.sym} 680 1600 0 0 {name=l88 lab=nb}
C {lab_pin.sym} 720 1630 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 720 1600 0 1 {name=l90 lab=VSS}
T {5 uA through the PMOS cascode reference} 790 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1760 0 0 {name=Mpcd l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l91 lab=pcr}
C {lab_pin.sym} 680 1760 0 0 {name=l92 lab=vcp}
C {lab_pin.sym} 720 1790 0 1 {name=l93 lab=vcp}
C {lab_pin.sym} 720 1760 0 1 {name=l94 lab=VDD}
T {narrow diode, sets the PMOS cascode gate} 790 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rpc w=1e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1400 30 0 1 {name=l96 lab=pcr}
T {10 kohm leaves 0.3 V across the leg sources} 1470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=Mpn l=1.5u w=22.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1380 160 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 1420 190 0 1 {name=l99 lab=vcn}
C {lab_pin.sym} 1420 160 0 1 {name=l100 lab=VDD}
T {5 uA into the NMOS cascode reference} 1490 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=Mncd l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l101 lab=vcn}
C {lab_pin.sym} 1380 320 0 0 {name=l102 lab=vcn}
C {lab_pin.sym} 1420 350 0 1 {name=l103 lab=ncr}
C {lab_pin.sym} 1420 320 0 1 {name=l104 lab=VSS}
T {narrow diode, sets the NMOS cascode gate} 1490 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 480 0 0 {name=Rnc w=1e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 450 0 1 {name=l105 lab=ncr}
C {lab_pin.sym} 1400 510 0 1 {name=l106 lab=VSS}
T {15 kohm leaves 0.2 V across the sinks} 1470 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 640 0 0 {name=Mkp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1380 640 0 0 {name=l108 lab=holdb}
C {lab_pin.sym} 1420 670 0 1 {name=l109 lab=gp}
C {lab_pin.sym} 1420 640 0 1 {name=l110 lab=VDD}
T {parks gp at VDD while hold is high} 1490 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=Mkn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l111 lab=gn}
C {lab_pin.sym} 1380 800 0 0 {name=l112 lab=hold}
C {lab_pin.sym} 1420 830 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l114 lab=VSS}
T {parks gn at VSS while hold is high} 1490 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 960 0 0 {name=Mki l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1380 960 0 0 {name=l116 lab=sleepb}
C {lab_pin.sym} 1420 990 0 1 {name=l117 lab=ibias}
C {lab_pin.sym} 1420 960 0 1 {name=l118 lab=VDD}
T {parks every PMOS source off} 1490 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1120 0 0 {name=Mkb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l119 lab=nb}
C {lab_pin.sym} 1380 1120 0 0 {name=l120 lab=sleep}
C {lab_pin.sym} 1420 1150 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1420 1120 0 1 {name=l122 lab=VSS}
T {parks the tail off} 1490 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1280 0 0 {name=Mkm l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 1 {name=l123 lab=m}
C {lab_pin.sym} 1380 1280 0 0 {name=l124 lab=sleep}
C {lab_pin.sym} 1420 1310 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1420 1280 0 1 {name=l126 lab=VSS}
T {parks the sinks off} 1490 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1440 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1410 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 1400 1470 0 1 {name=l128 lab=VSS}
T {estimated wire load, 10 fF} 1470 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1600 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 1 {name=l129 lab=fr}
C {lab_pin.sym} 1400 1630 0 1 {name=l130 lab=VSS}
T {estimated wire load, 10 fF} 1470 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1760 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1730 0 1 {name=l131 lab=fp}
C {lab_pin.sym} 1400 1790 0 1 {name=l132 lab=VSS}
T {estimated wire load, 10 fF} 1470 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l133 lab=fn}
C {lab_pin.sym} 2100 30 0 1 {name=l134 lab=VSS}
T {estimated wire load, 10 fF} 2170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 160 0 0 {name=Cw5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 130 0 1 {name=l135 lab=m}
C {lab_pin.sym} 2100 190 0 1 {name=l136 lab=VSS}
T {estimated wire load, 20 fF} 2170 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 320 0 0 {name=Cw6 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2100 290 0 1 {name=l137 lab=gp}
C {lab_pin.sym} 2100 350 0 1 {name=l138 lab=VSS}
T {estimated wire load, 40 fF} 2170 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 480 0 0 {name=Cw7 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2100 450 0 1 {name=l139 lab=gn}
C {lab_pin.sym} 2100 510 0 1 {name=l140 lab=VSS}
T {estimated wire load, 40 fF} 2170 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 640 0 0 {name=Cw8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 610 0 1 {name=l141 lab=ref2}
C {lab_pin.sym} 2100 670 0 1 {name=l142 lab=VSS}
T {estimated wire load, 10 fF} 2170 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 800 0 0 {name=Cw9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l143 lab=sp}
C {lab_pin.sym} 2100 830 0 1 {name=l144 lab=VSS}
T {estimated wire load, 10 fF} 2170 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 960 0 0 {name=Cw10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 930 0 1 {name=l145 lab=sn}
C {lab_pin.sym} 2100 990 0 1 {name=l146 lab=VSS}
T {estimated wire load, 10 fF} 2170 950 0 0 0.2 0.2 {}
T {Bounded gate holds} 1400 1540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1600 0 0 {name=Mhp l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1380 1600 0 0 {name=l148 lab=hp}
C {lab_pin.sym} 1420 1630 0 1 {name=l149 lab=gp}
C {lab_pin.sym} 1420 1600 0 1 {name=l150 lab=VDD}
T {bounded hold of gp, fades with hp} 1490 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1760 0 0 {name=Mhn l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 1 {name=l151 lab=gn}
C {lab_pin.sym} 1380 1760 0 0 {name=l152 lab=hn}
C {lab_pin.sym} 1420 1790 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1420 1760 0 1 {name=l154 lab=VSS}
T {bounded hold of gn, fades with hn} 1490 1750 0 0 0.2 0.2 {}
