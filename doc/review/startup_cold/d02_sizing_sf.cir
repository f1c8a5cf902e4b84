* sizing of the sense device of a ratioed start-up, mos_sf
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_typ
Vdd vdd 0 3.3

XM10 n10 n10 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM20 p10 n10 s0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XR0 s0 0 0 rppd w=1u l=40u b=0 m=1
XM30 n10 p10 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM40 p10 p10 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM50 o0 p10 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Vo0 o0 on0 0
XM60 on0 on0 0 0 sg13_hv_nmos w=4u l=2u ng=1
XMpu0 x0 0 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMsn0 x0 n10 0 0 sg13_hv_nmos w=0.5u l=1u ng=1
Vsu0 p10 psu0 0
XMsu0 psu0 x0 n10 0 sg13_hv_nmos w=1u l=1u ng=1

XM11 n11 n11 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM21 p11 n11 s1 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XR1 s1 0 0 rppd w=1u l=40u b=0 m=1
XM31 n11 p11 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM41 p11 p11 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM51 o1 p11 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Vo1 o1 on1 0
XM61 on1 on1 0 0 sg13_hv_nmos w=4u l=2u ng=1
XMpu1 x1 0 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMsn1 x1 n11 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
Vsu1 p11 psu1 0
XMsu1 psu1 x1 n11 0 sg13_hv_nmos w=1u l=1u ng=1

XM12 n12 n12 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM22 p12 n12 s2 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XR2 s2 0 0 rppd w=1u l=40u b=0 m=1
XM32 n12 p12 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM42 p12 p12 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM52 o2 p12 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Vo2 o2 on2 0
XM62 on2 on2 0 0 sg13_hv_nmos w=4u l=2u ng=1
XMpu2 x2 0 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMsn2 x2 n12 0 0 sg13_hv_nmos w=0.5u l=3u ng=1
Vsu2 p12 psu2 0
XMsu2 psu2 x2 n12 0 sg13_hv_nmos w=1u l=1u ng=1

XM13 n13 n13 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM23 p13 n13 s3 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XR3 s3 0 0 rppd w=1u l=40u b=0 m=1
XM33 n13 p13 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM43 p13 p13 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM53 o3 p13 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Vo3 o3 on3 0
XM63 on3 on3 0 0 sg13_hv_nmos w=4u l=2u ng=1
XMpu3 x3 0 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMsn3 x3 n13 0 0 sg13_hv_nmos w=0.5u l=5u ng=1
Vsu3 p13 psu3 0
XMsu3 psu3 x3 n13 0 sg13_hv_nmos w=1u l=1u ng=1

XM14 n14 n14 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM24 p14 n14 s4 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XR4 s4 0 0 rppd w=1u l=40u b=0 m=1
XM34 n14 p14 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM44 p14 p14 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM54 o4 p14 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Vo4 o4 on4 0
XM64 on4 on4 0 0 sg13_hv_nmos w=4u l=2u ng=1
XMpu4 x4 0 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMsn4 x4 n14 0 0 sg13_hv_nmos w=0.5u l=8u ng=1
Vsu4 p14 psu4 0
XMsu4 psu4 x4 n14 0 sg13_hv_nmos w=1u l=1u ng=1
.nodeset v(n10)=0.9 v(p10)=2.2 v(n11)=0.9 v(p11)=2.2 v(n12)=0.9 v(p12)=2.2 v(n13)=0.9 v(p13)=2.2 v(n14)=0.9 v(p14)=2.2
.control
set temp=-40
alter vdd dc=2.97
op
echo T=-40 V=2.97 l1u: $&i(vsu0) / $&i(vo0) l2u: $&i(vsu1) / $&i(vo1) l3u: $&i(vsu2) / $&i(vo2) l5u: $&i(vsu3) / $&i(vo3) l8u: $&i(vsu4) / $&i(vo4)
set temp=-40
alter vdd dc=3.3
op
echo T=-40 V=3.3 l1u: $&i(vsu0) / $&i(vo0) l2u: $&i(vsu1) / $&i(vo1) l3u: $&i(vsu2) / $&i(vo2) l5u: $&i(vsu3) / $&i(vo3) l8u: $&i(vsu4) / $&i(vo4)
set temp=-40
alter vdd dc=3.63
op
echo T=-40 V=3.63 l1u: $&i(vsu0) / $&i(vo0) l2u: $&i(vsu1) / $&i(vo1) l3u: $&i(vsu2) / $&i(vo2) l5u: $&i(vsu3) / $&i(vo3) l8u: $&i(vsu4) / $&i(vo4)
set temp=27
alter vdd dc=2.97
op
echo T=27 V=2.97 l1u: $&i(vsu0) / $&i(vo0) l2u: $&i(vsu1) / $&i(vo1) l3u: $&i(vsu2) / $&i(vo2) l5u: $&i(vsu3) / $&i(vo3) l8u: $&i(vsu4) / $&i(vo4)
set temp=27
alter vdd dc=3.3
op
echo T=27 V=3.3 l1u: $&i(vsu0) / $&i(vo0) l2u: $&i(vsu1) / $&i(vo1) l3u: $&i(vsu2) / $&i(vo2) l5u: $&i(vsu3) / $&i(vo3) l8u: $&i(vsu4) / $&i(vo4)
set temp=27
alter vdd dc=3.63
op
echo T=27 V=3.63 l1u: $&i(vsu0) / $&i(vo0) l2u: $&i(vsu1) / $&i(vo1) l3u: $&i(vsu2) / $&i(vo2) l5u: $&i(vsu3) / $&i(vo3) l8u: $&i(vsu4) / $&i(vo4)
set temp=125
alter vdd dc=2.97
op
echo T=125 V=2.97 l1u: $&i(vsu0) / $&i(vo0) l2u: $&i(vsu1) / $&i(vo1) l3u: $&i(vsu2) / $&i(vo2) l5u: $&i(vsu3) / $&i(vo3) l8u: $&i(vsu4) / $&i(vo4)
set temp=125
alter vdd dc=3.3
op
echo T=125 V=3.3 l1u: $&i(vsu0) / $&i(vo0) l2u: $&i(vsu1) / $&i(vo1) l3u: $&i(vsu2) / $&i(vo2) l5u: $&i(vsu3) / $&i(vo3) l8u: $&i(vsu4) / $&i(vo4)
set temp=125
alter vdd dc=3.63
op
echo T=125 V=3.63 l1u: $&i(vsu0) / $&i(vo0) l2u: $&i(vsu1) / $&i(vo1) l3u: $&i(vsu2) / $&i(vo2) l5u: $&i(vsu3) / $&i(vo3) l8u: $&i(vsu4) / $&i(vo4)
.endc
.end
