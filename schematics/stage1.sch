v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage 1, folded cascode} -400 -300 0 0 0.6 0.6 {}
T {Junction areas and perimeters are left at zero, so the kit model computes them from w and ng.} -400 -240 0 0 0.25 0.25 {}
C {iopin.sym} -400 -150 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -110 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -90 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -70 0 0 {name=p_x1 lab=x1}
C {ipin.sym} -400 -50 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -400 -30 0 0 {name=p_sleep lab=sleep}
C {ipin.sym} -400 -10 0 0 {name=p_sleepb lab=sleepb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mbp l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reference diode, 10 uA at the unit size of every PMOS source} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=Mt l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {tail 120 uA, 12 units, 0.3 V left at ss 1.7 V} 90 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Ma l=4u w=3500u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=fa}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=tail}
T {14000 um2 for flicker noise to 24 kHz, weak inversion for gm1 1.6 mS} 90 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=Mb l=4u w=3500u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=fb}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=tail}
T {matched to XMa, bulk on tail} 90 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=Mpb1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VDD}
T {10 uA into the sink reference} 90 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Mnd l=5u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=nb}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=nbs}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
T {sink reference, 1/8 of a sink} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=Rnd w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 1 {name=l25 lab=nbs}
C {lab_pin.sym} 0 990 0 1 {name=l26 lab=VSS}
T {20 kohm, 0.2 V degeneration as in the sinks} 70 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=Rdl w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 1 {name=l27 lab=nb}
C {lab_pin.sym} 0 1150 0 1 {name=l28 lab=nbg}
T {100 kohm delays the sinks behind the top sources at wake} 70 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=Cdl model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 1 {name=l29 lab=nbg}
C {lab_pin.sym} 0 1310 0 1 {name=l30 lab=VSS}
T {2.4 pF, 0.24 us delay, also filters the sink gate} 70 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=Msa l=5u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l31 lab=fa}
C {lab_pin.sym} -20 1440 0 0 {name=l32 lab=nbg}
C {lab_pin.sym} 20 1470 0 1 {name=l33 lab=sa}
C {lab_pin.sym} 20 1440 0 1 {name=l34 lab=VSS}
T {80 uA sink, 480 um2 against flicker noise} 90 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rsa w=8e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l35 lab=sa}
C {lab_pin.sym} 0 1630 0 1 {name=l36 lab=VSS}
T {2.5 kohm degeneration, sink gm down to 0.24 mS for noise} 70 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=Msb l=5u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l37 lab=fb}
C {lab_pin.sym} -20 1760 0 0 {name=l38 lab=nbg}
C {lab_pin.sym} 20 1790 0 1 {name=l39 lab=sb}
C {lab_pin.sym} 20 1760 0 1 {name=l40 lab=VSS}
T {matched to XMsa} 90 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=Rsb w=8e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l41 lab=sb}
C {lab_pin.sym} 700 30 0 1 {name=l42 lab=VSS}
T {matched to XRsa} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 160 0 0 {name=Mpb2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 680 160 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 720 190 0 1 {name=l45 lab=ncb}
C {lab_pin.sym} 720 160 0 1 {name=l46 lab=VDD}
T {10 uA into the cascode reference} 790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 320 0 0 {name=Mncd l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l47 lab=ncb}
C {lab_pin.sym} 680 320 0 0 {name=l48 lab=ncb}
C {lab_pin.sym} 720 350 0 1 {name=l49 lab=ncr}
C {lab_pin.sym} 720 320 0 1 {name=l50 lab=VSS}
T {narrow diode, sets the cascode gate} 790 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 480 0 0 {name=Rncd w=1e-6 l=145e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 450 0 1 {name=l51 lab=ncr}
C {lab_pin.sym} 700 510 0 1 {name=l52 lab=VSS}
T {29 kohm puts the folding nodes near 0.5 V} 770 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 640 0 0 {name=Mca l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l53 lab=x1}
C {lab_pin.sym} 680 640 0 0 {name=l54 lab=ncbg}
C {lab_pin.sym} 720 670 0 1 {name=l55 lab=fa}
C {lab_pin.sym} 720 640 0 1 {name=l56 lab=VSS}
T {NMOS cascode, 20 uA, short L for speed} 790 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=Mcb l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l57 lab=yb}
C {lab_pin.sym} 680 800 0 0 {name=l58 lab=ncbg}
C {lab_pin.sym} 720 830 0 1 {name=l59 lab=fb}
C {lab_pin.sym} 720 800 0 1 {name=l60 lab=VSS}
T {matched to XMca} 790 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 960 0 0 {name=Mnb3 l=5u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l61 lab=pcb}
C {lab_pin.sym} 680 960 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 720 990 0 1 {name=l63 lab=nb3}
C {lab_pin.sym} 720 960 0 1 {name=l64 lab=VSS}
T {10 uA sink for the PMOS cascode reference} 790 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1120 0 0 {name=Rnb3 w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1090 0 1 {name=l65 lab=nb3}
C {lab_pin.sym} 700 1150 0 1 {name=l66 lab=VSS}
T {same degeneration as XRnd} 770 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1280 0 0 {name=Rpcd w=1e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1250 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 700 1310 0 1 {name=l68 lab=pcr}
T {15 kohm keeps 0.3 V across the degenerated load} 770 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1440 0 0 {name=Mpcd l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1410 0 1 {name=l69 lab=pcr}
C {lab_pin.sym} 680 1440 0 0 {name=l70 lab=pcb}
C {lab_pin.sym} 720 1470 0 1 {name=l71 lab=pcb}
C {lab_pin.sym} 720 1440 0 1 {name=l72 lab=VDD}
T {narrow diode, sets the PMOS cascode gate} 790 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1600 0 0 {name=Mta l=2u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l73 lab=tsa}
C {lab_pin.sym} 680 1600 0 0 {name=l74 lab=yb}
C {lab_pin.sym} 720 1630 0 1 {name=l75 lab=ta}
C {lab_pin.sym} 720 1600 0 1 {name=l76 lab=VDD}
T {load mirror, 20 uA, low overdrive keeps yb above the NMOS cascode} 790 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1760 0 0 {name=Rta w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1730 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 700 1790 0 1 {name=l78 lab=tsa}
T {2.6 kohm degeneration of the load, 50 mV} 770 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=Mtb l=2u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l79 lab=tsb}
C {lab_pin.sym} 1380 0 0 0 {name=l80 lab=yb}
C {lab_pin.sym} 1420 30 0 1 {name=l81 lab=tb}
C {lab_pin.sym} 1420 0 0 1 {name=l82 lab=VDD}
T {mirror input side, on the inn branch} 1490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=Rtb w=1e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 130 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1400 190 0 1 {name=l84 lab=tsb}
T {matched to XRta} 1470 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 320 0 0 {name=Mqa l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l85 lab=ta}
C {lab_pin.sym} 1380 320 0 0 {name=l86 lab=pcb}
C {lab_pin.sym} 1420 350 0 1 {name=l87 lab=x1}
C {lab_pin.sym} 1420 320 0 1 {name=l88 lab=VDD}
T {PMOS cascode of the x1 branch} 1490 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 480 0 0 {name=Mqb l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l89 lab=tb}
C {lab_pin.sym} 1380 480 0 0 {name=l90 lab=pcb}
C {lab_pin.sym} 1420 510 0 1 {name=l91 lab=yb}
C {lab_pin.sym} 1420 480 0 1 {name=l92 lab=VDD}
T {matched to XMqa} 1490 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 640 0 0 {name=Mka l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1380 640 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 1420 670 0 1 {name=l95 lab=fa}
C {lab_pin.sym} 1420 640 0 1 {name=l96 lab=VSS}
T {catch, holds fa at 0.3 V or above when clipped} 1490 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=Mkb l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 1420 830 0 1 {name=l99 lab=fb}
C {lab_pin.sym} 1420 800 0 1 {name=l100 lab=VSS}
T {catch, holds fb at 0.3 V or above when clipped} 1490 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 960 0 0 {name=Mla l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 1380 960 0 0 {name=l102 lab=inp}
C {lab_pin.sym} 1420 990 0 1 {name=l103 lab=inp}
C {lab_pin.sym} 1420 960 0 1 {name=l104 lab=VDD}
T {clamp, limits tail to gate to about 0.9 V} 1490 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1120 0 0 {name=Mlb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l105 lab=tail}
C {lab_pin.sym} 1380 1120 0 0 {name=l106 lab=inn}
C {lab_pin.sym} 1420 1150 0 1 {name=l107 lab=inn}
C {lab_pin.sym} 1420 1120 0 1 {name=l108 lab=VDD}
T {clamp, limits tail to gate to about 0.9 V} 1490 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1280 0 0 {name=Ms1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 1 {name=l109 lab=tail}
C {lab_pin.sym} 1380 1280 0 0 {name=l110 lab=sleep}
C {lab_pin.sym} 1420 1310 0 1 {name=l111 lab=inn}
C {lab_pin.sym} 1420 1280 0 1 {name=l112 lab=VSS}
T {sleep switch, ties tail to inn, so the sense pin sees no kick at the bias release} 1490 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1440 0 0 {name=Ms2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 1 {name=l113 lab=inn}
C {lab_pin.sym} 1380 1440 0 0 {name=l114 lab=sleepb}
C {lab_pin.sym} 1420 1470 0 1 {name=l115 lab=tail}
C {lab_pin.sym} 1420 1440 0 1 {name=l116 lab=VDD}
T {PMOS half of the tail switch} 1490 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1600 0 0 {name=Ms3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l117 lab=fa}
C {lab_pin.sym} 1380 1600 0 0 {name=l118 lab=sleep}
C {lab_pin.sym} 1420 1630 0 1 {name=l119 lab=inn}
C {lab_pin.sym} 1420 1600 0 1 {name=l120 lab=VSS}
T {sleep switch, ties fa to inn} 1490 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1760 0 0 {name=Ms4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 1 {name=l121 lab=inn}
C {lab_pin.sym} 1380 1760 0 0 {name=l122 lab=sleepb}
C {lab_pin.sym} 1420 1790 0 1 {name=l123 lab=fa}
C {lab_pin.sym} 1420 1760 0 1 {name=l124 lab=VDD}
T {PMOS half of the fa switch} 1490 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=Ms5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l125 lab=fb}
C {lab_pin.sym} 2080 0 0 0 {name=l126 lab=sleep}
C {lab_pin.sym} 2120 30 0 1 {name=l127 lab=inn}
C {lab_pin.sym} 2120 0 0 1 {name=l128 lab=VSS}
T {sleep switch, ties fb to inn} 2190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 160 0 0 {name=Ms6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l129 lab=inn}
C {lab_pin.sym} 2080 160 0 0 {name=l130 lab=sleepb}
C {lab_pin.sym} 2120 190 0 1 {name=l131 lab=fb}
C {lab_pin.sym} 2120 160 0 1 {name=l132 lab=VDD}
T {PMOS half of the fb switch} 2190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=Ms7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l133 lab=inp}
C {lab_pin.sym} 2080 320 0 0 {name=l134 lab=sleep}
C {lab_pin.sym} 2120 350 0 1 {name=l135 lab=inn}
C {lab_pin.sym} 2120 320 0 1 {name=l136 lab=VSS}
T {sleep switch, ties inp to inn} 2190 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 480 0 0 {name=Ms8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l137 lab=inn}
C {lab_pin.sym} 2080 480 0 0 {name=l138 lab=sleepb}
C {lab_pin.sym} 2120 510 0 1 {name=l139 lab=inp}
C {lab_pin.sym} 2120 480 0 1 {name=l140 lab=VDD}
T {PMOS half of the inp switch} 2190 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 640 0 0 {name=Cw1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 610 0 1 {name=l141 lab=fa}
C {lab_pin.sym} 2100 670 0 1 {name=l142 lab=VSS}
T {estimated wire load, 30 fF} 2170 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 800 0 0 {name=Cw2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l143 lab=fb}
C {lab_pin.sym} 2100 830 0 1 {name=l144 lab=VSS}
T {estimated wire load, 30 fF} 2170 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 960 0 0 {name=Cw3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2100 930 0 1 {name=l145 lab=tail}
C {lab_pin.sym} 2100 990 0 1 {name=l146 lab=VSS}
T {estimated wire load, 50 fF} 2170 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1120 0 0 {name=Cw4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 1 {name=l147 lab=x1}
C {lab_pin.sym} 2100 1150 0 1 {name=l148 lab=VSS}
T {estimated wire load, 30 fF} 2170 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1280 0 0 {name=Cw5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1250 0 1 {name=l149 lab=yb}
C {lab_pin.sym} 2100 1310 0 1 {name=l150 lab=VSS}
T {estimated wire load, 20 fF} 2170 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1440 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 1410 0 1 {name=l151 lab=nb}
C {lab_pin.sym} 2100 1470 0 1 {name=l152 lab=VSS}
T {estimated wire load, 10 fF} 2170 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1600 0 0 {name=Cw7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l153 lab=ncb}
C {lab_pin.sym} 2100 1630 0 1 {name=l154 lab=VSS}
T {estimated wire load, 20 fF} 2170 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1760 0 0 {name=Cw8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1730 0 1 {name=l155 lab=pcb}
C {lab_pin.sym} 2100 1790 0 1 {name=l156 lab=VSS}
T {estimated wire load, 20 fF} 2170 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=Mha l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l157 lab=fa}
C {lab_pin.sym} 2780 0 0 0 {name=l158 lab=sleep}
C {lab_pin.sym} 2820 30 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l160 lab=VDD}
T {clamp, holds fa near 1.3 V so the tail stays near its gate level} 2890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 160 0 0 {name=Mhb l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l161 lab=fb}
C {lab_pin.sym} 2780 160 0 0 {name=l162 lab=sleep}
C {lab_pin.sym} 2820 190 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2820 160 0 1 {name=l164 lab=VDD}
T {clamp, holds fb near 1.3 V} 2890 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 320 0 0 {name=Rcd w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 290 0 1 {name=l165 lab=ncb}
C {lab_pin.sym} 2800 350 0 1 {name=l166 lab=ncbg}
T {100 kohm delays the NMOS cascodes at wake, so fa is not pulled down to a discharged x1} 2870 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 480 0 0 {name=Ccd model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 450 0 1 {name=l167 lab=ncbg}
C {lab_pin.sym} 2800 510 0 1 {name=l168 lab=VSS}
T {4.8 pF, 0.5 us delay} 2870 470 0 0 0.2 0.2 {}
