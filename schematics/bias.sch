v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias, ramps, clamp and mute} -400 -300 0 0 0.6 0.6 {}
T {Junction areas and perimeters are left at zero, so the kit model computes them from w and ng.} -400 -240 0 0 0.25 0.25 {}
C {iopin.sym} -400 -150 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -110 0 0 {name=p_IREF lab=IREF}
C {ipin.sym} -400 -90 0 0 {name=p_bias_en lab=bias_en}
C {ipin.sym} -400 -70 0 0 {name=p_floor_en lab=floor_en}
C {ipin.sym} -400 -50 0 0 {name=p_unclamp lab=unclamp}
C {ipin.sym} -400 -30 0 0 {name=p_unmute lab=unmute}
C {ipin.sym} -400 -10 0 0 {name=p_wake lab=wake}
C {opin.sym} -400 10 0 0 {name=p_ib_s1 lab=ib_s1}
C {opin.sym} -400 30 0 0 {name=p_ib_s2 lab=ib_s2}
C {opin.sym} -400 50 0 0 {name=p_ib_fp lab=ib_fp}
C {opin.sym} -400 70 0 0 {name=p_ib_fn lab=ib_fn}
C {opin.sym} -400 90 0 0 {name=p_ib_cb lab=ib_cb}
C {opin.sym} -400 110 0 0 {name=p_iref_fp lab=iref_fp}
C {opin.sym} -400 130 0 0 {name=p_iref_fn lab=iref_fn}
C {ipin.sym} -400 150 0 0 {name=p_x1 lab=x1}
C {ipin.sym} -400 170 0 0 {name=p_ref2 lab=ref2}
C {ipin.sym} -400 190 0 0 {name=p_mid lab=mid}
C {ipin.sym} -400 210 0 0 {name=p_vcb lab=vcb}
C {opin.sym} -400 230 0 0 {name=p_s1_sleep lab=s1_sleep}
C {opin.sym} -400 250 0 0 {name=p_s1_sleepb lab=s1_sleepb}
C {opin.sym} -400 270 0 0 {name=p_hold lab=hold}
C {opin.sym} -400 290 0 0 {name=p_holdb lab=holdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpg l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {master diode, takes IREF} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=Mpass l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=pg}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=bias_on}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=IREF}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {releases IREF in power-down, NMOS keeps 0.9 V of drive} 90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=Mpgu l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=bias_on}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=pg}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {parks every PMOS copy off when released} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=Mcp l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VDD}
T {10 uA copy into the NMOS reference} 90 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=Mnd l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=nb}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VSS}
T {NMOS reference diode} 90 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Mnbd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=nb}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=bias_off}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
T {parks every NMOS copy off when released} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=Ms1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=ib_s1}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=VSS}
T {10 uA sink for stage1} 90 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=Ms2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=ib_s2}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=VSS}
T {10 uA sink for stage2} 90 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=Ms3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l33 lab=ib_fp}
C {lab_pin.sym} -20 1280 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 20 1310 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l36 lab=VSS}
T {10 uA sink for floor_p} 90 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=Ms4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l37 lab=ib_fn}
C {lab_pin.sym} -20 1440 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 20 1470 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l40 lab=VSS}
T {10 uA sink for floor_n} 90 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=Ms5 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l41 lab=ib_cb}
C {lab_pin.sym} -20 1600 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 20 1630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l44 lab=VSS}
T {10 uA sink for cm_buffer} 90 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=Mvc l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 20 1790 0 1 {name=l47 lab=vrf}
C {lab_pin.sym} 20 1760 0 1 {name=l48 lab=VDD}
T {5 uA into the steering reference} 90 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=Rvr w=0.5e-6 l=135e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l49 lab=vrf}
C {lab_pin.sym} 700 30 0 1 {name=l50 lab=vrr}
T {70 kohm lifts vrf to about 1.1 V} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=Mvd l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l51 lab=vrr}
C {lab_pin.sym} 680 160 0 0 {name=l52 lab=vrr}
C {lab_pin.sym} 720 190 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l54 lab=VSS}
T {tracks the steering pairs' threshold at 5 uA, wide so vrf stays 0.5 V under the ramp's top at the slow corner} 790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 320 0 0 {name=Mtp l=2u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l55 lab=tp}
C {lab_pin.sym} 680 320 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 720 350 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 720 320 0 1 {name=l58 lab=VSS}
T {25 uA tail of the floor_p reference, five units} 790 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 480 0 0 {name=Mfa l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 680 480 0 0 {name=l60 lab=vf}
C {lab_pin.sym} 720 510 0 1 {name=l61 lab=sfa}
C {lab_pin.sym} 720 480 0 1 {name=l62 lab=VSS}
T {steering pair, ramp side, wide so it steers fully at the top of the ramp} 790 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 640 0 0 {name=Mfb l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l63 lab=iref_fp}
C {lab_pin.sym} 680 640 0 0 {name=l64 lab=vrf}
C {lab_pin.sym} 720 670 0 1 {name=l65 lab=sfb}
C {lab_pin.sym} 720 640 0 1 {name=l66 lab=VSS}
T {reference side, sinks 25 uA from floor_p asleep and nothing once the ramp is up} 790 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=Mtn l=2u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l67 lab=tn}
C {lab_pin.sym} 680 800 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 720 830 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l70 lab=VSS}
T {25 uA tail of the floor_n reference, five units} 790 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 960 0 0 {name=Mga l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 680 960 0 0 {name=l72 lab=vf}
C {lab_pin.sym} 720 990 0 1 {name=l73 lab=sga}
C {lab_pin.sym} 720 960 0 1 {name=l74 lab=VSS}
T {steering pair, matched to XMfa} 790 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1120 0 0 {name=Mgb l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=l75 lab=gd}
C {lab_pin.sym} 680 1120 0 0 {name=l76 lab=vrf}
C {lab_pin.sym} 720 1150 0 1 {name=l77 lab=sgb}
C {lab_pin.sym} 720 1120 0 1 {name=l78 lab=VSS}
T {steering pair, reference side} 790 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1280 0 0 {name=Mgd l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 680 1280 0 0 {name=l80 lab=gd}
C {lab_pin.sym} 720 1310 0 1 {name=l81 lab=gd}
C {lab_pin.sym} 720 1280 0 1 {name=l82 lab=VDD}
T {mirror diode of the floor_n reference} 790 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1440 0 0 {name=Mgm l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1410 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 680 1440 0 0 {name=l84 lab=gd}
C {lab_pin.sym} 720 1470 0 1 {name=l85 lab=iref_fn}
C {lab_pin.sym} 720 1440 0 1 {name=l86 lab=VDD}
T {25 uA source into floor_n asleep, nothing once the ramp is up} 790 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1600 0 0 {name=Mna1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l87 lab=na1}
C {lab_pin.sym} 680 1600 0 0 {name=l88 lab=bias_en}
C {lab_pin.sym} 720 1630 0 1 {name=l89 lab=n1}
C {lab_pin.sym} 720 1600 0 1 {name=l90 lab=VSS}
T {request gate, bias_en and wake} 790 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1760 0 0 {name=Mna2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l91 lab=n1}
C {lab_pin.sym} 680 1760 0 0 {name=l92 lab=wake}
C {lab_pin.sym} 720 1790 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 720 1760 0 1 {name=l94 lab=VSS}
T {request gate, series NMOS} 790 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=Mna3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l96 lab=bias_en}
C {lab_pin.sym} 1420 30 0 1 {name=l97 lab=na1}
C {lab_pin.sym} 1420 0 0 1 {name=l98 lab=VDD}
T {request gate, PMOS} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=Mna4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1380 160 0 0 {name=l100 lab=wake}
C {lab_pin.sym} 1420 190 0 1 {name=l101 lab=na1}
C {lab_pin.sym} 1420 160 0 1 {name=l102 lab=VDD}
T {request gate, PMOS} 1490 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=Mri1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1380 320 0 0 {name=l104 lab=na1}
C {lab_pin.sym} 1420 350 0 1 {name=l105 lab=req}
C {lab_pin.sym} 1420 320 0 1 {name=l106 lab=VDD}
T {inverter, req} 1490 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 480 0 0 {name=Mri2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l107 lab=req}
C {lab_pin.sym} 1380 480 0 0 {name=l108 lab=na1}
C {lab_pin.sym} 1420 510 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1420 480 0 1 {name=l110 lab=VSS}
T {inverter, req} 1490 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 640 0 0 {name=Mnb1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l111 lab=nf1}
C {lab_pin.sym} 1380 640 0 0 {name=l112 lab=floor_en}
C {lab_pin.sym} 1420 670 0 1 {name=l113 lab=n2}
C {lab_pin.sym} 1420 640 0 1 {name=l114 lab=VSS}
T {floor gate, floor_en and req} 1490 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=Mnb2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l115 lab=n2}
C {lab_pin.sym} 1380 800 0 0 {name=l116 lab=req}
C {lab_pin.sym} 1420 830 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l118 lab=VSS}
T {floor gate, series NMOS} 1490 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 960 0 0 {name=Mnb3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1380 960 0 0 {name=l120 lab=floor_en}
C {lab_pin.sym} 1420 990 0 1 {name=l121 lab=nf1}
C {lab_pin.sym} 1420 960 0 1 {name=l122 lab=VDD}
T {floor gate, PMOS} 1490 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1120 0 0 {name=Mnb4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1380 1120 0 0 {name=l124 lab=req}
C {lab_pin.sym} 1420 1150 0 1 {name=l125 lab=nf1}
C {lab_pin.sym} 1420 1120 0 1 {name=l126 lab=VDD}
T {floor gate, PMOS} 1490 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1280 0 0 {name=Mfi1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1380 1280 0 0 {name=l128 lab=nf1}
C {lab_pin.sym} 1420 1310 0 1 {name=l129 lab=freq}
C {lab_pin.sym} 1420 1280 0 1 {name=l130 lab=VDD}
T {inverter, freq} 1490 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1440 0 0 {name=Mfi2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 1 {name=l131 lab=freq}
C {lab_pin.sym} 1380 1440 0 0 {name=l132 lab=nf1}
C {lab_pin.sym} 1420 1470 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1420 1440 0 1 {name=l134 lab=VSS}
T {inverter, freq} 1490 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1600 0 0 {name=Mnc1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l135 lab=nc1}
C {lab_pin.sym} 1380 1600 0 0 {name=l136 lab=unclamp}
C {lab_pin.sym} 1420 1630 0 1 {name=l137 lab=n3}
C {lab_pin.sym} 1420 1600 0 1 {name=l138 lab=VSS}
T {clamp gate, unclamp and freq} 1490 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1760 0 0 {name=Mnc2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 1 {name=l139 lab=n3}
C {lab_pin.sym} 1380 1760 0 0 {name=l140 lab=freq}
C {lab_pin.sym} 1420 1790 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1420 1760 0 1 {name=l142 lab=VSS}
T {clamp gate, series NMOS} 1490 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=Mnc3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l144 lab=unclamp}
C {lab_pin.sym} 2120 30 0 1 {name=l145 lab=nc1}
C {lab_pin.sym} 2120 0 0 1 {name=l146 lab=VDD}
T {clamp gate, PMOS} 2190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 160 0 0 {name=Mnc4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2080 160 0 0 {name=l148 lab=freq}
C {lab_pin.sym} 2120 190 0 1 {name=l149 lab=nc1}
C {lab_pin.sym} 2120 160 0 1 {name=l150 lab=VDD}
T {clamp gate, PMOS} 2190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 320 0 0 {name=Mci1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2080 320 0 0 {name=l152 lab=nc1}
C {lab_pin.sym} 2120 350 0 1 {name=l153 lab=creq}
C {lab_pin.sym} 2120 320 0 1 {name=l154 lab=VDD}
T {inverter, creq} 2190 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 480 0 0 {name=Mci2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l155 lab=creq}
C {lab_pin.sym} 2080 480 0 0 {name=l156 lab=nc1}
C {lab_pin.sym} 2120 510 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 2120 480 0 1 {name=l158 lab=VSS}
T {inverter, creq} 2190 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 640 0 0 {name=Mnm1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l159 lab=ngom}
C {lab_pin.sym} 2080 640 0 0 {name=l160 lab=unmute}
C {lab_pin.sym} 2120 670 0 1 {name=l161 lab=n4}
C {lab_pin.sym} 2120 640 0 1 {name=l162 lab=VSS}
T {mute gate, unmute and creq, low starts the unmute ramp} 2190 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=Mnm2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l163 lab=n4}
C {lab_pin.sym} 2080 800 0 0 {name=l164 lab=creq}
C {lab_pin.sym} 2120 830 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l166 lab=VSS}
T {mute gate, series NMOS} 2190 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 960 0 0 {name=Mnm3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 2080 960 0 0 {name=l168 lab=unmute}
C {lab_pin.sym} 2120 990 0 1 {name=l169 lab=ngom}
C {lab_pin.sym} 2120 960 0 1 {name=l170 lab=VDD}
T {mute gate, PMOS} 2190 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1120 0 0 {name=Mnm4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1090 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 2080 1120 0 0 {name=l172 lab=creq}
C {lab_pin.sym} 2120 1150 0 1 {name=l173 lab=ngom}
C {lab_pin.sym} 2120 1120 0 1 {name=l174 lab=VDD}
T {mute gate, PMOS} 2190 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1280 0 0 {name=Mmu1 l=30u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 2080 1280 0 0 {name=l176 lab=pg}
C {lab_pin.sym} 2120 1310 0 1 {name=l177 lab=mu1}
C {lab_pin.sym} 2120 1280 0 1 {name=l178 lab=VDD}
T {17 nA up, 1.7 V/ms on 10 pF} 2190 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1440 0 0 {name=Mmu2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 1 {name=l179 lab=mu1}
C {lab_pin.sym} 2080 1440 0 0 {name=l180 lab=ngom}
C {lab_pin.sym} 2120 1470 0 1 {name=l181 lab=vm}
C {lab_pin.sym} 2120 1440 0 1 {name=l182 lab=VDD}
T {ramp switch, up} 2190 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=Mmd2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l183 lab=vm}
C {lab_pin.sym} 2080 1600 0 0 {name=l184 lab=ngom}
C {lab_pin.sym} 2120 1630 0 1 {name=l185 lab=md1}
C {lab_pin.sym} 2120 1600 0 1 {name=l186 lab=VSS}
T {ramp switch, down} 2190 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1760 0 0 {name=Mmd1 l=60u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 1 {name=l187 lab=md1}
C {lab_pin.sym} 2080 1760 0 0 {name=l188 lab=nb}
C {lab_pin.sym} 2120 1790 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 2120 1760 0 1 {name=l190 lab=VSS}
T {17 nA down} 2190 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=Cm model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l191 lab=vm}
C {lab_pin.sym} 2800 30 0 1 {name=l192 lab=VSS}
T {10 pF mute ramp} 2870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 160 0 0 {name=Msh l=0.45u w=1200u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l193 lab=vcb}
C {lab_pin.sym} 2780 160 0 0 {name=l194 lab=vm}
C {lab_pin.sym} 2820 190 0 1 {name=l195 lab=mid}
C {lab_pin.sym} 2820 160 0 1 {name=l196 lab=mid}
T {mute shunt, well on mid, under 50 ohm with the gate at 0} 2890 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 320 0 0 {name=Mrp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l197 lab=vcb}
C {lab_pin.sym} 2780 320 0 0 {name=l198 lab=vm}
C {lab_pin.sym} 2820 350 0 1 {name=l199 lab=mrep}
C {lab_pin.sym} 2820 320 0 1 {name=l200 lab=vcb}
T {1:600 replica of the shunt reads the mute state} 2890 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 480 0 0 {name=Mrs l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l201 lab=mrep}
C {lab_pin.sym} 2780 480 0 0 {name=l202 lab=nb}
C {lab_pin.sym} 2820 510 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2820 480 0 1 {name=l204 lab=VSS}
T {0.5 uA, trips when the shunt is near 100 times 10 kohm} 2890 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 640 0 0 {name=Mdi1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2780 640 0 0 {name=l206 lab=mrep}
C {lab_pin.sym} 2820 670 0 1 {name=l207 lab=moff}
C {lab_pin.sym} 2820 640 0 1 {name=l208 lab=VDD}
T {NAND with bias_on, high while not yet muted} 2890 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=Mdi3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 2780 800 0 0 {name=l210 lab=bias_on}
C {lab_pin.sym} 2820 830 0 1 {name=l211 lab=moff}
C {lab_pin.sym} 2820 800 0 1 {name=l212 lab=VDD}
T {NAND, holds moff high when released, where mrep sits at vcb} 2890 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 960 0 0 {name=Mdi2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l213 lab=moff}
C {lab_pin.sym} 2780 960 0 0 {name=l214 lab=mrep}
C {lab_pin.sym} 2820 990 0 1 {name=l215 lab=nd1}
C {lab_pin.sym} 2820 960 0 1 {name=l216 lab=VSS}
T {NAND, series NMOS} 2890 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1120 0 0 {name=Mdi4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1090 0 1 {name=l217 lab=nd1}
C {lab_pin.sym} 2780 1120 0 0 {name=l218 lab=bias_on}
C {lab_pin.sym} 2820 1150 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2820 1120 0 1 {name=l220 lab=VSS}
T {NAND, series NMOS} 2890 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1280 0 0 {name=Mo1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1250 0 1 {name=l221 lab=no1}
C {lab_pin.sym} 2780 1280 0 0 {name=l222 lab=creq}
C {lab_pin.sym} 2820 1310 0 1 {name=l223 lab=ngoc}
C {lab_pin.sym} 2820 1280 0 1 {name=l224 lab=VDD}
T {clamp ramp gate, NOR of creq and moff} 2890 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1440 0 0 {name=Mo2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2780 1440 0 0 {name=l226 lab=moff}
C {lab_pin.sym} 2820 1470 0 1 {name=l227 lab=no1}
C {lab_pin.sym} 2820 1440 0 1 {name=l228 lab=VDD}
T {NOR, series PMOS} 2890 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1600 0 0 {name=Mo3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l229 lab=ngoc}
C {lab_pin.sym} 2780 1600 0 0 {name=l230 lab=creq}
C {lab_pin.sym} 2820 1630 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 2820 1600 0 1 {name=l232 lab=VSS}
T {NOR, NMOS} 2890 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1760 0 0 {name=Mo4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1730 0 1 {name=l233 lab=ngoc}
C {lab_pin.sym} 2780 1760 0 0 {name=l234 lab=moff}
C {lab_pin.sym} 2820 1790 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2820 1760 0 1 {name=l236 lab=VSS}
T {NOR, NMOS} 2890 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=Mcu1 l=14u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 3480 0 0 0 {name=l238 lab=pg}
C {lab_pin.sym} 3520 30 0 1 {name=l239 lab=cu1}
C {lab_pin.sym} 3520 0 0 1 {name=l240 lab=VDD}
T {36 nA up, 18 V/ms on 2 pF} 3590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 160 0 0 {name=Mcu2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 130 0 1 {name=l241 lab=cu1}
C {lab_pin.sym} 3480 160 0 0 {name=l242 lab=ngoc}
C {lab_pin.sym} 3520 190 0 1 {name=l243 lab=vc}
C {lab_pin.sym} 3520 160 0 1 {name=l244 lab=VDD}
T {ramp switch, up} 3590 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 320 0 0 {name=Mcd2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 290 0 1 {name=l245 lab=vc}
C {lab_pin.sym} 3480 320 0 0 {name=l246 lab=ngoc}
C {lab_pin.sym} 3520 350 0 1 {name=l247 lab=cd1}
C {lab_pin.sym} 3520 320 0 1 {name=l248 lab=VSS}
T {ramp switch, down} 3590 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 480 0 0 {name=Mcd1 l=28u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 450 0 1 {name=l249 lab=cd1}
C {lab_pin.sym} 3480 480 0 0 {name=l250 lab=nb}
C {lab_pin.sym} 3520 510 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 3520 480 0 1 {name=l252 lab=VSS}
T {36 nA down} 3590 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 640 0 0 {name=Cc model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 610 0 1 {name=l253 lab=vc}
C {lab_pin.sym} 3500 670 0 1 {name=l254 lab=VSS}
T {2 pF clamp ramp} 3570 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 800 0 0 {name=Mcl l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=l255 lab=ref2}
C {lab_pin.sym} 3480 800 0 0 {name=l256 lab=vc}
C {lab_pin.sym} 3520 830 0 1 {name=l257 lab=clx}
C {lab_pin.sym} 3520 800 0 1 {name=l258 lab=ref2}
T {clamp switch, well on ref2} 3590 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 960 0 0 {name=Rcl w=0.5e-6 l=170e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 930 0 1 {name=l259 lab=clx}
C {lab_pin.sym} 3500 990 0 1 {name=l260 lab=x1}
T {90 kohm soft clamp} 3570 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1120 0 0 {name=Mch1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1090 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 3480 1120 0 0 {name=l262 lab=vc}
C {lab_pin.sym} 3520 1150 0 1 {name=l263 lab=cl1}
C {lab_pin.sym} 3520 1120 0 1 {name=l264 lab=VDD}
T {detector, weak PMOS trips near 0.7 V} 3590 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1280 0 0 {name=Mch2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1250 0 1 {name=l265 lab=cl1}
C {lab_pin.sym} 3480 1280 0 0 {name=l266 lab=vc}
C {lab_pin.sym} 3520 1310 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 3520 1280 0 1 {name=l268 lab=VSS}
T {detector, strong NMOS} 3590 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1440 0 0 {name=Mch3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1410 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 3480 1440 0 0 {name=l270 lab=cl1}
C {lab_pin.sym} 3520 1470 0 1 {name=l271 lab=chigh}
C {lab_pin.sym} 3520 1440 0 1 {name=l272 lab=VDD}
T {inverter, high while the clamp is open} 3590 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1600 0 0 {name=Mch4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1570 0 1 {name=l273 lab=chigh}
C {lab_pin.sym} 3480 1600 0 0 {name=l274 lab=cl1}
C {lab_pin.sym} 3520 1630 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 3520 1600 0 1 {name=l276 lab=VSS}
T {inverter, high while the clamp is open} 3590 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1760 0 0 {name=Mp1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1730 0 1 {name=l277 lab=np1}
C {lab_pin.sym} 3480 1760 0 0 {name=l278 lab=freq}
C {lab_pin.sym} 3520 1790 0 1 {name=l279 lab=ngof}
C {lab_pin.sym} 3520 1760 0 1 {name=l280 lab=VDD}
T {floor ramp gate, NOR of freq and chigh} 3590 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=Mp2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=l282 lab=chigh}
C {lab_pin.sym} 4220 30 0 1 {name=l283 lab=np1}
C {lab_pin.sym} 4220 0 0 1 {name=l284 lab=VDD}
T {NOR, series PMOS} 4290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 160 0 0 {name=Mp3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 130 0 1 {name=l285 lab=ngof}
C {lab_pin.sym} 4180 160 0 0 {name=l286 lab=freq}
C {lab_pin.sym} 4220 190 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 4220 160 0 1 {name=l288 lab=VSS}
T {NOR, NMOS} 4290 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 320 0 0 {name=Mp4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 290 0 1 {name=l289 lab=ngof}
C {lab_pin.sym} 4180 320 0 0 {name=l290 lab=chigh}
C {lab_pin.sym} 4220 350 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 4220 320 0 1 {name=l292 lab=VSS}
T {NOR, NMOS} 4290 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 480 0 0 {name=Mfu1 l=18u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 450 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 4180 480 0 0 {name=l294 lab=pg}
C {lab_pin.sym} 4220 510 0 1 {name=l295 lab=fu1}
C {lab_pin.sym} 4220 480 0 1 {name=l296 lab=VDD}
T {28 nA up, 11 V/ms on 2.5 pF} 4290 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 640 0 0 {name=Mfu2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 610 0 1 {name=l297 lab=fu1}
C {lab_pin.sym} 4180 640 0 0 {name=l298 lab=ngof}
C {lab_pin.sym} 4220 670 0 1 {name=l299 lab=vf}
C {lab_pin.sym} 4220 640 0 1 {name=l300 lab=VDD}
T {ramp switch, up} 4290 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 800 0 0 {name=Mfd2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l301 lab=vf}
C {lab_pin.sym} 4180 800 0 0 {name=l302 lab=ngof}
C {lab_pin.sym} 4220 830 0 1 {name=l303 lab=fd1}
C {lab_pin.sym} 4220 800 0 1 {name=l304 lab=VSS}
T {ramp switch, down} 4290 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 960 0 0 {name=Mfd1 l=36u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 930 0 1 {name=l305 lab=fd1}
C {lab_pin.sym} 4180 960 0 0 {name=l306 lab=nb}
C {lab_pin.sym} 4220 990 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 4220 960 0 1 {name=l308 lab=VSS}
T {28 nA down} 4290 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1120 0 0 {name=Cf model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1090 0 1 {name=l309 lab=vf}
C {lab_pin.sym} 4200 1150 0 1 {name=l310 lab=VSS}
T {2.5 pF floor ramp, reaches the steering window within 200 us at the slow corner} 4270 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1280 0 0 {name=Mfh1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1250 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 4180 1280 0 0 {name=l312 lab=vf}
C {lab_pin.sym} 4220 1310 0 1 {name=l313 lab=fl1}
C {lab_pin.sym} 4220 1280 0 1 {name=l314 lab=VDD}
T {detector, trips near 0.7 V where the floor is under 5 %} 4290 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1440 0 0 {name=Mfh2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1410 0 1 {name=l315 lab=fl1}
C {lab_pin.sym} 4180 1440 0 0 {name=l316 lab=vf}
C {lab_pin.sym} 4220 1470 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 4220 1440 0 1 {name=l318 lab=VSS}
T {detector, strong NMOS} 4290 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1600 0 0 {name=Mfh3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 4180 1600 0 0 {name=l320 lab=fl1}
C {lab_pin.sym} 4220 1630 0 1 {name=l321 lab=fup}
C {lab_pin.sym} 4220 1600 0 1 {name=l322 lab=VDD}
T {inverter, high while the floor is up} 4290 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1760 0 0 {name=Mfh4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1730 0 1 {name=l323 lab=fup}
C {lab_pin.sym} 4180 1760 0 0 {name=l324 lab=fl1}
C {lab_pin.sym} 4220 1790 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 4220 1760 0 1 {name=l326 lab=VSS}
T {inverter, high while the floor is up} 4290 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 0 0 0 {name=Mq1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 1 {name=l327 lab=nq1}
C {lab_pin.sym} 4880 0 0 0 {name=l328 lab=req}
C {lab_pin.sym} 4920 30 0 1 {name=l329 lab=bias_off}
C {lab_pin.sym} 4920 0 0 1 {name=l330 lab=VDD}
T {release gate, NOR of req and fup} 4990 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 160 0 0 {name=Mq2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 130 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 4880 160 0 0 {name=l332 lab=fup}
C {lab_pin.sym} 4920 190 0 1 {name=l333 lab=nq1}
C {lab_pin.sym} 4920 160 0 1 {name=l334 lab=VDD}
T {NOR, series PMOS} 4990 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 320 0 0 {name=Mq3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 290 0 1 {name=l335 lab=bias_off}
C {lab_pin.sym} 4880 320 0 0 {name=l336 lab=req}
C {lab_pin.sym} 4920 350 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 4920 320 0 1 {name=l338 lab=VSS}
T {NOR, NMOS} 4990 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 480 0 0 {name=Mq4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 450 0 1 {name=l339 lab=bias_off}
C {lab_pin.sym} 4880 480 0 0 {name=l340 lab=fup}
C {lab_pin.sym} 4920 510 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 4920 480 0 1 {name=l342 lab=VSS}
T {NOR, NMOS} 4990 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 640 0 0 {name=Mqi1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 610 0 1 {name=l343 lab=VDD}
C {lab_pin.sym} 4880 640 0 0 {name=l344 lab=bias_off}
C {lab_pin.sym} 4920 670 0 1 {name=l345 lab=bias_on}
C {lab_pin.sym} 4920 640 0 1 {name=l346 lab=VDD}
T {inverter, bias_on} 4990 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 800 0 0 {name=Mqi2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 770 0 1 {name=l347 lab=bias_on}
C {lab_pin.sym} 4880 800 0 0 {name=l348 lab=bias_off}
C {lab_pin.sym} 4920 830 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 4920 800 0 1 {name=l350 lab=VSS}
T {inverter, bias_on} 4990 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 960 0 0 {name=Msl1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 930 0 1 {name=l351 lab=VDD}
C {lab_pin.sym} 4880 960 0 0 {name=l352 lab=bias_on}
C {lab_pin.sym} 4920 990 0 1 {name=l353 lab=s1_sleep}
C {lab_pin.sym} 4920 960 0 1 {name=l354 lab=VDD}
T {stage1 sleep, buffered} 4990 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1120 0 0 {name=Msl2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1090 0 1 {name=l355 lab=s1_sleep}
C {lab_pin.sym} 4880 1120 0 0 {name=l356 lab=bias_on}
C {lab_pin.sym} 4920 1150 0 1 {name=l357 lab=VSS}
C {lab_pin.sym} 4920 1120 0 1 {name=l358 lab=VSS}
T {stage1 sleep, buffered} 4990 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 1280 0 0 {name=Msl3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 1250 0 1 {name=l359 lab=VDD}
C {lab_pin.sym} 4880 1280 0 0 {name=l360 lab=s1_sleep}
C {lab_pin.sym} 4920 1310 0 1 {name=l361 lab=s1_sleepb}
C {lab_pin.sym} 4920 1280 0 1 {name=l362 lab=VDD}
T {stage1 sleep complement} 4990 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1440 0 0 {name=Msl4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1410 0 1 {name=l363 lab=s1_sleepb}
C {lab_pin.sym} 4880 1440 0 0 {name=l364 lab=s1_sleep}
C {lab_pin.sym} 4920 1470 0 1 {name=l365 lab=VSS}
C {lab_pin.sym} 4920 1440 0 1 {name=l366 lab=VSS}
T {stage1 sleep complement} 4990 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1600 0 0 {name=Mk1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1570 0 1 {name=l367 lab=vm}
C {lab_pin.sym} 4880 1600 0 0 {name=l368 lab=bias_off}
C {lab_pin.sym} 4920 1630 0 1 {name=l369 lab=VSS}
C {lab_pin.sym} 4920 1600 0 1 {name=l370 lab=VSS}
T {parks the mute ramp when released} 4990 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1760 0 0 {name=Mk2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1730 0 1 {name=l371 lab=vc}
C {lab_pin.sym} 4880 1760 0 0 {name=l372 lab=bias_off}
C {lab_pin.sym} 4920 1790 0 1 {name=l373 lab=VSS}
C {lab_pin.sym} 4920 1760 0 1 {name=l374 lab=VSS}
T {parks the clamp ramp when released} 4990 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 0 0 0 {name=Mk3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l375 lab=vf}
C {lab_pin.sym} 5580 0 0 0 {name=l376 lab=bias_off}
C {lab_pin.sym} 5620 30 0 1 {name=l377 lab=VSS}
C {lab_pin.sym} 5620 0 0 1 {name=l378 lab=VSS}
T {parks the floor ramp when released} 5690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 160 0 0 {name=Mh1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 130 0 1 {name=l379 lab=nh1}
C {lab_pin.sym} 5580 160 0 0 {name=l380 lab=freq}
C {lab_pin.sym} 5620 190 0 1 {name=l381 lab=hold}
C {lab_pin.sym} 5620 160 0 1 {name=l382 lab=VDD}
T {output hold, NOR of freq and fup} 5690 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 320 0 0 {name=Mh2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 290 0 1 {name=l383 lab=VDD}
C {lab_pin.sym} 5580 320 0 0 {name=l384 lab=fup}
C {lab_pin.sym} 5620 350 0 1 {name=l385 lab=nh1}
C {lab_pin.sym} 5620 320 0 1 {name=l386 lab=VDD}
T {NOR, series PMOS} 5690 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 480 0 0 {name=Mh3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 450 0 1 {name=l387 lab=hold}
C {lab_pin.sym} 5580 480 0 0 {name=l388 lab=freq}
C {lab_pin.sym} 5620 510 0 1 {name=l389 lab=VSS}
C {lab_pin.sym} 5620 480 0 1 {name=l390 lab=VSS}
T {NOR, NMOS} 5690 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 640 0 0 {name=Mh4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 610 0 1 {name=l391 lab=hold}
C {lab_pin.sym} 5580 640 0 0 {name=l392 lab=fup}
C {lab_pin.sym} 5620 670 0 1 {name=l393 lab=VSS}
C {lab_pin.sym} 5620 640 0 1 {name=l394 lab=VSS}
T {NOR, NMOS} 5690 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 800 0 0 {name=Mh5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 770 0 1 {name=l395 lab=VDD}
C {lab_pin.sym} 5580 800 0 0 {name=l396 lab=hold}
C {lab_pin.sym} 5620 830 0 1 {name=l397 lab=holdb}
C {lab_pin.sym} 5620 800 0 1 {name=l398 lab=VDD}
T {inverter, holdb} 5690 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 960 0 0 {name=Mh6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 930 0 1 {name=l399 lab=holdb}
C {lab_pin.sym} 5580 960 0 0 {name=l400 lab=hold}
C {lab_pin.sym} 5620 990 0 1 {name=l401 lab=VSS}
C {lab_pin.sym} 5620 960 0 1 {name=l402 lab=VSS}
T {inverter, holdb} 5690 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 1120 0 0 {name=Cw1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 5600 1090 0 1 {name=l403 lab=pg}
C {lab_pin.sym} 5600 1150 0 1 {name=l404 lab=VSS}
T {estimated wire load, 30 fF} 5670 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 1280 0 0 {name=Cw2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 5600 1250 0 1 {name=l405 lab=nb}
C {lab_pin.sym} 5600 1310 0 1 {name=l406 lab=VSS}
T {estimated wire load, 40 fF} 5670 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 1440 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5600 1410 0 1 {name=l407 lab=vrf}
C {lab_pin.sym} 5600 1470 0 1 {name=l408 lab=VSS}
T {estimated wire load, 10 fF} 5670 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 1600 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5600 1570 0 1 {name=l409 lab=vm}
C {lab_pin.sym} 5600 1630 0 1 {name=l410 lab=VSS}
T {estimated wire load, 20 fF} 5670 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 1760 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5600 1730 0 1 {name=l411 lab=vc}
C {lab_pin.sym} 5600 1790 0 1 {name=l412 lab=VSS}
T {estimated wire load, 10 fF} 5670 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6300 0 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6300 -30 0 1 {name=l413 lab=vf}
C {lab_pin.sym} 6300 30 0 1 {name=l414 lab=VSS}
T {estimated wire load, 10 fF} 6370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6300 160 0 0 {name=Cw7 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 6300 130 0 1 {name=l415 lab=mid}
C {lab_pin.sym} 6300 190 0 1 {name=l416 lab=VSS}
T {estimated wire load, 40 fF} 6370 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6300 320 0 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 6300 290 0 1 {name=l417 lab=mrep}
C {lab_pin.sym} 6300 350 0 1 {name=l418 lab=VSS}
T {estimated wire load, 5 fF} 6370 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6300 480 0 0 {name=Cw9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6300 450 0 1 {name=l419 lab=bias_on}
C {lab_pin.sym} 6300 510 0 1 {name=l420 lab=VSS}
T {estimated wire load, 20 fF} 6370 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6300 640 0 0 {name=Cw10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6300 610 0 1 {name=l421 lab=bias_off}
C {lab_pin.sym} 6300 670 0 1 {name=l422 lab=VSS}
T {estimated wire load, 20 fF} 6370 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6300 800 0 0 {name=Cw11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6300 770 0 1 {name=l423 lab=req}
C {lab_pin.sym} 6300 830 0 1 {name=l424 lab=VSS}
T {estimated wire load, 10 fF} 6370 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7700 0 0 0 {name=Rfa w=2e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7700 -30 0 1 {name=l425 lab=sfa}
C {lab_pin.sym} 7700 30 0 1 {name=l426 lab=tp}
T {4 kohm, 0.1 V at 25 uA, spreads the steering over the ramp} 7770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7700 160 0 0 {name=Rfb w=2e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7700 130 0 1 {name=l427 lab=sfb}
C {lab_pin.sym} 7700 190 0 1 {name=l428 lab=tp}
T {4 kohm, 0.1 V at 25 uA, spreads the steering over the ramp} 7770 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7700 320 0 0 {name=Rga w=2e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7700 290 0 1 {name=l429 lab=sga}
C {lab_pin.sym} 7700 350 0 1 {name=l430 lab=tn}
T {4 kohm, 0.1 V at 25 uA, spreads the steering over the ramp} 7770 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7700 480 0 0 {name=Rgb w=2e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7700 450 0 1 {name=l431 lab=sgb}
C {lab_pin.sym} 7700 510 0 1 {name=l432 lab=tn}
T {4 kohm, 0.1 V at 25 uA, spreads the steering over the ramp} 7770 470 0 0 0.2 0.2 {}
