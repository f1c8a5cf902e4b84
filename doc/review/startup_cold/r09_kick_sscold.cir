* r09: kick start-up at ss, wcs, 2.97 V, -40 C under six supply waveforms
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp -40

* copy A: bench ramp 0 to 2.97 V in 1 us
VA vddA 0 PWL(0 0 1u 2.97)
XM1A n1A n1A 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2A p1A n1A sA 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XRA sA 0 0 rppd w=1u l=40u b=0 m=1
XM3A n1A p1A vddA vddA sg13_hv_pmos w=8u l=2u ng=1
XM4A p1A p1A vddA vddA sg13_hv_pmos w=8u l=2u ng=1
XM5A oA p1A vddA vddA sg13_hv_pmos w=8u l=2u ng=1
VoA oA onA 0
XM6A onA onA 0 0 sg13_hv_nmos w=4u l=2u ng=1
* capacitive kick start-up, tau = 40 pF x 12 Mohm = 480 us
CkA vddA xA 40p
RkA xA 0 12Meg
XMsuA p1A xA n1A 0 sg13_hv_nmos w=2u l=1u ng=1

* copy B: bench ramp 0 to 2.97 V in 1 ms
VB vddB 0 PWL(0 0 1m 2.97)
XM1B n1B n1B 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2B p1B n1B sB 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XRB sB 0 0 rppd w=1u l=40u b=0 m=1
XM3B n1B p1B vddB vddB sg13_hv_pmos w=8u l=2u ng=1
XM4B p1B p1B vddB vddB sg13_hv_pmos w=8u l=2u ng=1
XM5B oB p1B vddB vddB sg13_hv_pmos w=8u l=2u ng=1
VoB oB onB 0
XM6B onB onB 0 0 sg13_hv_nmos w=4u l=2u ng=1
* capacitive kick start-up, tau = 40 pF x 12 Mohm = 480 us
CkB vddB xB 40p
RkB xB 0 12Meg
XMsuB p1B xB n1B 0 sg13_hv_nmos w=2u l=1u ng=1

* copy C: slow ramp 0 to 2.97 V in 10 ms
VC vddC 0 PWL(0 0 10m 2.97)
XM1C n1C n1C 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2C p1C n1C sC 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XRC sC 0 0 rppd w=1u l=40u b=0 m=1
XM3C n1C p1C vddC vddC sg13_hv_pmos w=8u l=2u ng=1
XM4C p1C p1C vddC vddC sg13_hv_pmos w=8u l=2u ng=1
XM5C oC p1C vddC vddC sg13_hv_pmos w=8u l=2u ng=1
VoC oC onC 0
XM6C onC onC 0 0 sg13_hv_nmos w=4u l=2u ng=1
* capacitive kick start-up, tau = 40 pF x 12 Mohm = 480 us
CkC vddC xC 40p
RkC xC 0 12Meg
XMsuC p1C xC n1C 0 sg13_hv_nmos w=2u l=1u ng=1

* copy D: ramp stops at 1.5 V for 2 ms, then 1.5 to 2.97 V in 1 ms
VD vddD 0 PWL(0 0 1u 1.5 2m 1.5 3m 2.97)
XM1D n1D n1D 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2D p1D n1D sD 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XRD sD 0 0 rppd w=1u l=40u b=0 m=1
XM3D n1D p1D vddD vddD sg13_hv_pmos w=8u l=2u ng=1
XM4D p1D p1D vddD vddD sg13_hv_pmos w=8u l=2u ng=1
XM5D oD p1D vddD vddD sg13_hv_pmos w=8u l=2u ng=1
VoD oD onD 0
XM6D onD onD 0 0 sg13_hv_nmos w=4u l=2u ng=1
* capacitive kick start-up, tau = 40 pF x 12 Mohm = 480 us
CkD vddD xD 40p
RkD xD 0 12Meg
XMsuD p1D xD n1D 0 sg13_hv_nmos w=2u l=1u ng=1

* copy E: start in 1 us, then dip to 0 V for 20 us at 3 ms, back in 1 us
VE vddE 0 PWL(0 0 1u 2.97 3m 2.97 3.001m 0 3.021m 0 3.022m 2.97)
XM1E n1E n1E 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2E p1E n1E sE 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XRE sE 0 0 rppd w=1u l=40u b=0 m=1
XM3E n1E p1E vddE vddE sg13_hv_pmos w=8u l=2u ng=1
XM4E p1E p1E vddE vddE sg13_hv_pmos w=8u l=2u ng=1
XM5E oE p1E vddE vddE sg13_hv_pmos w=8u l=2u ng=1
VoE oE onE 0
XM6E onE onE 0 0 sg13_hv_nmos w=4u l=2u ng=1
* capacitive kick start-up, tau = 40 pF x 12 Mohm = 480 us
CkE vddE xE 40p
RkE xE 0 12Meg
XMsuE p1E xE n1E 0 sg13_hv_nmos w=2u l=1u ng=1

* copy F: start in 1 us, then dip to 1.2 V for 100 us at 3 ms, back in 1 us
VF vddF 0 PWL(0 0 1u 2.97 3m 2.97 3.001m 1.2 3.101m 1.2 3.102m 2.97)
XM1F n1F n1F 0 0 sg13_hv_nmos w=4u l=2u ng=1
XM2F p1F n1F sF 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XRF sF 0 0 rppd w=1u l=40u b=0 m=1
XM3F n1F p1F vddF vddF sg13_hv_pmos w=8u l=2u ng=1
XM4F p1F p1F vddF vddF sg13_hv_pmos w=8u l=2u ng=1
XM5F oF p1F vddF vddF sg13_hv_pmos w=8u l=2u ng=1
VoF oF onF 0
XM6F onF onF 0 0 sg13_hv_nmos w=4u l=2u ng=1
* capacitive kick start-up, tau = 40 pF x 12 Mohm = 480 us
CkF vddF xF 40p
RkF xF 0 12Meg
XMsuF p1F xF n1F 0 sg13_hv_nmos w=2u l=1u ng=1
.control
tran 2u 12m
meas tran iA_2m9 find i(voA) at=2.9m
meas tran iA_12m find i(voA) at=12m
meas tran xAmax max v(xA)
echo "case A (bench ramp 0 to 2.97 V in 1 us): Icore at 2.9 ms = $&iA_2m9  Icore at 12 ms = $&iA_12m  peak kick v(x) = $&xAmax"
meas tran iB_2m9 find i(voB) at=2.9m
meas tran iB_12m find i(voB) at=12m
meas tran xBmax max v(xB)
echo "case B (bench ramp 0 to 2.97 V in 1 ms): Icore at 2.9 ms = $&iB_2m9  Icore at 12 ms = $&iB_12m  peak kick v(x) = $&xBmax"
meas tran iC_2m9 find i(voC) at=2.9m
meas tran iC_12m find i(voC) at=12m
meas tran xCmax max v(xC)
echo "case C (slow ramp 0 to 2.97 V in 10 ms): Icore at 2.9 ms = $&iC_2m9  Icore at 12 ms = $&iC_12m  peak kick v(x) = $&xCmax"
meas tran iD_2m9 find i(voD) at=2.9m
meas tran iD_12m find i(voD) at=12m
meas tran xDmax max v(xD)
echo "case D (ramp stops at 1.5 V for 2 ms, then 1.5 to 2.97 V in 1 ms): Icore at 2.9 ms = $&iD_2m9  Icore at 12 ms = $&iD_12m  peak kick v(x) = $&xDmax"
meas tran iE_2m9 find i(voE) at=2.9m
meas tran iE_12m find i(voE) at=12m
meas tran xEmax max v(xE)
echo "case E (start in 1 us, then dip to 0 V for 20 us at 3 ms, back in 1 us): Icore at 2.9 ms = $&iE_2m9  Icore at 12 ms = $&iE_12m  peak kick v(x) = $&xEmax"
meas tran iF_2m9 find i(voF) at=2.9m
meas tran iF_12m find i(voF) at=12m
meas tran xFmax max v(xF)
echo "case F (start in 1 us, then dip to 1.2 V for 100 us at 3 ms, back in 1 us): Icore at 2.9 ms = $&iF_2m9  Icore at 12 ms = $&iF_12m  peak kick v(x) = $&xFmax"
wrdata r09_kick.txt i(voA) i(voB) i(voC) i(voD) i(voE) i(voF)
.endc
.end
