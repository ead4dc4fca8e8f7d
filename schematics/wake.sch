v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wake and power-down ramps} -400 -300 0 0 0.6 0.6 {}
T {Junction areas and perimeters are left at zero, so the kit model computes them from w and ng.} -400 -240 0 0 0.25 0.25 {}
C {iopin.sym} -400 -150 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -110 0 0 {name=p_pg lab=pg}
C {ipin.sym} -400 -90 0 0 {name=p_nb lab=nb}
C {ipin.sym} -400 -70 0 0 {name=p_bias_en lab=bias_en}
C {ipin.sym} -400 -50 0 0 {name=p_floor_en lab=floor_en}
C {ipin.sym} -400 -30 0 0 {name=p_handover lab=handover}
C {ipin.sym} -400 -10 0 0 {name=p_unclamp lab=unclamp}
C {ipin.sym} -400 10 0 0 {name=p_unmute lab=unmute}
C {ipin.sym} -400 30 0 0 {name=p_wake lab=wake}
C {ipin.sym} -400 50 0 0 {name=p_x1 lab=x1}
C {ipin.sym} -400 70 0 0 {name=p_ref2 lab=ref2}
C {ipin.sym} -400 90 0 0 {name=p_mid lab=mid}
C {ipin.sym} -400 110 0 0 {name=p_vcb lab=vcb}
C {opin.sym} -400 130 0 0 {name=p_bias_on lab=bias_on}
C {opin.sym} -400 150 0 0 {name=p_bias_off lab=bias_off}
C {opin.sym} -400 170 0 0 {name=p_vf lab=vf}
C {opin.sym} -400 190 0 0 {name=p_s1_sleep lab=s1_sleep}
C {opin.sym} -400 210 0 0 {name=p_s1_sleepb lab=s1_sleepb}
C {opin.sym} -400 230 0 0 {name=p_hold lab=hold}
C {opin.sym} -400 250 0 0 {name=p_holdb lab=holdb}
C {opin.sym} -400 270 0 0 {name=p_hp lab=hp}
C {opin.sym} -400 290 0 0 {name=p_hn lab=hn}
C {opin.sym} -400 310 0 0 {name=p_asleep lab=asleep}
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
C {lab_pin.sym} 1380 1760 0 0 {name=l140 lab=hreq}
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
C {lab_pin.sym} 2080 160 0 0 {name=l148 lab=hreq}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1280 0 0 {name=Mmu1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 2080 1280 0 0 {name=l176 lab=pg}
C {lab_pin.sym} 2120 1310 0 1 {name=l177 lab=mu1}
C {lab_pin.sym} 2120 1280 0 1 {name=l178 lab=VDD}
T {25 nA up, 2.5 V/ms on 10 pF, the fade takes about 150 us} 2190 1270 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1760 0 0 {name=Mmd1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 1 {name=l187 lab=md1}
C {lab_pin.sym} 2080 1760 0 0 {name=l188 lab=nb}
C {lab_pin.sym} 2120 1790 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 2120 1760 0 1 {name=l190 lab=VSS}
T {25 nA down} 2190 1750 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 4180 0 0 0 {name=l282 lab=hnf}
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
C {lab_pin.sym} 4180 320 0 0 {name=l290 lab=hnf}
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
T {Hand-over request} 8500 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 -300 0 0 {name=Mho1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 -330 0 1 {name=l433 lab=nh2}
C {lab_pin.sym} 8480 -300 0 0 {name=l434 lab=handover}
C {lab_pin.sym} 8520 -270 0 1 {name=l435 lab=n5}
C {lab_pin.sym} 8520 -300 0 1 {name=l436 lab=VSS}
T {NAND of handover and the floor request} 8590 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 -140 0 0 {name=Mho2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 -170 0 1 {name=l437 lab=n5}
C {lab_pin.sym} 8480 -140 0 0 {name=l438 lab=freq}
C {lab_pin.sym} 8520 -110 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 8520 -140 0 1 {name=l440 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 20 0 0 {name=Mho3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 -10 0 1 {name=l441 lab=VDD}
C {lab_pin.sym} 8480 20 0 0 {name=l442 lab=handover}
C {lab_pin.sym} 8520 50 0 1 {name=l443 lab=nh2}
C {lab_pin.sym} 8520 20 0 1 {name=l444 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 180 0 0 {name=Mho4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 150 0 1 {name=l445 lab=VDD}
C {lab_pin.sym} 8480 180 0 0 {name=l446 lab=freq}
C {lab_pin.sym} 8520 210 0 1 {name=l447 lab=nh2}
C {lab_pin.sym} 8520 180 0 1 {name=l448 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 340 0 0 {name=Mhi1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 310 0 1 {name=l449 lab=VDD}
C {lab_pin.sym} 8480 340 0 0 {name=l450 lab=nh2}
C {lab_pin.sym} 8520 370 0 1 {name=l451 lab=hreq}
C {lab_pin.sym} 8520 340 0 1 {name=l452 lab=VDD}
T {hreq, gates the clamp request} 8590 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 500 0 0 {name=Mhi2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 470 0 1 {name=l453 lab=hreq}
C {lab_pin.sym} 8480 500 0 0 {name=l454 lab=nh2}
C {lab_pin.sym} 8520 530 0 1 {name=l455 lab=VSS}
C {lab_pin.sym} 8520 500 0 1 {name=l456 lab=VSS}
T {Hold ramp control} 8500 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 720 0 0 {name=Mr1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 690 0 1 {name=l457 lab=nr1}
C {lab_pin.sym} 8480 720 0 0 {name=l458 lab=hreq}
C {lab_pin.sym} 8520 750 0 1 {name=l459 lab=ngoh}
C {lab_pin.sym} 8520 720 0 1 {name=l460 lab=VDD}
T {NOR: holds return only once the clamp is strong} 8590 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 880 0 0 {name=Mr2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 850 0 1 {name=l461 lab=VDD}
C {lab_pin.sym} 8480 880 0 0 {name=l462 lab=chigh}
C {lab_pin.sym} 8520 910 0 1 {name=l463 lab=nr1}
C {lab_pin.sym} 8520 880 0 1 {name=l464 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 1040 0 0 {name=Mr3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 1010 0 1 {name=l465 lab=ngoh}
C {lab_pin.sym} 8480 1040 0 0 {name=l466 lab=hreq}
C {lab_pin.sym} 8520 1070 0 1 {name=l467 lab=VSS}
C {lab_pin.sym} 8520 1040 0 1 {name=l468 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 1200 0 0 {name=Mr4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 1170 0 1 {name=l469 lab=ngoh}
C {lab_pin.sym} 8480 1200 0 0 {name=l470 lab=chigh}
C {lab_pin.sym} 8520 1230 0 1 {name=l471 lab=VSS}
C {lab_pin.sym} 8520 1200 0 1 {name=l472 lab=VSS}
T {Hold ramp} 8500 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 1420 0 0 {name=Mhu1 l=22u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 1390 0 1 {name=l473 lab=VDD}
C {lab_pin.sym} 8480 1420 0 0 {name=l474 lab=pg}
C {lab_pin.sym} 8520 1450 0 1 {name=l475 lab=hu1}
C {lab_pin.sym} 8520 1420 0 1 {name=l476 lab=VDD}
T {23 nA up, about 10 V/ms on 2.5 pF} 8590 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 1580 0 0 {name=Mhu2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 1550 0 1 {name=l477 lab=hu1}
C {lab_pin.sym} 8480 1580 0 0 {name=l478 lab=ngoh}
C {lab_pin.sym} 8520 1610 0 1 {name=l479 lab=vh}
C {lab_pin.sym} 8520 1580 0 1 {name=l480 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 1740 0 0 {name=Mhd2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 1710 0 1 {name=l481 lab=vh}
C {lab_pin.sym} 8480 1740 0 0 {name=l482 lab=ngoh}
C {lab_pin.sym} 8520 1770 0 1 {name=l483 lab=hd1}
C {lab_pin.sym} 8520 1740 0 1 {name=l484 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 1900 0 0 {name=Mhd1 l=36u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 1870 0 1 {name=l485 lab=hd1}
C {lab_pin.sym} 8480 1900 0 0 {name=l486 lab=nb}
C {lab_pin.sym} 8520 1930 0 1 {name=l487 lab=VSS}
C {lab_pin.sym} 8520 1900 0 1 {name=l488 lab=VSS}
T {about 15 nA down, the holds return in about 200 us} 8590 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8500 2060 0 0 {name=Ch model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8500 2030 0 1 {name=l489 lab=vh}
C {lab_pin.sym} 8500 2090 0 1 {name=l490 lab=VSS}
T {2.5 pF hold ramp} 8570 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 2220 0 0 {name=Mk4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 2190 0 1 {name=l491 lab=vh}
C {lab_pin.sym} 8480 2220 0 0 {name=l492 lab=bias_off}
C {lab_pin.sym} 8520 2250 0 1 {name=l493 lab=VSS}
C {lab_pin.sym} 8520 2220 0 1 {name=l494 lab=VSS}
T {holds fully on at the next bias step} 8590 2210 0 0 0.2 0.2 {}
T {Hold ramp thresholds} 9300 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9300 -300 0 0 {name=Mhf1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9320 -330 0 1 {name=l495 lab=VDD}
C {lab_pin.sym} 9280 -300 0 0 {name=l496 lab=vh}
C {lab_pin.sym} 9320 -270 0 1 {name=l497 lab=hl1}
C {lab_pin.sym} 9320 -300 0 1 {name=l498 lab=VDD}
T {low threshold, holds full below about 0.5 V} 9390 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9300 -140 0 0 {name=Mhf2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 -170 0 1 {name=l499 lab=hl1}
C {lab_pin.sym} 9280 -140 0 0 {name=l500 lab=vh}
C {lab_pin.sym} 9320 -110 0 1 {name=l501 lab=VSS}
C {lab_pin.sym} 9320 -140 0 1 {name=l502 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 9300 20 0 0 {name=Mhf3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9320 -10 0 1 {name=l503 lab=VDD}
C {lab_pin.sym} 9280 20 0 0 {name=l504 lab=hl1}
C {lab_pin.sym} 9320 50 0 1 {name=l505 lab=hnf}
C {lab_pin.sym} 9320 20 0 1 {name=l506 lab=VDD}
T {hnf, high while the holds are not full} 9390 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9300 180 0 0 {name=Mhf4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 150 0 1 {name=l507 lab=hnf}
C {lab_pin.sym} 9280 180 0 0 {name=l508 lab=hl1}
C {lab_pin.sym} 9320 210 0 1 {name=l509 lab=VSS}
C {lab_pin.sym} 9320 180 0 1 {name=l510 lab=VSS}
T {Low-gain clamp drive} 9300 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9300 400 0 0 {name=Msf l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 370 0 1 {name=l511 lab=VDD}
C {lab_pin.sym} 9280 400 0 0 {name=l512 lab=vh}
C {lab_pin.sym} 9320 430 0 1 {name=l513 lab=cg2}
C {lab_pin.sym} 9320 400 0 1 {name=l514 lab=VSS}
T {follower, opens Mcl2 as vh passes about 1 V} 9390 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9300 560 0 0 {name=Msk l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 530 0 1 {name=l515 lab=cg2}
C {lab_pin.sym} 9280 560 0 0 {name=l516 lab=nb}
C {lab_pin.sym} 9320 590 0 1 {name=l517 lab=VSS}
C {lab_pin.sym} 9320 560 0 1 {name=l518 lab=VSS}
T {about 0.2 uA follower load} 9390 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9300 720 0 0 {name=Mk5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 690 0 1 {name=l519 lab=cg2}
C {lab_pin.sym} 9280 720 0 0 {name=l520 lab=bias_off}
C {lab_pin.sym} 9320 750 0 1 {name=l521 lab=VSS}
C {lab_pin.sym} 9320 720 0 1 {name=l522 lab=VSS}
T {low-gain clamp on in power-down} 9390 710 0 0 0.2 0.2 {}
T {Gate hold current} 9300 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9300 1100 0 0 {name=Mhs l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9320 1070 0 1 {name=l523 lab=VDD}
C {lab_pin.sym} 9280 1100 0 0 {name=l524 lab=bias_off}
C {lab_pin.sym} 9320 1130 0 1 {name=l525 lab=hv}
C {lab_pin.sym} 9320 1100 0 1 {name=l526 lab=VDD}
T {no hold current in power-down} 9390 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 9300 1260 0 0 {name=Rh w=0.5e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9300 1230 0 1 {name=l527 lab=hv}
C {lab_pin.sym} 9300 1290 0 1 {name=l528 lab=hs}
T {160 kohm, about 6.5 uA with vh low} 9370 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9300 1420 0 0 {name=Mhv l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9320 1390 0 1 {name=l529 lab=hs}
C {lab_pin.sym} 9280 1420 0 0 {name=l530 lab=vh}
C {lab_pin.sym} 9320 1450 0 1 {name=l531 lab=hn}
C {lab_pin.sym} 9320 1420 0 1 {name=l532 lab=VDD}
T {current falls linearly as vh rises} 9390 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9300 1580 0 0 {name=Mhnd l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 1550 0 1 {name=l533 lab=hn}
C {lab_pin.sym} 9280 1580 0 0 {name=l534 lab=hn}
C {lab_pin.sym} 9320 1610 0 1 {name=l535 lab=VSS}
C {lab_pin.sym} 9320 1580 0 1 {name=l536 lab=VSS}
T {hn, 1:1 to the gn hold in stage2} 9390 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9300 1740 0 0 {name=Mhc l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 1710 0 1 {name=l537 lab=hp}
C {lab_pin.sym} 9280 1740 0 0 {name=l538 lab=hn}
C {lab_pin.sym} 9320 1770 0 1 {name=l539 lab=VSS}
C {lab_pin.sym} 9320 1740 0 1 {name=l540 lab=VSS}
T {copy for the gp hold} 9390 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9300 1900 0 0 {name=Mhpd l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9320 1870 0 1 {name=l541 lab=VDD}
C {lab_pin.sym} 9280 1900 0 0 {name=l542 lab=hp}
C {lab_pin.sym} 9320 1930 0 1 {name=l543 lab=hp}
C {lab_pin.sym} 9320 1900 0 1 {name=l544 lab=VDD}
T {hp, 1:1 to the gp hold in stage2} 9390 1890 0 0 0.2 0.2 {}
T {Low-gain clamp} 9300 2060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9300 2120 0 0 {name=Mcl2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9320 2090 0 1 {name=l545 lab=ref2}
C {lab_pin.sym} 9280 2120 0 0 {name=l546 lab=cg2}
C {lab_pin.sym} 9320 2150 0 1 {name=l547 lab=clx2}
C {lab_pin.sym} 9320 2120 0 1 {name=l548 lab=ref2}
T {about 1 kohm on, its gate follows vh so the branch fades in about 30 us} 9390 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 9300 2280 0 0 {name=Rcl2 w=1e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9300 2250 0 1 {name=l549 lab=clx2}
C {lab_pin.sym} 9300 2310 0 1 {name=l550 lab=x1}
T {6 kohm, clamp gain near 9 until the holds are gone} 9370 2270 0 0 0.2 0.2 {}
T {Asleep detector} 10000 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10000 0 0 0 {name=Mau l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 -30 0 1 {name=la1 lab=VDD}
C {lab_pin.sym} 9980 0 0 0 {name=la2 lab=bias_on}
C {lab_pin.sym} 10020 30 0 1 {name=la3 lab=idle}
C {lab_pin.sym} 10020 0 0 1 {name=la4 lab=VDD}
T {about 0.1 uA, charges idle only once the bias is released} 10090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10000 160 0 0 {name=Mad l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 130 0 1 {name=la5 lab=idle}
C {lab_pin.sym} 9980 160 0 0 {name=la6 lab=bias_on}
C {lab_pin.sym} 10020 190 0 1 {name=la7 lab=VSS}
C {lab_pin.sym} 10020 160 0 1 {name=la8 lab=VSS}
T {clears idle at once on wake} 10090 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10000 320 0 0 {name=Man l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 290 0 1 {name=la9 lab=idle}
C {lab_pin.sym} 9980 320 0 0 {name=la10 lab=nb}
C {lab_pin.sym} 10020 350 0 1 {name=la11 lab=VSS}
C {lab_pin.sym} 10020 320 0 1 {name=la12 lab=VSS}
T {holds idle low while any NMOS copy still conducts} 10090 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 10000 480 0 0 {name=Cai model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 10000 450 0 1 {name=la13 lab=idle}
C {lab_pin.sym} 10000 510 0 1 {name=la14 lab=VSS}
T {0.6 pF, idle rises about 5 us after the release} 10070 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10000 640 0 0 {name=Msp1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 610 0 1 {name=la15 lab=VDD}
C {lab_pin.sym} 9980 640 0 0 {name=la16 lab=idle}
C {lab_pin.sym} 10020 670 0 1 {name=la17 lab=sp}
C {lab_pin.sym} 10020 640 0 1 {name=la18 lab=VDD}
T {Schmitt trigger, upper stack} 10090 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10000 800 0 0 {name=Msp2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 770 0 1 {name=la19 lab=sp}
C {lab_pin.sym} 9980 800 0 0 {name=la20 lab=idle}
C {lab_pin.sym} 10020 830 0 1 {name=la21 lab=awake}
C {lab_pin.sym} 10020 800 0 1 {name=la22 lab=VDD}
T {Schmitt trigger, upper stack} 10090 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10000 960 0 0 {name=Msp3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10020 930 0 1 {name=la23 lab=sp}
C {lab_pin.sym} 9980 960 0 0 {name=la24 lab=awake}
C {lab_pin.sym} 10020 990 0 1 {name=la25 lab=VSS}
C {lab_pin.sym} 10020 960 0 1 {name=la26 lab=VDD}
T {Schmitt feedback, lowers the falling threshold} 10090 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10000 1120 0 0 {name=Msn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 1090 0 1 {name=la27 lab=awake}
C {lab_pin.sym} 9980 1120 0 0 {name=la28 lab=idle}
C {lab_pin.sym} 10020 1150 0 1 {name=la29 lab=sn}
C {lab_pin.sym} 10020 1120 0 1 {name=la30 lab=VSS}
T {Schmitt trigger, lower stack} 10090 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10000 1280 0 0 {name=Msn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 1250 0 1 {name=la31 lab=sn}
C {lab_pin.sym} 9980 1280 0 0 {name=la32 lab=idle}
C {lab_pin.sym} 10020 1310 0 1 {name=la33 lab=VSS}
C {lab_pin.sym} 10020 1280 0 1 {name=la34 lab=VSS}
T {Schmitt trigger, lower stack} 10090 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10000 1440 0 0 {name=Msn3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10020 1410 0 1 {name=la35 lab=VDD}
C {lab_pin.sym} 9980 1440 0 0 {name=la36 lab=awake}
C {lab_pin.sym} 10020 1470 0 1 {name=la37 lab=sn}
C {lab_pin.sym} 10020 1440 0 1 {name=la38 lab=VSS}
T {Schmitt feedback, raises the rising threshold} 10090 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10700 0 0 0 {name=Mai1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10720 -30 0 1 {name=la39 lab=VDD}
C {lab_pin.sym} 10680 0 0 0 {name=la40 lab=awake}
C {lab_pin.sym} 10720 30 0 1 {name=la41 lab=asleep}
C {lab_pin.sym} 10720 0 0 1 {name=la42 lab=VDD}
T {inverter, asleep} 10790 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10700 160 0 0 {name=Mai2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10720 130 0 1 {name=la43 lab=asleep}
C {lab_pin.sym} 10680 160 0 0 {name=la44 lab=awake}
C {lab_pin.sym} 10720 190 0 1 {name=la45 lab=VSS}
C {lab_pin.sym} 10720 160 0 1 {name=la46 lab=VSS}
T {inverter, asleep} 10790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 10700 320 0 0 {name=Cw12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 10700 290 0 1 {name=la47 lab=idle}
C {lab_pin.sym} 10700 350 0 1 {name=la48 lab=VSS}
T {estimated wire load, 10 fF} 10770 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 10700 480 0 0 {name=Cw13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 10700 450 0 1 {name=la49 lab=asleep}
C {lab_pin.sym} 10700 510 0 1 {name=la50 lab=VSS}
T {estimated wire load, 10 fF} 10770 470 0 0 0.2 0.2 {}
