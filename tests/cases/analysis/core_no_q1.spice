* build/spice/mixer_core.spice as make schematic writes it, with XQ1 and the xschem path comments removed
.subckt mixer_core vcc gnd rfp rfn lop lon ifp ifn
*.PININFO vcc:B gnd:B rfp:I rfn:I lop:I lon:I ifp:O ifn:O
XB vcc gnd vbn locm rfcm mixer_bias
XRB1 lop locm gnd rppd w=1u l=8u m=1 b=0
XRB2 lon locm gnd rppd w=1u l=8u m=1 b=0
XRB3 rfp rfcm gnd rppd w=1u l=8u m=1 b=0
XRB4 rfn rfcm gnd rppd w=1u l=8u m=1 b=0
XQ2 c2 rfn e2 gnd npn13G2 Nx=4
XMT1 e1 vbn gnd gnd sg13_hv_nmos w=800u l=2u ng=40 m=1
XMT2 e2 vbn gnd gnd sg13_hv_nmos w=800u l=2u ng=40 m=1
XRE1 e1 d1 gnd rsil w=4u l=16u m=1 b=0
XRE2 e2 d2 gnd rsil w=4u l=16u m=1 b=0
XCE1 e1 d1 cap_cmim w=18u l=18u m=1
XCE2 e2 d2 cap_cmim w=18u l=18u m=1
XCB d1 d2 cap_cmim w=57.7u l=57.7u m=1
XQ3 outp lop c1 gnd npn13G2 Nx=2
XQ4 outn lon c1 gnd npn13G2 Nx=2
XQ5 outp lon c2 gnd npn13G2 Nx=2
XQ6 outn lop c2 gnd npn13G2 Nx=2
XRL1 vcc outp gnd rppd w=6u l=6.0u m=1 b=0
XRL2 vcc outn gnd rppd w=6u l=6.0u m=1 b=0
XQ7 ifp outp et gnd npn13G2 Nx=2
XQ8 ifn outn et gnd npn13G2 Nx=2
XMT3 et vbn gnd gnd sg13_hv_nmos w=1600u l=2u ng=40 m=1
XRC1 vcc ifp gnd rppd w=6u l=6.0u m=1 b=0
XRC2 vcc ifn gnd rppd w=6u l=6.0u m=1 b=0
XRF1 ifp outp gnd rppd w=6u l=22.8u m=1 b=0
XRF2 ifn outn gnd rppd w=6u l=22.8u m=1 b=0
.ends

* expanding   symbol:  mixer_bias.sym # of pins=5
.subckt mixer_bias vcc gnd vbn locm rfcm
*.PININFO vcc:B gnd:B vbn:O locm:O rfcm:O
XMPU x gnd vcc vcc sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMSN x n1 gnd gnd sg13_hv_nmos w=4u l=1u ng=1 m=1
XMSU p1 x n1 gnd sg13_hv_nmos w=1u l=1u ng=1 m=1
XM3 n1 p1 vcc vcc sg13_hv_pmos w=16u l=4u ng=1 m=1
XM4 p1 p1 vcc vcc sg13_hv_pmos w=16u l=4u ng=1 m=1
XM1 n1 n1 gnd gnd sg13_hv_nmos w=8u l=4u ng=1 m=1
XM2 p1 n1 s1 gnd sg13_hv_nmos w=32u l=4u ng=4 m=1
XRS s1 gnd gnd rppd w=1u l=32u m=1 b=0
XM5 vbn p1 vcc vcc sg13_hv_pmos w=96u l=4u ng=6 m=1
XMNB vbn vbn gnd gnd sg13_hv_nmos w=80u l=2u ng=4 m=1
XRLO vcc locm gnd rppd w=6u l=22u m=1 b=0
XQD locm locm rfcm gnd npn13G2 Nx=4
XMNR rfcm vbn gnd gnd sg13_hv_nmos w=400u l=2u ng=20 m=1
.ends

