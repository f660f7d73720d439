v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vsub}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vp}
C {opin.sym} -400 200 0 0 {name=p6 lab=out}
T {ring order out, n2, n3, n4, n5} -400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MS1 l=0.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=rail}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {slave unit, 14 x 10u at l 0.5u, 0.11 v overdrive at 200u ss cold} 60 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MS2 l=0.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l5 lab=rail}
C {lab_pin.sym} 380 -600 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 420 -630 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -600 0 1 {name=l8 lab=vdd}
T {slave unit} 460 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MS3 l=0.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=l9 lab=rail}
C {lab_pin.sym} 780 -600 0 0 {name=l10 lab=vp}
C {lab_pin.sym} 820 -630 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -600 0 1 {name=l12 lab=vdd}
T {slave unit} 860 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MS4 l=0.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l13 lab=rail}
C {lab_pin.sym} 1180 -600 0 0 {name=l14 lab=vp}
C {lab_pin.sym} 1220 -630 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 -600 0 1 {name=l16 lab=vdd}
T {slave unit} 1260 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MS5 l=0.5u w=140u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 1 {name=l17 lab=rail}
C {lab_pin.sym} 1580 -600 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 1620 -630 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 -600 0 1 {name=l20 lab=vdd}
T {slave unit} 1660 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l21 lab=out}
C {lab_pin.sym} -20 -300 0 0 {name=l22 lab=n5}
C {lab_pin.sym} 20 -330 0 1 {name=l23 lab=rail}
C {lab_pin.sym} 20 -300 0 1 {name=l24 lab=vdd}
T {wide, keeps the rail near threshold} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l25 lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=n5}
C {lab_pin.sym} 20 -70 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l28 lab=vss}
T {pulls down from the rail swing} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 380 -300 0 0 {name=l30 lab=out}
C {lab_pin.sym} 420 -330 0 1 {name=l31 lab=rail}
C {lab_pin.sym} 420 -300 0 1 {name=l32 lab=vdd}
T {as mp1} 460 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 380 -100 0 0 {name=l34 lab=out}
C {lab_pin.sym} 420 -70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l36 lab=vss}
T {as mn1} 460 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP3 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l37 lab=n3}
C {lab_pin.sym} 780 -300 0 0 {name=l38 lab=n2}
C {lab_pin.sym} 820 -330 0 1 {name=l39 lab=rail}
C {lab_pin.sym} 820 -300 0 1 {name=l40 lab=vdd}
T {as mp1} 860 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l41 lab=n3}
C {lab_pin.sym} 780 -100 0 0 {name=l42 lab=n2}
C {lab_pin.sym} 820 -70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l44 lab=vss}
T {as mn1} 860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP4 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l45 lab=n4}
C {lab_pin.sym} 1180 -300 0 0 {name=l46 lab=n3}
C {lab_pin.sym} 1220 -330 0 1 {name=l47 lab=rail}
C {lab_pin.sym} 1220 -300 0 1 {name=l48 lab=vdd}
T {as mp1} 1260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MN4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l49 lab=n4}
C {lab_pin.sym} 1180 -100 0 0 {name=l50 lab=n3}
C {lab_pin.sym} 1220 -70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l52 lab=vss}
T {as mn1} 1260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MP5 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l53 lab=n5}
C {lab_pin.sym} 1580 -300 0 0 {name=l54 lab=n4}
C {lab_pin.sym} 1620 -330 0 1 {name=l55 lab=rail}
C {lab_pin.sym} 1620 -300 0 1 {name=l56 lab=vdd}
T {as mp1} 1660 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MN5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l57 lab=n5}
C {lab_pin.sym} 1580 -100 0 0 {name=l58 lab=n4}
C {lab_pin.sym} 1620 -70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l60 lab=vss}
T {as mn1} 1660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CT1 model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l61 lab=out}
C {lab_pin.sym} 0 180 0 0 {name=l62 lab=vss}
T {10f sets 800 mhz at 75u} 30 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=ME1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l63 lab=out}
C {lab_pin.sym} -20 350 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 20 380 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l66 lab=vss}
T {holds out low against the rail current when en is low} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=CT2 model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 400 180 0 0 {name=l70 lab=vss}
T {as ct1} 430 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=ME2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l71 lab=n2}
C {lab_pin.sym} 380 350 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 420 380 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 420 350 0 1 {name=l74 lab=vss}
T {twin of me1, off} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=CT3 model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l77 lab=n3}
C {lab_pin.sym} 800 180 0 0 {name=l78 lab=vss}
T {as ct1} 830 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=ME3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l79 lab=n3}
C {lab_pin.sym} 780 350 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 820 380 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 820 350 0 1 {name=l82 lab=vss}
T {twin of me1, off} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 150 0 0 {name=CT4 model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 120 0 0 {name=l85 lab=n4}
C {lab_pin.sym} 1200 180 0 0 {name=l86 lab=vss}
T {as ct1} 1230 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=ME4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l87 lab=n4}
C {lab_pin.sym} 1180 350 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1220 380 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1220 350 0 1 {name=l90 lab=vss}
T {twin of me1, off} 1260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 150 0 0 {name=CT5 model=cap_cmim w=2.58u l=2.58u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 120 0 0 {name=l93 lab=n5}
C {lab_pin.sym} 1600 180 0 0 {name=l94 lab=vss}
T {as ct1} 1630 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 350 0 0 {name=ME5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 320 0 1 {name=l95 lab=n5}
C {lab_pin.sym} 1580 350 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1620 380 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1620 350 0 1 {name=l98 lab=vss}
T {twin of me1, off} 1660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CD2 model=cap_cmim w=3.3u l=2.05u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l101 lab=n2}
C {lab_pin.sym} 400 630 0 0 {name=l102 lab=vss}
T {stands for the bail_buf input (30f in series with its self-biased stage, 6u/3u since it follows 1.8 GHz; 3.3 x 2.05 um, since 2.05 um square left the stage on either side of out 5 % slower), matched by equal stage delays} 430 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CD3 model=cap_cmim w=3.3u l=2.05u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l103 lab=n3}
C {lab_pin.sym} 800 630 0 0 {name=l104 lab=vss}
T {as cd2} 830 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CD4 model=cap_cmim w=3.3u l=2.05u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l105 lab=n4}
C {lab_pin.sym} 1200 630 0 0 {name=l106 lab=vss}
T {as cd2} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CD5 model=cap_cmim w=3.3u l=2.05u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l107 lab=n5}
C {lab_pin.sym} 1600 630 0 0 {name=l108 lab=vss}
T {as cd2} 1630 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -500 0 0 {name=RB w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -530 0 0 {name=l109 lab=rail}
C {lab_pin.sym} 2200 -470 0 0 {name=l110 lab=vss}
T {9.8k bleed takes rail/r from the ring current, which keeps f proportional to the slave current as the rail rises} 2230 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -250 0 0 {name=CR model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -280 0 0 {name=l111 lab=rail}
C {lab_pin.sym} 2200 -220 0 0 {name=l112 lab=vss}
T {1p holds the rail against edge ripple and vdd coupling} 2230 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 130 0 1 {name=l115 lab=enb}
C {lab_pin.sym} 2180 100 0 0 {name=l116 lab=en}
C {lab_pin.sym} 2220 70 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2220 100 0 1 {name=l118 lab=vdd}
T {minimum, drives one gate} 2260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l119 lab=enb}
C {lab_pin.sym} 2180 300 0 0 {name=l120 lab=en}
C {lab_pin.sym} 2220 330 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=l122 lab=vss}
T {minimum} 2260 260 0 0 0.2 0.2 {}
