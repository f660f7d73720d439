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
C {ipin.sym} -400 120 0 0 {name=p4 lab=in}
C {opin.sym} -400 160 0 0 {name=p5 lab=clk}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CC model=cap_cmim w=4.47u l=4.47u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=g}
T {blocks the rail-level dc of the ring node, so duty stays near 50% at every corner} 30 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RF w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=o1}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=g}
T {about 100k, biases g at the trip point, slow against 1 ns} 430 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -300 0 0 {name=CWG model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l5 lab=g}
C {lab_pin.sym} 600 -270 0 0 {name=l6 lab=vss}
T {about 10u of wire} 630 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=o1}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=g}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vdd}
T {l 0.2u holds the class-a current near 20u and still slews at 1.5 ghz ss cold} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l11 lab=o1}
C {lab_pin.sym} -20 250 0 0 {name=l12 lab=g}
C {lab_pin.sym} 20 280 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=vss}
T {as the p} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l15 lab=o1}
C {lab_pin.sym} 200 530 0 0 {name=l16 lab=vss}
T {about 10u of wire} 230 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=o2}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=o1}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
T {p-heavy, so clk rests high when the ring stops} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l21 lab=o2}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=vss}
T {restores the edge} 460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l25 lab=o2}
C {lab_pin.sym} 600 530 0 0 {name=l26 lab=vss}
T {about 10u of wire} 630 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=o3}
C {lab_pin.sym} 780 0 0 0 {name=l28 lab=o2}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l30 lab=vdd}
T {taper x2} 860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l31 lab=o3}
C {lab_pin.sym} 780 250 0 0 {name=l32 lab=o2}
C {lab_pin.sym} 820 280 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l34 lab=vss}
T {taper x2} 860 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l35 lab=o3}
C {lab_pin.sym} 1000 530 0 0 {name=l36 lab=vss}
T {about 10u of wire} 1030 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l37 lab=clk}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=o3}
C {lab_pin.sym} 1220 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=vdd}
T {taper x3 into 20f} 1260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=clk}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=o3}
C {lab_pin.sym} 1220 280 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=vss}
T {taper x3 into 20f} 1260 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 500 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 1400 530 0 0 {name=l46 lab=vss}
T {about 10u of wire} 1430 460 0 0 0.2 0.2 {}
