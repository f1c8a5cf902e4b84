v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* mixer_core.sch  Gilbert-cell core with shunt-feedback load
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {bias and common-mode feeds} -360 -400 0 0 0.4 0.4 {}
T {switching quad} 300 -400 0 0 0.4 0.4 {}
T {shunt-feedback load} 940 -400 0 0 0.4 0.4 {}
T {transconductor} 380 560 0 0 0.4 0.4 {}
N -300 320 -300 300 {}
N -300 480 -300 500 {}
N -220 370 -180 370 {}
N -220 400 -180 400 {}
N -220 430 -180 430 {}
N -300 -130 -300 -150 {}
N -200 -130 -200 -150 {}
N -300 110 -300 90 {}
N -200 110 -200 90 {}
N -300 -70 -300 -40 {}
N -300 -40 -200 -40 {}
N -200 -40 -200 -70 {}
N -300 170 -300 200 {}
N -300 200 -200 200 {}
N -200 200 -200 170 {}
N 180 200 120 200 {}
N 720 200 780 200 {}
N 220 200 240 200 {}
N 680 200 660 200 {}
N 220 230 220 390 {}
N 680 230 680 390 {}
N 220 260 340 260 {}
N 560 260 680 260 {}
N 280 320 280 350 {}
N 280 350 420 350 {}
N 340 320 340 350 {}
N 480 350 620 350 {}
N 620 350 620 320 {}
N 560 320 560 350 {}
N 180 420 160 420 {}
N 720 420 740 420 {}
N 220 420 280 420 {}
N 680 420 620 420 {}
N 220 450 220 520 {}
N 680 450 680 520 {}
N 100 0 80 0 {}
N 820 0 840 0 {}
N 360 0 560 0 {}
N 140 0 160 0 {}
N 320 0 300 0 {}
N 600 0 620 0 {}
N 780 0 760 0 {}
N 140 30 140 80 {}
N 140 80 320 80 {}
N 320 80 320 30 {}
N 600 30 600 80 {}
N 600 80 780 80 {}
N 780 80 780 30 {}
N 220 80 220 170 {}
N 680 80 680 170 {}
N 140 -30 140 -120 {}
N 140 -120 600 -120 {}
N 600 -120 600 -30 {}
N 320 -30 320 -80 {}
N 320 -80 780 -80 {}
N 780 -80 780 -30 {}
N 140 -230 140 -300 {}
N 780 -230 780 -300 {}
N 140 -170 140 -120 {}
N 780 -170 780 -80 {}
N 1020 -40 1040 -40 {}
N 1220 -40 1200 -40 {}
N 1020 -10 1020 40 {}
N 1020 40 1220 40 {}
N 1220 40 1220 -10 {}
N 1120 40 1120 90 {}
N 1080 120 1060 120 {}
N 1120 120 1180 120 {}
N 1120 150 1120 520 {}
N 1020 -230 1020 -300 {}
N 1220 -230 1220 -300 {}
N 1020 -170 1020 -70 {}
N 1220 -170 1220 -70 {}
N 940 -140 1020 -140 {}
N 1220 -140 1300 -140 {}
N 1300 -140 1400 -140 {}
N 940 -80 940 -40 {}
N 1300 -80 1300 -40 {}
N 900 -40 980 -40 {}
N 1260 -40 1340 -40 {}
N 100 -300 140 -300 {}
N 140 -300 1220 -300 {}
N 220 520 1120 520 {}
C {iopin.sym} -560 -300 2 0 {name=p1 lab=vcc}
C {iopin.sym} -560 -260 2 0 {name=p2 lab=gnd}
C {ipin.sym} -560 -220 0 0 {name=p3 lab=rfp}
C {ipin.sym} -560 -180 0 0 {name=p4 lab=rfn}
C {ipin.sym} -560 -140 0 0 {name=p5 lab=lop}
C {ipin.sym} -560 -100 0 0 {name=p6 lab=lon}
C {opin.sym} 1400 -240 0 0 {name=p7 lab=ifp}
C {opin.sym} 1400 -140 0 0 {name=p8 lab=ifn}
C {mixer_bias.sym} -300 400 0 0 {name=XB}
C {lab_pin.sym} -300 300 1 0 {name=l9 lab=vcc}
C {lab_pin.sym} -300 500 3 0 {name=l10 lab=gnd}
C {lab_pin.sym} -180 370 2 0 {name=l11 lab=vbn}
C {lab_pin.sym} -180 400 2 0 {name=l12 lab=locm}
C {lab_pin.sym} -180 430 2 0 {name=l13 lab=rfcm}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=RB1 w=1u l=8u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 -100 0 0 {name=RB2 w=1u l=8u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 140 0 0 {name=RB3 w=1u l=8u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 140 0 0 {name=RB4 w=1u l=8u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {lab_pin.sym} -300 -150 1 0 {name=l14 lab=lop}
C {lab_pin.sym} -200 -150 1 0 {name=l15 lab=lon}
C {lab_pin.sym} -300 90 1 0 {name=l16 lab=rfp}
C {lab_pin.sym} -200 90 1 0 {name=l17 lab=rfn}
C {lab_wire.sym} -250 -40 0 0 {name=l18 lab=locm}
C {lab_wire.sym} -250 200 0 0 {name=l19 lab=rfcm}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q1 Nx=4 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 700 200 0 1 {name=Q2 Nx=4 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 420 0 0 {name=MT1 w=400u l=2u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 420 0 1 {name=MT2 w=400u l=2u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 280 290 0 0 {name=RE1 w=4u l=16u b=0 m=1 body=gnd model=rsil spiceprefix=X}
C {sg13g2_pr/rsil.sym} 620 290 0 0 {name=RE2 w=4u l=16u b=0 m=1 body=gnd model=rsil spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 290 0 0 {name=CE1 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 290 0 0 {name=CE2 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 450 350 3 0 {name=CB w=57.7u l=57.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=rfp}
C {lab_pin.sym} 780 200 2 0 {name=l21 lab=rfn}
C {lab_pin.sym} 240 200 2 0 {name=l22 lab=gnd}
C {lab_pin.sym} 660 200 0 0 {name=l23 lab=gnd}
C {lab_wire.sym} 250 260 0 0 {name=l24 lab=e1}
C {lab_wire.sym} 650 260 0 0 {name=l25 lab=e2}
C {lab_wire.sym} 390 350 0 0 {name=l26 lab=d1}
C {lab_wire.sym} 520 350 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 160 420 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 740 420 2 0 {name=l29 lab=vbn}
C {lab_pin.sym} 280 420 2 0 {name=l30 lab=gnd}
C {lab_pin.sym} 620 420 0 0 {name=l31 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q3 Nx=2 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 340 0 0 1 {name=Q4 Nx=2 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 580 0 0 0 {name=Q5 Nx=2 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 800 0 0 1 {name=Q6 Nx=2 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l32 lab=lop}
C {lab_pin.sym} 840 0 2 0 {name=l33 lab=lop}
C {lab_wire.sym} 460 0 0 0 {name=l34 lab=lon}
C {lab_pin.sym} 160 0 2 0 {name=l35 lab=gnd}
C {lab_pin.sym} 300 0 0 0 {name=l36 lab=gnd}
C {lab_pin.sym} 620 0 2 0 {name=l37 lab=gnd}
C {lab_pin.sym} 760 0 0 0 {name=l38 lab=gnd}
C {lab_wire.sym} 180 80 0 0 {name=l39 lab=c1}
C {lab_wire.sym} 640 80 0 0 {name=l40 lab=c2}
C {sg13g2_pr/rppd.sym} 140 -200 0 0 {name=RL1 w=6u l=6.0u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 780 -200 0 0 {name=RL2 w=6u l=6.0u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {lab_wire.sym} 370 -120 0 0 {name=l41 lab=outp}
C {lab_wire.sym} 700 -80 0 0 {name=l42 lab=outn}
C {sg13g2_pr/npn13G2.sym} 1000 -40 0 0 {name=Q7 Nx=2 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1240 -40 0 1 {name=Q8 Nx=2 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 120 0 0 {name=MT3 w=800u l=2u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 -200 0 0 {name=RC1 w=6u l=6.0u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1220 -200 0 0 {name=RC2 w=6u l=6.0u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 940 -110 0 0 {name=RF1 w=6u l=22.8u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 -110 0 0 {name=RF2 w=6u l=22.8u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {lab_pin.sym} 1040 -40 2 0 {name=l43 lab=gnd}
C {lab_pin.sym} 1200 -40 0 0 {name=l44 lab=gnd}
C {lab_wire.sym} 1060 40 0 0 {name=l45 lab=et}
C {lab_pin.sym} 1060 120 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1180 120 2 0 {name=l47 lab=gnd}
C {lab_wire.sym} 980 -140 0 0 {name=l48 lab=ifp}
C {lab_pin.sym} 900 -40 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 1340 -40 2 0 {name=l50 lab=outn}
C {lab_pin.sym} 100 -300 0 0 {name=l51 lab=vcc}
C {lab_pin.sym} 220 520 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 460 0 0 {name=MNB w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 430 2 0 {name=l53 lab=vbn}
C {lab_pin.sym} 430 460 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 470 460 2 0 {name=l55 lab=gnd}
C {lab_pin.sym} 470 490 2 0 {name=l56 lab=gnd}
