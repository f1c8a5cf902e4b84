* d03: start-up turn-off vs sense length, mos_sf res_typ, 3.63 V
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_typ
Vdd vdd 0 3.63

XM10 n10 n10 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM20 p10 n10 s0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XR0 s0 0 0 rppd w=1u l=40u b=0 m=1
XM30 n10 p10 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM40 p10 p10 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
XM50 o0 p10 vdd vdd sg13_hv_pmos w=8u l=2u ng=1
Vo0 o0 on0 0
XM60 on0 on0 0 0 sg13_hv_nmos w=4u l=2u ng=1
XMpu0 x0 0 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMsn0 x0 n10 0 0 sg13_hv_nmos w=0.5u l=1.2u ng=1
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
XMsn1 x1 n11 0 0 sg13_hv_nmos w=0.5u l=1.4u ng=1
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
XMsn2 x2 n12 0 0 sg13_hv_nmos w=0.5u l=1.6u ng=1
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
XMsn3 x3 n13 0 0 sg13_hv_nmos w=0.5u l=1.8u ng=1
Vsu3 p13 psu3 0
XMsu3 psu3 x3 n13 0 sg13_hv_nmos w=1u l=1u ng=1
.nodeset v(n10)=0.9 v(p10)=2.2 v(n11)=0.9 v(p11)=2.2 v(n12)=0.9 v(p12)=2.2 v(n13)=0.9 v(p13)=2.2
.control
set temp=-40
op
echo sf T=-40 l1.2u: $&i(vsu0) / $&i(vo0) l1.4u: $&i(vsu1) / $&i(vo1) l1.6u: $&i(vsu2) / $&i(vo2) l1.8u: $&i(vsu3) / $&i(vo3)
set temp=27
op
echo sf T=27 l1.2u: $&i(vsu0) / $&i(vo0) l1.4u: $&i(vsu1) / $&i(vo1) l1.6u: $&i(vsu2) / $&i(vo2) l1.8u: $&i(vsu3) / $&i(vo3)
.endc
.end
