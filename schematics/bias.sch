v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution} -400 -300 0 0 0.6 0.6 {}
T {Junction areas and perimeters are left at zero, so the kit model computes them from w and ng.} -400 -240 0 0 0.25 0.25 {}
C {iopin.sym} -400 -150 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -110 0 0 {name=p_IREF lab=IREF}
C {ipin.sym} -400 -90 0 0 {name=p_bias_on lab=bias_on}
C {ipin.sym} -400 -70 0 0 {name=p_bias_off lab=bias_off}
C {ipin.sym} -400 -50 0 0 {name=p_vf lab=vf}
C {opin.sym} -400 -30 0 0 {name=p_pg lab=pg}
C {opin.sym} -400 -10 0 0 {name=p_nb lab=nb}
C {opin.sym} -400 10 0 0 {name=p_ib_s1 lab=ib_s1}
C {opin.sym} -400 30 0 0 {name=p_ib_s2 lab=ib_s2}
C {opin.sym} -400 50 0 0 {name=p_ib_fp lab=ib_fp}
C {opin.sym} -400 70 0 0 {name=p_ib_fn lab=ib_fn}
C {opin.sym} -400 90 0 0 {name=p_ib_cb lab=ib_cb}
C {opin.sym} -400 110 0 0 {name=p_iref_fp lab=iref_fp}
C {opin.sym} -400 130 0 0 {name=p_iref_fn lab=iref_fn}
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
