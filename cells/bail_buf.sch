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
C {ipin.sym} -400 160 0 0 {name=p5 lab=in}
C {opin.sym} -400 200 0 0 {name=p6 lab=clk}
C {opin.sym} -400 240 0 0 {name=p7 lab=run}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CC model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=g}
T {blocks the rail-level dc of the ring node, so duty stays near 50% at every corner} 30 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RF w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=f}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=g}
T {about 100k, biases g at the trip point, slow against 1 ns} 430 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=o1}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=g}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vdd}
T {drives the drawn o1 (13f of wire) at 1.8 ghz ss cold, about 120u class-a at tt} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l11 lab=o1}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l13 lab=g}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=vss}
T {as the p} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=o2}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=o1}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
T {p-heavy for equal edges at o2, wide enough for the drawn o2 and latch at 1.8 ghz} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l21 lab=o2}
C {lab_pin.sym} 420 280 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 380 250 0 0 {name=l23 lab=o1}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=vss}
T {restores the edge} 460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=o3}
C {lab_pin.sym} 820 -30 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=o2}
C {lab_pin.sym} 820 0 0 1 {name=l30 lab=vdd}
T {taper x2} 860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l31 lab=o3}
C {lab_pin.sym} 820 280 0 1 {name=l32 lab=n3}
C {lab_pin.sym} 780 250 0 0 {name=l33 lab=o2}
C {lab_pin.sym} 820 250 0 1 {name=l34 lab=vss}
T {taper x2, doubled for the series pair} 860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MN3E l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l35 lab=n3}
C {lab_pin.sym} 820 480 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 780 450 0 0 {name=l37 lab=run}
C {lab_pin.sym} 820 450 0 1 {name=l38 lab=vss}
T {as mn3} 860 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP3E l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=o3}
C {lab_pin.sym} 1020 -30 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l41 lab=run}
C {lab_pin.sym} 1020 0 0 1 {name=l42 lab=vdd}
T {holds o3 high, so clk low, while run is low} 1060 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l45 lab=clk}
C {lab_pin.sym} 1220 -30 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l47 lab=o3}
C {lab_pin.sym} 1220 0 0 1 {name=l48 lab=vdd}
T {taper x3 into 20f} 1260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l49 lab=clk}
C {lab_pin.sym} 1220 280 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1180 250 0 0 {name=l51 lab=o3}
C {lab_pin.sym} 1220 250 0 1 {name=l52 lab=vss}
T {taper x3 into 20f} 1260 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l55 lab=x}
C {lab_pin.sym} 1820 -30 0 1 {name=l56 lab=m}
C {lab_pin.sym} 1780 0 0 0 {name=l57 lab=o2}
C {lab_pin.sym} 1820 0 0 1 {name=l58 lab=vdd}
T {minimum, passes m only in the low phase} 1860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=MLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l59 lab=x}
C {lab_pin.sym} 1820 280 0 1 {name=l60 lab=m}
C {lab_pin.sym} 1780 250 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 1820 250 0 1 {name=l62 lab=vss}
T {minimum, as mlp} 1860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l63 lab=runb}
C {lab_pin.sym} 2220 -30 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l65 lab=x}
C {lab_pin.sym} 2220 0 0 1 {name=l66 lab=vdd}
T {minimum, balanced} 2260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=MXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l67 lab=runb}
C {lab_pin.sym} 2220 280 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2180 250 0 0 {name=l69 lab=x}
C {lab_pin.sym} 2220 250 0 1 {name=l70 lab=vss}
T {minimum} 2260 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l71 lab=run}
C {lab_pin.sym} 2620 -30 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l73 lab=runb}
C {lab_pin.sym} 2620 0 0 1 {name=l74 lab=vdd}
T {drives the ring enable and the gate, about 8f} 2660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 250 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l75 lab=run}
C {lab_pin.sym} 2620 280 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2580 250 0 0 {name=l77 lab=runb}
C {lab_pin.sym} 2620 250 0 1 {name=l78 lab=vss}
T {as mrp} 2660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l79 lab=x}
C {lab_pin.sym} 3020 -30 0 1 {name=l80 lab=run}
C {lab_pin.sym} 2980 0 0 0 {name=l81 lab=o1}
C {lab_pin.sym} 3020 0 0 1 {name=l82 lab=vdd}
T {keeper, on while o2 is high} 3060 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=MKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l83 lab=x}
C {lab_pin.sym} 3020 280 0 1 {name=l84 lab=run}
C {lab_pin.sym} 2980 250 0 0 {name=l85 lab=o2}
C {lab_pin.sym} 3020 250 0 1 {name=l86 lab=vss}
T {keeper} 3060 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MFP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=l93 lab=o1}
C {lab_pin.sym} 3420 -30 0 1 {name=l94 lab=f}
C {lab_pin.sym} 3380 0 0 0 {name=l95 lab=runb}
C {lab_pin.sym} 3420 0 0 1 {name=l96 lab=vdd}
T {minimum, cuts the self-bias path while stopped} 3460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 250 0 0 {name=MFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 220 0 1 {name=l97 lab=o1}
C {lab_pin.sym} 3420 280 0 1 {name=l98 lab=f}
C {lab_pin.sym} 3380 250 0 0 {name=l99 lab=run}
C {lab_pin.sym} 3420 250 0 1 {name=l100 lab=vss}
T {minimum, as mfp} 3460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 250 0 0 {name=MGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 220 0 1 {name=l101 lab=g}
C {lab_pin.sym} 3820 280 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 3780 250 0 0 {name=l103 lab=runb}
C {lab_pin.sym} 3820 250 0 1 {name=l104 lab=vss}
T {minimum, holds g at vss while stopped, so the first stage draws nothing} 3860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MAEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 1 {name=l105 lab=pm}
C {lab_pin.sym} 4220 -30 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 4180 0 0 0 {name=l107 lab=en}
C {lab_pin.sym} 4220 0 0 1 {name=l108 lab=vdd}
T {minimum, m has a whole high phase to fall} 4260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 250 0 0 {name=MAEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 280 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 4220 220 0 1 {name=l110 lab=mb}
C {lab_pin.sym} 4180 250 0 0 {name=l111 lab=en}
C {lab_pin.sym} 4220 250 0 1 {name=l112 lab=vss}
T {minimum, en high sets m at once} 4260 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MAMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 30 0 1 {name=l113 lab=mb}
C {lab_pin.sym} 4620 -30 0 1 {name=l114 lab=pm}
C {lab_pin.sym} 4580 0 0 0 {name=l115 lab=m}
C {lab_pin.sym} 4620 0 0 1 {name=l116 lab=vdd}
T {weak, only keeps m low} 4660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 250 0 0 {name=MAMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 280 0 1 {name=l117 lab=nm}
C {lab_pin.sym} 4620 220 0 1 {name=l118 lab=mb}
C {lab_pin.sym} 4580 250 0 0 {name=l119 lab=m}
C {lab_pin.sym} 4620 250 0 1 {name=l120 lab=vss}
T {minimum, only keeps m high} 4660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 0 0 0 {name=MAOP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 30 0 1 {name=l121 lab=mb}
C {lab_pin.sym} 5020 -30 0 1 {name=l122 lab=pm}
C {lab_pin.sym} 4980 0 0 0 {name=l123 lab=o1}
C {lab_pin.sym} 5020 0 0 1 {name=l124 lab=vdd}
T {smallest, o1 is the fast node, and a slow fall of m stays clear of the closing latch} 5060 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 250 0 0 {name=MAON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 280 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 5020 220 0 1 {name=l126 lab=nm}
C {lab_pin.sym} 4980 250 0 0 {name=l127 lab=o1}
C {lab_pin.sym} 5020 250 0 1 {name=l128 lab=vss}
T {smallest, on the fast o1 and only holds a level} 5060 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=MMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 30 0 1 {name=l129 lab=m}
C {lab_pin.sym} 5420 -30 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 5380 0 0 0 {name=l131 lab=mb}
C {lab_pin.sym} 5420 0 0 1 {name=l132 lab=vdd}
T {minimum, balanced} 5460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 250 0 0 {name=MMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 280 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 5420 220 0 1 {name=l134 lab=m}
C {lab_pin.sym} 5380 250 0 0 {name=l135 lab=mb}
C {lab_pin.sym} 5420 250 0 1 {name=l136 lab=vss}
T {minimum} 5460 210 0 0 0.2 0.2 {}
