v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vsub}
C {ipin.sym} -600 120 0 0 {name=p4 lab=en}
C {ipin.sym} -600 160 0 0 {name=p5 lab=band1}
C {ipin.sym} -600 200 0 0 {name=p6 lab=band0}
C {ipin.sym} -600 240 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -600 280 0 0 {name=p8 lab=pbias}
C {ipin.sym} -600 320 0 0 {name=p9 lab=nbias}
C {opin.sym} -600 360 0 0 {name=p10 lab=vp}
C {ipin.sym} -600 400 0 0 {name=p11 lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=top}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=tn}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MENN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l9 lab=tn}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=tnx}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MTN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l13 lab=tnx}
C {lab_pin.sym} 180 350 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 220 380 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 350 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=e1}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=tp}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=e2}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=top}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=tp}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MENP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l25 lab=tp}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 820 -230 0 1 {name=l27 lab=tpx}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=MTP1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -320 0 1 {name=l29 lab=tpx}
C {lab_pin.sym} 780 -350 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 820 -380 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 820 -350 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=q1}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=vm}
C {lab_pin.sym} 420 30 0 1 {name=l35 lab=tn}
C {lab_pin.sym} 420 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=MQ1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -320 0 1 {name=l37 lab=q1}
C {lab_pin.sym} 380 -350 0 0 {name=l38 lab=q1}
C {lab_pin.sym} 420 -380 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 420 -350 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -350 0 0 {name=MQ2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -320 0 1 {name=l41 lab=tp}
C {lab_pin.sym} 580 -350 0 0 {name=l42 lab=q1}
C {lab_pin.sym} 620 -380 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 -350 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP3 l=0.5u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l45 lab=r1}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=vm}
C {lab_pin.sym} 1020 -30 0 1 {name=l47 lab=tp}
C {lab_pin.sym} 1020 0 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=MR1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l49 lab=r1}
C {lab_pin.sym} 980 350 0 0 {name=l50 lab=r1}
C {lab_pin.sym} 1020 380 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 350 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MR2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l53 lab=tn}
C {lab_pin.sym} 380 350 0 0 {name=l54 lab=r1}
C {lab_pin.sym} 420 380 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 350 0 1 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -100 0 0 {name=RM1 w=2u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -130 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1300 -70 0 0 {name=l58 lab=vm}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RM2 w=2u l=106u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l59 lab=vm}
C {lab_pin.sym} 1300 130 0 0 {name=l60 lab=vmx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=MENM l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l61 lab=vmx}
C {lab_pin.sym} 1280 250 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1320 280 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 250 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=ML1 l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l65 lab=d1}
C {lab_pin.sym} -20 -350 0 0 {name=l66 lab=d1}
C {lab_pin.sym} 20 -380 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -350 0 0 {name=ML2 l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -320 0 1 {name=l69 lab=n1}
C {lab_pin.sym} 180 -350 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 220 -380 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 220 -350 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MF1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l73 lab=e1}
C {lab_pin.sym} 580 350 0 0 {name=l74 lab=e1}
C {lab_pin.sym} 620 380 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 620 350 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MF1O l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l77 lab=n1}
C {lab_pin.sym} -20 350 0 0 {name=l78 lab=e1}
C {lab_pin.sym} 20 380 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MF2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l81 lab=e2}
C {lab_pin.sym} 780 350 0 0 {name=l82 lab=e2}
C {lab_pin.sym} 820 380 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 820 350 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MF2O l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l85 lab=d1}
C {lab_pin.sym} -20 550 0 0 {name=l86 lab=e2}
C {lab_pin.sym} 20 580 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -350 0 0 {name=M2 l=0.2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -320 0 1 {name=l89 lab=vp}
C {lab_pin.sym} 1680 -350 0 0 {name=l90 lab=n1}
C {lab_pin.sym} 1720 -380 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1720 -350 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 -100 0 0 {name=RZ w=1u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -130 0 0 {name=l93 lab=n1}
C {lab_pin.sym} 1600 -70 0 0 {name=l94 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=CC model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l95 lab=cz}
C {lab_pin.sym} 1600 130 0 0 {name=l96 lab=vp}
C {sg13g2_pr/cap_cmim.sym} 2000 -500 0 0 {name=CD model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -530 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2000 -470 0 0 {name=l98 lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS l=0.3u w=12u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l99 lab=vp}
C {lab_pin.sym} 1980 0 0 0 {name=l100 lab=g}
C {lab_pin.sym} 2020 30 0 1 {name=l101 lab=ss}
C {lab_pin.sym} 2020 0 0 1 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RS w=2u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l103 lab=ss}
C {lab_pin.sym} 2000 230 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -350 0 0 {name=MTR1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -320 0 1 {name=l105 lab=gx}
C {lab_pin.sym} 2280 -350 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 2320 -380 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2320 -350 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -350 0 0 {name=MTR2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -320 0 1 {name=l109 lab=gx}
C {lab_pin.sym} 2430 -350 0 0 {name=l110 lab=pbias}
C {lab_pin.sym} 2470 -380 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2470 -350 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=MENR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l113 lab=g}
C {lab_pin.sym} 2280 -200 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 2320 -230 0 1 {name=l115 lab=gx}
C {lab_pin.sym} 2320 -200 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MR l=0.3u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l117 lab=g}
C {lab_pin.sym} 2280 0 0 0 {name=l118 lab=g}
C {lab_pin.sym} 2320 30 0 1 {name=l119 lab=sr}
C {lab_pin.sym} 2320 0 0 1 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 2300 200 0 0 {name=RR w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 170 0 0 {name=l121 lab=sr}
C {lab_pin.sym} 2300 230 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -550 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -520 0 1 {name=l123 lab=n1}
C {lab_pin.sym} 1380 -550 0 0 {name=l124 lab=en}
C {lab_pin.sym} 1420 -580 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1420 -550 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -550 0 0 {name=MOFF2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -520 0 1 {name=l127 lab=vp}
C {lab_pin.sym} 1680 -550 0 0 {name=l128 lab=en}
C {lab_pin.sym} 1720 -580 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1720 -550 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l131 lab=g}
C {lab_pin.sym} 2580 0 0 0 {name=l132 lab=enb}
C {lab_pin.sym} 2620 30 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -350 0 0 {name=MPASS1 l=0.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -320 0 1 {name=l135 lab=top}
C {lab_pin.sym} 2980 -350 0 0 {name=l136 lab=gate}
C {lab_pin.sym} 3020 -380 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 3020 -350 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -350 0 0 {name=MPASS2 l=0.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -320 0 1 {name=l139 lab=top}
C {lab_pin.sym} 3180 -350 0 0 {name=l140 lab=gate}
C {lab_pin.sym} 3220 -380 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 3220 -350 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -350 0 0 {name=MPASS3 l=0.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -320 0 1 {name=l143 lab=top}
C {lab_pin.sym} 3380 -350 0 0 {name=l144 lab=gate}
C {lab_pin.sym} 3420 -380 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 3420 -350 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -350 0 0 {name=MPASS4 l=0.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -320 0 1 {name=l147 lab=top}
C {lab_pin.sym} 3580 -350 0 0 {name=l148 lab=gate}
C {lab_pin.sym} 3620 -380 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 3620 -350 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/rsil.sym} 3000 0 0 0 {name=RS4 w=1u l=176u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l151 lab=top}
C {lab_pin.sym} 3000 30 0 0 {name=l152 lab=tap3}
C {sg13g2_pr/rsil.sym} 3000 200 0 0 {name=RS3 w=1u l=49u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 0 {name=l153 lab=tap3}
C {lab_pin.sym} 3000 230 0 0 {name=l154 lab=tap2}
C {sg13g2_pr/rsil.sym} 3000 400 0 0 {name=RS2 w=1u l=63u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l155 lab=tap2}
C {lab_pin.sym} 3000 430 0 0 {name=l156 lab=tap1}
C {sg13g2_pr/rsil.sym} 3000 600 0 0 {name=RS1 w=1u l=80u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 0 {name=l157 lab=tap1}
C {lab_pin.sym} 3000 630 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 0 {name=MT1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 1 {name=l159 lab=tap1}
C {lab_pin.sym} 3280 600 0 0 {name=l160 lab=t1}
C {lab_pin.sym} 3320 630 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 3320 600 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 400 0 0 {name=MT2 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l163 lab=tap2}
C {lab_pin.sym} 3280 400 0 0 {name=l164 lab=t2}
C {lab_pin.sym} 3320 430 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 3320 400 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MT3 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l167 lab=tap3}
C {lab_pin.sym} 3280 200 0 0 {name=l168 lab=t3}
C {lab_pin.sym} 3320 230 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 3320 200 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MD1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l171 lab=d1x}
C {lab_pin.sym} -20 900 0 0 {name=l172 lab=band1}
C {lab_pin.sym} 20 870 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MD1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l175 lab=t1b}
C {lab_pin.sym} -20 1000 0 0 {name=l176 lab=band0}
C {lab_pin.sym} 20 970 0 1 {name=l177 lab=d1x}
C {lab_pin.sym} 20 1000 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MD1NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l179 lab=t1b}
C {lab_pin.sym} -20 1120 0 0 {name=l180 lab=band1}
C {lab_pin.sym} 20 1150 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1120 0 0 {name=MD1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l183 lab=t1b}
C {lab_pin.sym} 180 1120 0 0 {name=l184 lab=band0}
C {lab_pin.sym} 220 1150 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 220 1120 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MD1IP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l187 lab=t1}
C {lab_pin.sym} 380 900 0 0 {name=l188 lab=t1b}
C {lab_pin.sym} 420 870 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=MD1IN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l191 lab=t1}
C {lab_pin.sym} 380 1020 0 0 {name=l192 lab=t1b}
C {lab_pin.sym} 420 1050 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 420 1020 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MD2AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l195 lab=t2b}
C {lab_pin.sym} 680 900 0 0 {name=l196 lab=band1}
C {lab_pin.sym} 720 870 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 720 900 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1020 0 0 {name=MD2AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 990 0 1 {name=l199 lab=t2b}
C {lab_pin.sym} 680 1020 0 0 {name=l200 lab=band1}
C {lab_pin.sym} 720 1050 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 720 1020 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MD2BP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l203 lab=t2}
C {lab_pin.sym} 980 900 0 0 {name=l204 lab=t2b}
C {lab_pin.sym} 1020 870 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1020 900 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1020 0 0 {name=MD2BN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 990 0 1 {name=l207 lab=t2}
C {lab_pin.sym} 980 1020 0 0 {name=l208 lab=t2b}
C {lab_pin.sym} 1020 1050 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1020 1020 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 900 0 0 {name=MD3PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l211 lab=t3b}
C {lab_pin.sym} 1280 900 0 0 {name=l212 lab=band1}
C {lab_pin.sym} 1320 870 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1320 900 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MD3PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l215 lab=t3b}
C {lab_pin.sym} 1480 900 0 0 {name=l216 lab=band0}
C {lab_pin.sym} 1520 870 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1520 900 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1020 0 0 {name=MD3NA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 990 0 1 {name=l219 lab=t3b}
C {lab_pin.sym} 1280 1020 0 0 {name=l220 lab=band1}
C {lab_pin.sym} 1320 1050 0 1 {name=l221 lab=d3x}
C {lab_pin.sym} 1320 1020 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1120 0 0 {name=MD3NB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 1 {name=l223 lab=d3x}
C {lab_pin.sym} 1280 1120 0 0 {name=l224 lab=band0}
C {lab_pin.sym} 1320 1150 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 1320 1120 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=MD3IP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 930 0 1 {name=l227 lab=t3}
C {lab_pin.sym} 1680 900 0 0 {name=l228 lab=t3b}
C {lab_pin.sym} 1720 870 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1720 900 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1020 0 0 {name=MD3IN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 990 0 1 {name=l231 lab=t3}
C {lab_pin.sym} 1680 1020 0 0 {name=l232 lab=t3b}
C {lab_pin.sym} 1720 1050 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 1720 1020 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MEIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l235 lab=enb}
C {lab_pin.sym} -20 1400 0 0 {name=l236 lab=en}
C {lab_pin.sym} 20 1370 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MEIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l239 lab=enb}
C {lab_pin.sym} -20 1520 0 0 {name=l240 lab=en}
C {lab_pin.sym} 20 1550 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MEBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l243 lab=ena}
C {lab_pin.sym} 280 1400 0 0 {name=l244 lab=enb}
C {lab_pin.sym} 320 1370 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 320 1400 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1520 0 0 {name=MEBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1490 0 1 {name=l247 lab=ena}
C {lab_pin.sym} 280 1520 0 0 {name=l248 lab=enb}
C {lab_pin.sym} 320 1550 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 320 1520 0 1 {name=l250 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1450 0 0 {name=RDL1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1420 0 0 {name=l251 lab=ena}
C {lab_pin.sym} 600 1480 0 0 {name=l252 lab=dl1a}
C {sg13g2_pr/cap_cmim.sym} 700 1550 0 0 {name=CDL1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1520 0 0 {name=l253 lab=dl1a}
C {lab_pin.sym} 700 1580 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MDL1AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 1 {name=l255 lab=dl1b}
C {lab_pin.sym} 880 1400 0 0 {name=l256 lab=dl1a}
C {lab_pin.sym} 920 1370 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 920 1400 0 1 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1520 0 0 {name=MDL1AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1490 0 1 {name=l259 lab=dl1b}
C {lab_pin.sym} 880 1520 0 0 {name=l260 lab=dl1a}
C {lab_pin.sym} 920 1550 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 920 1520 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MDL1BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l263 lab=endl}
C {lab_pin.sym} 1180 1400 0 0 {name=l264 lab=dl1b}
C {lab_pin.sym} 1220 1370 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 1220 1400 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1520 0 0 {name=MDL1BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1490 0 1 {name=l267 lab=endl}
C {lab_pin.sym} 1180 1520 0 0 {name=l268 lab=dl1b}
C {lab_pin.sym} 1220 1550 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 1220 1520 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MSTPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1430 0 1 {name=l271 lab=stx}
C {lab_pin.sym} 1480 1400 0 0 {name=l272 lab=enb}
C {lab_pin.sym} 1520 1370 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1520 1400 0 1 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MSTPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l275 lab=start}
C {lab_pin.sym} 1480 1500 0 0 {name=l276 lab=endl}
C {lab_pin.sym} 1520 1470 0 1 {name=l277 lab=stx}
C {lab_pin.sym} 1520 1500 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1620 0 0 {name=MSTNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1590 0 1 {name=l279 lab=start}
C {lab_pin.sym} 1480 1620 0 0 {name=l280 lab=enb}
C {lab_pin.sym} 1520 1650 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1520 1620 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1620 0 0 {name=MSTNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1590 0 1 {name=l283 lab=start}
C {lab_pin.sym} 1680 1620 0 0 {name=l284 lab=endl}
C {lab_pin.sym} 1720 1650 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 1720 1620 0 1 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1400 0 0 {name=MSTIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1430 0 1 {name=l287 lab=startb}
C {lab_pin.sym} 1880 1400 0 0 {name=l288 lab=start}
C {lab_pin.sym} 1920 1370 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 1920 1400 0 1 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1520 0 0 {name=MSTIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1490 0 1 {name=l291 lab=startb}
C {lab_pin.sym} 1880 1520 0 0 {name=l292 lab=start}
C {lab_pin.sym} 1920 1550 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 1920 1520 0 1 {name=l294 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1850 0 0 {name=RDL2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1820 0 0 {name=l295 lab=endl}
C {lab_pin.sym} 600 1880 0 0 {name=l296 lab=dl2a}
C {sg13g2_pr/cap_cmim.sym} 700 1950 0 0 {name=CDL2 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1920 0 0 {name=l297 lab=dl2a}
C {lab_pin.sym} 700 1980 0 0 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1650 0 0 {name=MDL1R l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1620 0 1 {name=l411 lab=dl1a}
C {lab_pin.sym} 380 1650 0 0 {name=l412 lab=enb}
C {lab_pin.sym} 420 1680 0 1 {name=l413 lab=vss}
C {lab_pin.sym} 420 1650 0 1 {name=l414 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2050 0 0 {name=MDL2R l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2020 0 1 {name=l415 lab=dl2a}
C {lab_pin.sym} 380 2050 0 0 {name=l416 lab=enb}
C {lab_pin.sym} 420 2080 0 1 {name=l417 lab=vss}
C {lab_pin.sym} 420 2050 0 1 {name=l418 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MDL2AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 1 {name=l299 lab=dl2b}
C {lab_pin.sym} 880 1800 0 0 {name=l300 lab=dl2a}
C {lab_pin.sym} 920 1770 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 920 1800 0 1 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1920 0 0 {name=MDL2AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1890 0 1 {name=l303 lab=dl2b}
C {lab_pin.sym} 880 1920 0 0 {name=l304 lab=dl2a}
C {lab_pin.sym} 920 1950 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 920 1920 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MDL2BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l307 lab=endl2}
C {lab_pin.sym} 1180 1800 0 0 {name=l308 lab=dl2b}
C {lab_pin.sym} 1220 1770 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1920 0 0 {name=MDL2BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 1 {name=l311 lab=endl2}
C {lab_pin.sym} 1180 1920 0 0 {name=l312 lab=dl2b}
C {lab_pin.sym} 1220 1950 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 1220 1920 0 1 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MBSPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 1 {name=l315 lab=bsx}
C {lab_pin.sym} 1480 1800 0 0 {name=l316 lab=enb}
C {lab_pin.sym} 1520 1770 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 1520 1800 0 1 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=MBSPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1930 0 1 {name=l319 lab=boost}
C {lab_pin.sym} 1480 1900 0 0 {name=l320 lab=endl2}
C {lab_pin.sym} 1520 1870 0 1 {name=l321 lab=bsx}
C {lab_pin.sym} 1520 1900 0 1 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2020 0 0 {name=MBSNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1990 0 1 {name=l323 lab=boost}
C {lab_pin.sym} 1480 2020 0 0 {name=l324 lab=enb}
C {lab_pin.sym} 1520 2050 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 1520 2020 0 1 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2020 0 0 {name=MBSNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1990 0 1 {name=l327 lab=boost}
C {lab_pin.sym} 1680 2020 0 0 {name=l328 lab=endl2}
C {lab_pin.sym} 1720 2050 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 1720 2020 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1800 0 0 {name=MBSIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1830 0 1 {name=l331 lab=boostb}
C {lab_pin.sym} 1880 1800 0 0 {name=l332 lab=boost}
C {lab_pin.sym} 1920 1770 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 1920 1800 0 1 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1920 0 0 {name=MBSIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1890 0 1 {name=l335 lab=boostb}
C {lab_pin.sym} 1880 1920 0 0 {name=l336 lab=boost}
C {lab_pin.sym} 1920 1950 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 1920 1920 0 1 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=MSWN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l339 lab=vp}
C {lab_pin.sym} 2280 1400 0 0 {name=l340 lab=start}
C {lab_pin.sym} 2320 1430 0 1 {name=l341 lab=top}
C {lab_pin.sym} 2320 1400 0 1 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1400 0 0 {name=MSWP l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1430 0 1 {name=l343 lab=vp}
C {lab_pin.sym} 2480 1400 0 0 {name=l344 lab=startb}
C {lab_pin.sym} 2520 1370 0 1 {name=l345 lab=top}
C {lab_pin.sym} 2520 1400 0 1 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1900 0 0 {name=MTNB1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1870 0 1 {name=l347 lab=tnb}
C {lab_pin.sym} 2280 1900 0 0 {name=l348 lab=nbb}
C {lab_pin.sym} 2320 1930 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 2320 1900 0 1 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2200 0 0 {name=MTPB1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2230 0 1 {name=l351 lab=tpb}
C {lab_pin.sym} 2280 2200 0 0 {name=l352 lab=pbb}
C {lab_pin.sym} 2320 2170 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 2320 2200 0 1 {name=l354 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1900 0 0 {name=MTNB2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 1870 0 1 {name=l355 lab=tnb}
C {lab_pin.sym} 2430 1900 0 0 {name=l356 lab=nbb}
C {lab_pin.sym} 2470 1930 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 2470 1900 0 1 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 2200 0 0 {name=MTPB2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 2230 0 1 {name=l359 lab=tpb}
C {lab_pin.sym} 2430 2200 0 0 {name=l360 lab=pbb}
C {lab_pin.sym} 2470 2170 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 2470 2200 0 1 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1900 0 0 {name=MTNB3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1870 0 1 {name=l363 lab=tnb}
C {lab_pin.sym} 2580 1900 0 0 {name=l364 lab=nbb}
C {lab_pin.sym} 2620 1930 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 2620 1900 0 1 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2200 0 0 {name=MTPB3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2230 0 1 {name=l367 lab=tpb}
C {lab_pin.sym} 2580 2200 0 0 {name=l368 lab=pbb}
C {lab_pin.sym} 2620 2170 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 2620 2200 0 1 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1900 0 0 {name=MBN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1870 0 1 {name=l371 lab=tn}
C {lab_pin.sym} 2880 1900 0 0 {name=l372 lab=boosts}
C {lab_pin.sym} 2920 1930 0 1 {name=l373 lab=tnb}
C {lab_pin.sym} 2920 1900 0 1 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2200 0 0 {name=MBP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2230 0 1 {name=l375 lab=tp}
C {lab_pin.sym} 2880 2200 0 0 {name=l376 lab=boostbs}
C {lab_pin.sym} 2920 2170 0 1 {name=l377 lab=tpb}
C {lab_pin.sym} 2920 2200 0 1 {name=l378 lab=vdd}
T {weak inversion at 5 uA} 70 -10 0 0 0.2 0.2 {}
T {as MN1} 270 -10 0 0 0.2 0.2 {}
T {tail switch, 10 mV drop} 270 190 0 0 0.2 0.2 {}
T {bias unit, 10 uA} 270 340 0 0 0.2 0.2 {}
T {weak inversion at 5 uA} 670 -10 0 0 0.2 0.2 {}
T {as MP1} 870 -10 0 0 0.2 0.2 {}
T {tail switch, 10 mV drop} 870 -210 0 0 0.2 0.2 {}
T {bias unit, 10 uA} 870 -360 0 0 0.2 0.2 {}
T {twice a pair device} 470 -10 0 0 0.2 0.2 {}
T {1:1 mirror, up to 20 uA} 470 -360 0 0 0.2 0.2 {}
T {as MQ1} 670 -360 0 0 0.2 0.2 {}
T {twice a pair device} 1070 -10 0 0 0.2 0.2 {}
T {1:1 mirror, up to 20 uA} 1070 340 0 0 0.2 0.2 {}
T {as MR1} 470 340 0 0 0.2 0.2 {}
T {steering point at 0.47 vdd, 37 uA, so vm settles within 30 ns of enable} 1330 -110 0 0 0.2 0.2 {}
T {with RM1} 1330 90 0 0 0.2 0.2 {}
T {divider switch, 15 mV drop} 1370 240 0 0 0.2 0.2 {}
T {M2 density at 10 uA, so n1 sits at d1} 70 -360 0 0 0.2 0.2 {}
T {as ML1} 270 -360 0 0 0.2 0.2 {}
T {folds the p pair} 670 340 0 0 0.2 0.2 {}
T {as MF1} 70 340 0 0 0.2 0.2 {}
T {as MF1} 870 340 0 0 0.2 0.2 {}
T {as MF1} 70 540 0 0 0.2 0.2 {}
T {150 uA near weak inversion, sets the second pole} 1770 -360 0 0 0.2 0.2 {}
T {puts the miller zero in the lhp, tuned on the extracted loop} 1630 -110 0 0 0.2 0.2 {}
T {miller, 8.5 pF, the kit's largest mim, for 45 deg at ff hot once drawn} 1630 90 0 0 0.2 0.2 {}
T {vp to vdd, sets the tracking above the loop bandwidth} 2030 -510 0 0 0.2 0.2 {}
T {150 uA, 7.5 replicas} 2070 -10 0 0 0.2 0.2 {}
T {degeneration, 0.2 V} 2030 190 0 0 0.2 0.2 {}
T {bias unit, 10 uA} 2370 -360 0 0 0.2 0.2 {}
T {bias unit, 10 uA} 2520 -360 0 0 0.2 0.2 {}
T {replica switch} 2370 -210 0 0 0.2 0.2 {}
T {replica of MS, its gate follows the body bounce} 2370 -10 0 0 0.2 0.2 {}
T {7.5 times RS} 2330 190 0 0 0.2 0.2 {}
T {holds M2 off when disabled} 1470 -560 0 0 0.2 0.2 {}
T {pulls vp to vdd when disabled, within 5 mV in 5 ns at ss cold, so a short disable ends as a long one; 2 um fingers, since 10 um ones stalled the operating point} 1770 -560 0 0 0.2 0.2 {}
T {holds MS off when disabled} 2670 -10 0 0 0.2 0.2 {}
T {the ring's slave unit, so the mirror is 4 to 1} 3070 -360 0 0 0.2 0.2 {}
T {as MPASS1} 3270 -360 0 0 0.2 0.2 {}
T {as MPASS1} 3470 -360 0 0 0.2 0.2 {}
T {as MPASS1} 3670 -360 0 0 0.2 0.2 {}
T {band 3 string, 1.22 k} 3030 -10 0 0 0.2 0.2 {}
T {to 1.56 k} 3030 190 0 0 0.2 0.2 {}
T {to 2.0 k} 3030 390 0 0 0.2 0.2 {}
T {to 2.56 k} 3030 590 0 0 0.2 0.2 {}
T {below 2% of 2.0 k at ss, 1.08 V, -20 C} 3370 590 0 0 0.2 0.2 {}
T {below 2% of 1.56 k} 3370 390 0 0 0.2 0.2 {}
T {below 2% of 1.22 k} 3370 190 0 0 0.2 0.2 {}
T {decode, minimum length} 70 890 0 0 0.2 0.2 {}
T {logic, stacked pair doubled} 70 990 0 0 0.2 0.2 {}
T {logic} 70 1110 0 0 0.2 0.2 {}
T {logic} 270 1110 0 0 0.2 0.2 {}
T {drives a switch gate} 470 890 0 0 0.2 0.2 {}
T {logic, minimum length} 470 1010 0 0 0.2 0.2 {}
T {logic, minimum length} 770 890 0 0 0.2 0.2 {}
T {logic, minimum length} 770 1010 0 0 0.2 0.2 {}
T {logic, minimum length} 1070 890 0 0 0.2 0.2 {}
T {logic, minimum length} 1070 1010 0 0 0.2 0.2 {}
T {logic} 1370 890 0 0 0.2 0.2 {}
T {logic} 1570 890 0 0 0.2 0.2 {}
T {logic, stacked pair doubled} 1370 1010 0 0 0.2 0.2 {}
T {logic, stacked pair doubled} 1370 1110 0 0 0.2 0.2 {}
T {logic, minimum length} 1770 890 0 0 0.2 0.2 {}
T {logic, minimum length} 1770 1010 0 0 0.2 0.2 {}
T {logic, minimum length} 70 1390 0 0 0.2 0.2 {}
T {logic, minimum length} 70 1510 0 0 0.2 0.2 {}
T {logic, minimum length} 370 1390 0 0 0.2 0.2 {}
T {logic, minimum length} 370 1510 0 0 0.2 0.2 {}
T {start pulse, about 4 ns} 630 1440 0 0 0.2 0.2 {}
T {with the rppd above} 730 1540 0 0 0.2 0.2 {}
T {logic, minimum length} 970 1390 0 0 0.2 0.2 {}
T {logic, minimum length} 970 1510 0 0 0.2 0.2 {}
T {logic, minimum length} 1270 1390 0 0 0.2 0.2 {}
T {logic, minimum length} 1270 1510 0 0 0.2 0.2 {}
T {logic, stacked pair doubled} 1570 1390 0 0 0.2 0.2 {}
T {logic, stacked pair doubled} 1570 1490 0 0 0.2 0.2 {}
T {logic} 1570 1610 0 0 0.2 0.2 {}
T {logic} 1770 1610 0 0 0.2 0.2 {}
T {logic, minimum length} 1970 1390 0 0 0.2 0.2 {}
T {logic, minimum length} 1970 1510 0 0 0.2 0.2 {}
T {boost window, about 8 ns more, 20 ns at ss cold} 630 1840 0 0 0.2 0.2 {}
T {with the rppd above} 730 1940 0 0 0.2 0.2 {}
T {empties CDL1 while disabled, under 0.5 ns at ss cold} 470 1640 0 0 0.2 0.2 {}
T {empties CDL2 while disabled, under 1 ns at ss cold} 470 2040 0 0 0.2 0.2 {}
T {logic, minimum length} 970 1790 0 0 0.2 0.2 {}
T {logic, minimum length} 970 1910 0 0 0.2 0.2 {}
T {logic, minimum length} 1270 1790 0 0 0.2 0.2 {}
T {logic, minimum length} 1270 1910 0 0 0.2 0.2 {}
T {logic, stacked pair doubled} 1570 1790 0 0 0.2 0.2 {}
T {logic, stacked pair doubled} 1570 1890 0 0 0.2 0.2 {}
T {logic} 1570 2010 0 0 0.2 0.2 {}
T {logic} 1770 2010 0 0 0.2 0.2 {}
T {logic, minimum length} 1970 1790 0 0 0.2 0.2 {}
T {logic, minimum length} 1970 1910 0 0 0.2 0.2 {}
T {start switch, diode-connects the pass device} 2370 1390 0 0 0.2 0.2 {}
T {with MSWN, about 200 ohm} 2570 1390 0 0 0.2 0.2 {}
T {bias unit, slew boost} 2370 1890 0 0 0.2 0.2 {}
T {bias unit, slew boost} 2370 2190 0 0 0.2 0.2 {}
T {bias unit, slew boost} 2520 1890 0 0 0.2 0.2 {}
T {bias unit, slew boost} 2520 2190 0 0 0.2 0.2 {}
T {bias unit, slew boost} 2670 1890 0 0 0.2 0.2 {}
T {bias unit, slew boost} 2670 2190 0 0 0.2 0.2 {}
T {boost switch} 2970 1890 0 0 0.2 0.2 {}
T {boost switch} 2970 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1900 0 0 {name=MBDN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1870 0 1 {name=l419 lab=nbb}
C {lab_pin.sym} 3180 1900 0 0 {name=l420 lab=nbb}
C {lab_pin.sym} 3220 1930 0 1 {name=l421 lab=vss}
C {lab_pin.sym} 3220 1900 0 1 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2200 0 0 {name=MBFN l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2230 0 1 {name=l423 lab=nbb}
C {lab_pin.sym} 3180 2200 0 0 {name=l424 lab=pbias}
C {lab_pin.sym} 3220 2170 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 3220 2200 0 1 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 2200 0 0 {name=MBDP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3470 2230 0 1 {name=l427 lab=pbb}
C {lab_pin.sym} 3430 2200 0 0 {name=l428 lab=pbb}
C {lab_pin.sym} 3470 2170 0 1 {name=l429 lab=vdd}
C {lab_pin.sym} 3470 2200 0 1 {name=l430 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 1900 0 0 {name=MBFP l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 1870 0 1 {name=l431 lab=pbb}
C {lab_pin.sym} 3430 1900 0 0 {name=l432 lab=nbias}
C {lab_pin.sym} 3470 1930 0 1 {name=l433 lab=vss}
C {lab_pin.sym} 3470 1900 0 1 {name=l434 lab=vss}
C {sg13g2_pr/rppd.sym} 3700 1900 0 0 {name=RBS w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 1870 0 0 {name=l435 lab=boost}
C {lab_pin.sym} 3700 1930 0 0 {name=l436 lab=boosts}
C {sg13g2_pr/cap_cmim.sym} 3800 1900 0 0 {name=CBS model=cap_cmim w=14u l=21.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 1870 0 0 {name=l437 lab=boosts}
C {lab_pin.sym} 3800 1930 0 0 {name=l438 lab=vss}
C {sg13g2_pr/rppd.sym} 3700 2200 0 0 {name=RBBS w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 2170 0 0 {name=l439 lab=boostb}
C {lab_pin.sym} 3700 2230 0 0 {name=l440 lab=boostbs}
C {sg13g2_pr/cap_cmim.sym} 3800 2200 0 0 {name=CBBS model=cap_cmim w=18u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 2170 0 0 {name=l441 lab=boostbs}
C {lab_pin.sym} 3800 2230 0 0 {name=l442 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=MPRN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=l443 lab=top}
C {lab_pin.sym} 2280 1600 0 0 {name=l444 lab=start}
C {lab_pin.sym} 2320 1630 0 1 {name=l445 lab=n1}
C {lab_pin.sym} 2320 1600 0 1 {name=l446 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1600 0 0 {name=MPRP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1630 0 1 {name=l447 lab=n1}
C {lab_pin.sym} 2480 1600 0 0 {name=l448 lab=startb}
C {lab_pin.sym} 2520 1570 0 1 {name=l449 lab=top}
C {lab_pin.sym} 2520 1600 0 1 {name=l450 lab=vdd}
T {boost mirrors own diode, so their switching never reaches nbias} 3270 1890 0 0 0.2 0.2 {}
T {feeds mbdn from pbias} 3270 2190 0 0 0.2 0.2 {}
T {as mbdn, for the p mirrors} 3520 2190 0 0 0.2 0.2 {}
T {feeds mbdp from nbias} 3520 1890 0 0 0.2 0.2 {}
T {about 6 ns with cbs, so the boost current fades out} 3730 1890 0 0 0.2 0.2 {}
T {with rbs} 3830 1890 0 0 0.2 0.2 {}
T {as rbs} 3730 2190 0 0 0.2 0.2 {}
T {as cbs, about the same area, shaped to fit over the resistors} 3830 2190 0 0 0.2 0.2 {}
T {holds n1 on the string top during the start pulse, so the second stage leaves it near balance; minimum length for the least channel charge onto n1 when start falls} 2370 1590 0 0 0.2 0.2 {}
T {with mprn, twice its width for the pmos's weaker drive; one finger, so its top column joins the pass array's strap} 2570 1590 0 0 0.2 0.2 {}
