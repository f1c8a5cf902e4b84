v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* mixer_bias.sch  Tail bias and common-mode references
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {start-up} -440 -400 0 0 0.4 0.4 {}
T {beta-multiplier reference} -60 -400 0 0 0.4 0.4 {}
T {output mirror} 360 -400 0 0 0.4 0.4 {}
T {replica stack} 580 -400 0 0 0.4 0.4 {}
N -460 -300 -380 -300 {}
N -380 -300 640 -300 {}
N -460 300 -380 300 {}
N -380 300 640 300 {}
N -380 -230 -380 -300 {}
N -420 -200 -440 -200 {}
N -380 -200 -320 -200 {}
N -380 190 -380 300 {}
N -420 160 -440 160 {}
N -380 160 -320 160 {}
N -380 -170 -380 -60 {}
N -380 -60 -380 130 {}
N -380 -60 -220 -60 {}
N -180 -90 -180 -120 {}
N -180 -60 -120 -60 {}
N -180 -30 -180 0 {}
N 0 -230 0 -300 {}
N 180 -230 180 -300 {}
N 0 -200 -60 -200 {}
N 180 -200 240 -200 {}
N 40 -200 140 -200 {}
N 90 -200 90 -140 {}
N 90 -140 180 -140 {}
N 0 -170 0 30 {}
N 180 -170 180 30 {}
N 40 60 140 60 {}
N 0 0 90 0 {}
N 90 0 90 60 {}
N 0 60 -60 60 {}
N 180 60 240 60 {}
N 0 90 0 300 {}
N 180 90 180 150 {}
N 180 210 180 300 {}
N 420 -230 420 -300 {}
N 380 -200 360 -200 {}
N 420 -200 480 -200 {}
N 420 -170 420 30 {}
N 640 -230 640 -300 {}
N 640 -170 640 -110 {}
N 600 -80 600 -140 {}
N 600 -140 640 -140 {}
N 640 -140 840 -140 {}
N 640 -80 660 -80 {}
N 640 -50 640 70 {}
N 640 0 840 0 {}
N 420 -20 560 -20 {}
N 560 -20 560 100 {}
N 560 100 600 100 {}
N 640 100 700 100 {}
N 640 130 640 300 {}
C {iopin.sym} -460 -300 2 0 {name=p1 lab=vcc}
C {iopin.sym} -460 300 2 0 {name=p2 lab=gnd}
C {opin.sym} 840 -240 0 0 {name=p3 lab=vbn}
C {opin.sym} 840 -140 0 0 {name=p4 lab=locm}
C {opin.sym} 840 0 0 0 {name=p5 lab=rfcm}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -200 0 0 {name=MPU w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 160 0 0 {name=MSN w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -60 0 0 {name=MSU w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -200 0 0 {name=l6 lab=gnd}
C {lab_pin.sym} -320 -200 2 0 {name=l7 lab=vcc}
C {lab_pin.sym} -440 160 0 0 {name=l8 lab=n1}
C {lab_pin.sym} -320 160 2 0 {name=l9 lab=gnd}
C {lab_wire.sym} -300 -60 0 0 {name=l10 lab=x}
C {lab_pin.sym} -180 -120 1 0 {name=l11 lab=p1}
C {lab_pin.sym} -120 -60 2 0 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -200 0 1 {name=M3 w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -200 0 0 {name=M4 w=16u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 60 0 1 {name=M1 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 60 0 0 {name=M2 w=32u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 180 180 0 0 {name=RS w=1u l=32u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {lab_pin.sym} -60 -200 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 240 -200 2 0 {name=l14 lab=vcc}
C {lab_wire.sym} 130 -140 0 0 {name=l15 lab=p1}
C {lab_wire.sym} 45 0 0 0 {name=l16 lab=n1}
C {lab_pin.sym} -60 60 0 0 {name=l17 lab=gnd}
C {lab_pin.sym} 240 60 2 0 {name=l18 lab=gnd}
C {lab_pin.sym} 180 120 2 0 {name=l19 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M5 w=96u l=4u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -200 0 0 {name=l20 lab=p1}
C {lab_pin.sym} 480 -200 2 0 {name=l21 lab=vcc}
C {sg13g2_pr/rppd.sym} 640 -200 0 0 {name=RLO w=6u l=22u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 620 -80 0 0 {name=QD Nx=4 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=MNR w=200u l=2u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -80 2 0 {name=l23 lab=gnd}
C {lab_wire.sym} 490 -20 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 700 100 2 0 {name=l25 lab=gnd}
C {sg13g2_pr/rppd.sym} -180 30 0 0 {name=RSU w=1u l=20u b=0 m=1 body=gnd model=rppd spiceprefix=X}
C {lab_wire.sym} -180 -15 0 0 {name=l26 lab=su}
C {lab_pin.sym} -180 60 3 0 {name=l27 lab=n1}
