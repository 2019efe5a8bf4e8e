v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=20u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VRAW}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VRAW}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP2 l=20u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=B}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=VRAW}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VRAW}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP3 l=20u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=VREF}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VRAW}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VRAW}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M7 l=10u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M6 l=10u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 lab=C}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=C}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 260 160 0 0 {name=R1 w=0.5e-6 l=5361.56u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 130 0 0 {name=l21 lab=B}
C {lab_pin.sym} 260 190 0 0 {name=l22 lab=C}
C {sg13g2_pr/rppd.sym} 80 200 0 0 {name=R2A w=0.5e-6 l=17803.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 170 0 0 {name=l23 lab=A}
C {lab_pin.sym} 80 230 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 340 200 0 0 {name=R2B w=0.5e-6 l=17803.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 170 0 0 {name=l25 lab=B}
C {lab_pin.sym} 340 230 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=R3 w=0.5e-6 l=13141.56u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 480 230 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MIA l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l29 lab=PG}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=A}
C {lab_pin.sym} 720 230 0 1 {name=l31 lab=T}
C {lab_pin.sym} 720 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MIB l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=F}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=B}
C {lab_pin.sym} 920 230 0 1 {name=l35 lab=T}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPF l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l37 lab=F}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=F}
C {lab_pin.sym} 920 -30 0 1 {name=l39 lab=VRAW}
C {lab_pin.sym} 920 0 0 1 {name=l40 lab=VRAW}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPG l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l41 lab=PG}
C {lab_pin.sym} 680 0 0 0 {name=l42 lab=F}
C {lab_pin.sym} 720 -30 0 1 {name=l43 lab=VRAW}
C {lab_pin.sym} 720 0 0 1 {name=l44 lab=VRAW}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 350 0 0 {name=MT l=10u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l45 lab=T}
C {lab_pin.sym} 780 350 0 0 {name=l46 lab=A}
C {lab_pin.sym} 820 380 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 820 350 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MS l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=A}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=Z}
C {lab_pin.sym} 1220 -30 0 1 {name=l51 lab=VRAW}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=VRAW}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPZ l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l53 lab=W}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=W}
C {lab_pin.sym} 1420 -30 0 1 {name=l55 lab=VRAW}
C {lab_pin.sym} 1420 0 0 1 {name=l56 lab=VRAW}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPZ2 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l57 lab=Z}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=W}
C {lab_pin.sym} 1620 -30 0 1 {name=l59 lab=VRAW}
C {lab_pin.sym} 1620 0 0 1 {name=l60 lab=VRAW}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MZ l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=W}
C {lab_pin.sym} 1380 200 0 0 {name=l62 lab=A}
C {lab_pin.sym} 1420 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MPD l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l65 lab=Z}
C {lab_pin.sym} 1580 200 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1620 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=CZ model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l69 lab=Z}
C {lab_pin.sym} 1700 230 0 0 {name=l70 lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VRAW}
C {opin.sym} -200 -70 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=VSS}
