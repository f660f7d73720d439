v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vsub}
C {ipin.sym} -400 -300 0 0 {name=p4 lab=en}
C {opin.sym} -400 -260 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 -230 0 0 {name=p6 lab=nbias}
T {beta multiplier} 0 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mdiode1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} 20 -570 0 1 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {pbias diode, three copies of the 1u/1u amplifier tail at 30 ua; small units keep the loop fast} 200 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=Mdiode2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -450 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 20 -420 0 1 {name=l6 lab=pbias}
C {lab_pin.sym} 20 -480 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -450 0 1 {name=l8 lab=vdd}
T {as mdiode1} 200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mdiode3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 20 -270 0 1 {name=l10 lab=pbias}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
T {as mdiode1} 200 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -90 0 0 {name=Rdegen w=0.5e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -120 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 -60 0 0 {name=l14 lab=degen}
T {about 17 kohm, iu = 10 ua at tt} 200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 90 0 0 {name=Mdegen l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 90 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=nbias}
C {lab_pin.sym} 20 60 0 1 {name=l17 lab=degen}
C {lab_pin.sym} 20 90 0 1 {name=l18 lab=vdd}
T {w/l four times a diode unit, half its overdrive} 200 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Msink1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=pbias}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=vss}
T {copies of mndiode, 3:1 into the pbias diode} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=Msink2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 20 420 0 1 {name=l24 lab=pbias}
C {lab_pin.sym} 20 480 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l26 lab=vss}
T {as msink1} 200 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Msink3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 20 570 0 1 {name=l28 lab=pbias}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l30 lab=vss}
T {as msink1} 200 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Mndiode l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 20 720 0 1 {name=l32 lab=nbias}
C {lab_pin.sym} 20 780 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l34 lab=vss}
T {nbias diode, the 0.5u/1u amplifier tail at iu} 200 740 0 0 0.2 0.2 {}
T {enable} 1200 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=Minvp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l35 lab=en}
C {lab_pin.sym} 1220 -570 0 1 {name=l36 lab=disable}
C {lab_pin.sym} 1220 -630 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 -600 0 1 {name=l38 lab=vdd}
T {en inverter, small} 1400 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -450 0 0 {name=Minvn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -450 0 0 {name=l39 lab=en}
C {lab_pin.sym} 1220 -480 0 1 {name=l40 lab=disable}
C {lab_pin.sym} 1220 -420 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 -450 0 1 {name=l42 lab=vss}
T {en inverter, minimum size} 1400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -270 0 0 {name=Mpoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -270 0 0 {name=l43 lab=en}
C {lab_pin.sym} 1220 -240 0 1 {name=l44 lab=pbias}
C {lab_pin.sym} 1220 -300 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 -270 0 1 {name=l46 lab=vdd}
T {pbias to vdd while en is low, small to keep pbias light} 1400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -90 0 0 {name=Mnoff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -90 0 0 {name=l47 lab=disable}
C {lab_pin.sym} 1220 -120 0 1 {name=l48 lab=nbias}
C {lab_pin.sym} 1220 -60 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1220 -90 0 1 {name=l50 lab=vss}
T {nbias to vss while en is low, small to keep nbias light} 1400 -100 0 0 0.2 0.2 {}
T {start-up} 1200 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 210 0 0 {name=Mpullup l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 210 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1220 240 0 1 {name=l52 lab=start}
C {lab_pin.sym} 1220 180 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1220 210 0 1 {name=l54 lab=vdd}
T {weak, about 0.1 ua once running} 1400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 390 0 0 {name=Msense l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 390 0 0 {name=l55 lab=nbias}
C {lab_pin.sym} 1220 360 0 1 {name=l56 lab=start}
C {lab_pin.sym} 1220 420 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1220 390 0 1 {name=l58 lab=vss}
T {trips at 0.2 to 0.4 v of nbias, settled nbias is 0.55 v or more} 1400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 570 0 0 {name=Mkickp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 0 {name=l59 lab=start}
C {lab_pin.sym} 1220 540 0 1 {name=l60 lab=pbias}
C {lab_pin.sym} 1220 600 0 1 {name=l61 lab=kickp}
C {lab_pin.sym} 1220 570 0 1 {name=l62 lab=vss}
T {pulls pbias past its settled value, so the current settles from above} 1400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=Mkickpen l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 720 0 0 {name=l63 lab=en}
C {lab_pin.sym} 1220 690 0 1 {name=l64 lab=kickp}
C {lab_pin.sym} 1220 750 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1220 720 0 1 {name=l66 lab=vss}
T {en switch, as mkickp} 1400 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mkickn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l67 lab=start}
C {lab_pin.sym} 1220 870 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1220 930 0 1 {name=l69 lab=kickn}
C {lab_pin.sym} 1220 900 0 1 {name=l70 lab=vss}
T {follower, lifts nbias past the trip within a few ns} 1400 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1050 0 0 {name=Mkicknen l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1050 0 0 {name=l71 lab=en}
C {lab_pin.sym} 1220 1020 0 1 {name=l72 lab=kickn}
C {lab_pin.sym} 1220 1080 0 1 {name=l73 lab=nbias}
C {lab_pin.sym} 1220 1050 0 1 {name=l74 lab=vss}
T {en switch, as mkickn} 1400 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Mstartset l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l87 lab=en}
C {lab_pin.sym} 1220 1230 0 1 {name=l88 lab=start}
C {lab_pin.sym} 1220 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l90 lab=vdd}
T {start to vdd while en is low, so every enable kicks the reference as the first does} 1400 1190 0 0 0.2 0.2 {}
