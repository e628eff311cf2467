v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=VIP}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=VIN}
C {devices/opin.sym} -400 100 0 0 {name=p5 lab=VOP}
C {devices/opin.sym} -400 120 0 0 {name=p6 lab=VON}
C {devices/ipin.sym} -400 140 0 0 {name=p7 lab=VCM}
C {devices/opin.sym} -400 160 0 0 {name=p8 lab=CMSENSE}
C {devices/ipin.sym} -400 180 0 0 {name=p9 lab=CMCTRL}
C {devices/iopin.sym} -400 200 0 0 {name=p10 lab=IBP}
C {devices/iopin.sym} -400 220 0 0 {name=p11 lab=IBN}
C {devices/ipin.sym} -400 240 0 0 {name=p12 lab=P1}
C {devices/ipin.sym} -400 260 0 0 {name=p13 lab=P1B}
C {devices/ipin.sym} -400 280 0 0 {name=p14 lab=P2}
C {devices/ipin.sym} -400 300 0 0 {name=p15 lab=P2B}
C {devices/ipin.sym} -400 320 0 0 {name=p16 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MBP l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 430 0 0 {name=l2 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {10 uA diode, 4 fingers 5u/1u a unit} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MBN l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {devices/lab_pin.sym} 280 370 0 0 {name=l5 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 280 430 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 400 0 0 {name=l7 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {10 uA diode from IBN} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MVRF1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {devices/lab_pin.sym} 540 370 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 430 0 0 {name=l10 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 500 400 0 0 {name=l11 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 540 400 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {10 uA leg} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=RVRF w=0.5u l=34u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 370 0 0 {name=l13 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 780 430 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {17 kOhm rppd sets the folding nodes near 0.18 V} 820 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MVCP1 l=1u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l15 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l17 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {10 uA leg} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MVCP2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=2.72p ps=33.36u pd=16.68u}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l19 sig_type=std_logic lab=XCP}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l20 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l21 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {cascode replica at 1/4} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MVCP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l24 sig_type=std_logic lab=XCP}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l25 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {triode, leaves M7 0.16 V at ss_cold} 1600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=MTAIL l=1u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=35.7p ad=34p ps=224.3u pd=213.6u}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l28 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l29 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {100 uA of the 140 uA tail} 1860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 400 0 0 {name=M1 l=0.4u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=10.88p ps=83.4u pd=66.72u}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l32 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l33 sig_type=std_logic lab=VIP}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l34 sig_type=std_logic lab=TAIL}
T {gm 1.06 mS at 70 uA, 26 um2 for offset} 2120 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 400 0 0 {name=M2 l=0.4u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=10.88p ps=83.4u pd=66.72u}
C {devices/lab_pin.sym} 2360 370 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2360 430 0 0 {name=l36 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l37 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2360 400 0 0 {name=l38 sig_type=std_logic lab=TAIL}
T {matched to M1} 2380 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=M3A l=1u w=100u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=17.68p ad=17.68p ps=112.84u pd=112.84u}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l39 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l41 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {76 uA at tt, M4 keeps 33 uA, outputs near VCM} 2640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 400 0 0 {name=M3B l=1u w=100u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=17.68p ad=17.68p ps=112.84u pd=112.84u}
C {devices/lab_pin.sym} 2880 370 0 0 {name=l43 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2880 430 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 400 0 0 {name=l45 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=M4A l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.52p ad=8.16p ps=60.76u pd=52.08u}
C {devices/lab_pin.sym} 20 590 0 0 {name=l47 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 20 650 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 620 0 0 {name=l49 sig_type=std_logic lab=CMCTRL}
C {devices/lab_pin.sym} 20 620 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {33 uA sink set by cmfb} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 620 0 0 {name=M4B l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.52p ad=8.16p ps=60.76u pd=52.08u}
C {devices/lab_pin.sym} 280 590 0 0 {name=l51 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 280 650 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 620 0 0 {name=l53 sig_type=std_logic lab=CMCTRL}
C {devices/lab_pin.sym} 280 620 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 620 0 0 {name=M5A l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=8.16p ps=63.4u pd=50.72u}
C {devices/lab_pin.sym} 540 590 0 0 {name=l55 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 540 650 0 0 {name=l56 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 500 620 0 0 {name=l57 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 540 620 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {wide for low Vgs, leaves booster headroom} 560 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 620 0 0 {name=M5B l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=8.16p ps=63.4u pd=50.72u}
C {devices/lab_pin.sym} 800 590 0 0 {name=l59 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 800 650 0 0 {name=l60 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 760 620 0 0 {name=l61 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 800 620 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 620 0 0 {name=M6A l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=10.88p ps=83.4u pd=66.72u}
C {devices/lab_pin.sym} 1060 590 0 0 {name=l63 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l64 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l65 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1060 620 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {pmos cascode, wide for output headroom} 1080 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 620 0 0 {name=M6B l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.6p ad=10.88p ps=83.4u pd=66.72u}
C {devices/lab_pin.sym} 1320 590 0 0 {name=l67 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l68 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l69 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1320 620 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 620 0 0 {name=M7A l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {devices/lab_pin.sym} 1580 590 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l72 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l73 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1580 620 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {40 uA, 0.16 V across at ss_cold from the VCP leg} 1600 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 620 0 0 {name=M7B l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {devices/lab_pin.sym} 1840 590 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 650 0 0 {name=l76 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1800 620 0 0 {name=l77 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1840 620 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 620 0 0 {name=MB0T l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 2100 590 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 650 0 0 {name=l80 sig_type=std_logic lab=BT0}
C {devices/lab_pin.sym} 2060 620 0 0 {name=l81 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 2100 620 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {5 uA booster tail} 2120 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 620 0 0 {name=MB0A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2360 590 0 0 {name=l83 sig_type=std_logic lab=BT0}
C {devices/lab_pin.sym} 2360 650 0 0 {name=l84 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 2320 620 0 0 {name=l85 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 2360 620 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {body at VDD keeps the pair saturated} 2380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 620 0 0 {name=MB0B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2620 590 0 0 {name=l87 sig_type=std_logic lab=BT0}
C {devices/lab_pin.sym} 2620 650 0 0 {name=l88 sig_type=std_logic lab=BD0}
C {devices/lab_pin.sym} 2580 620 0 0 {name=l89 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 2620 620 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 620 0 0 {name=MB0C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2880 590 0 0 {name=l91 sig_type=std_logic lab=BD0}
C {devices/lab_pin.sym} 2880 650 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 620 0 0 {name=l93 sig_type=std_logic lab=BD0}
C {devices/lab_pin.sym} 2880 620 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {mirror load} 2900 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MB0D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 810 0 0 {name=l95 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 20 870 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 840 0 0 {name=l97 sig_type=std_logic lab=BD0}
C {devices/lab_pin.sym} 20 840 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 840 0 0 {name=MB1T l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 280 810 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 870 0 0 {name=l100 sig_type=std_logic lab=BT1}
C {devices/lab_pin.sym} 240 840 0 0 {name=l101 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 280 840 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 840 0 0 {name=MB1A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 540 810 0 0 {name=l103 sig_type=std_logic lab=BT1}
C {devices/lab_pin.sym} 540 870 0 0 {name=l104 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 500 840 0 0 {name=l105 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 540 840 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 840 0 0 {name=MB1B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 800 810 0 0 {name=l107 sig_type=std_logic lab=BT1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l108 sig_type=std_logic lab=BD1}
C {devices/lab_pin.sym} 760 840 0 0 {name=l109 sig_type=std_logic lab=VRF}
C {devices/lab_pin.sym} 800 840 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 840 0 0 {name=MB1C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l111 sig_type=std_logic lab=BD1}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l113 sig_type=std_logic lab=BD1}
C {devices/lab_pin.sym} 1060 840 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 840 0 0 {name=MB1D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1320 810 0 0 {name=l115 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l117 sig_type=std_logic lab=BD1}
C {devices/lab_pin.sym} 1320 840 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 840 0 0 {name=CC1 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 810 0 0 {name=l119 sig_type=std_logic lab=CMSENSE}
C {devices/lab_pin.sym} 1560 870 0 0 {name=l120 sig_type=std_logic lab=VOP}
T {100 fF sense} 1600 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 840 0 0 {name=CC2 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l121 sig_type=std_logic lab=CMSENSE}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l122 sig_type=std_logic lab=VON}
C {sg13g2_pr/cap_cmim.sym} 2080 840 0 0 {name=CS0P model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 810 0 0 {name=l123 sig_type=std_logic lab=CB0P}
C {devices/lab_pin.sym} 2080 870 0 0 {name=l124 sig_type=std_logic lab=CT0P}
T {50 fF refresh} 2120 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 840 0 0 {name=S0PON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2360 810 0 0 {name=l125 sig_type=std_logic lab=CT0P}
C {devices/lab_pin.sym} 2360 870 0 0 {name=l126 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 2320 840 0 0 {name=l127 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2360 840 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {to output} 2380 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 840 0 0 {name=S0POP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2620 810 0 0 {name=l129 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 2620 870 0 0 {name=l130 sig_type=std_logic lab=CT0P}
C {devices/lab_pin.sym} 2580 840 0 0 {name=l131 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 2620 840 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 840 0 0 {name=S0PRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2880 810 0 0 {name=l133 sig_type=std_logic lab=CT0P}
C {devices/lab_pin.sym} 2880 870 0 0 {name=l134 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2840 840 0 0 {name=l135 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2880 840 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=S0PRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l137 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l138 sig_type=std_logic lab=CT0P}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l139 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1060 0 0 {name=S0PC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l141 sig_type=std_logic lab=CB0P}
C {devices/lab_pin.sym} 280 1090 0 0 {name=l142 sig_type=std_logic lab=CMSENSE}
C {devices/lab_pin.sym} 240 1060 0 0 {name=l143 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 280 1060 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1060 0 0 {name=S0PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l145 sig_type=std_logic lab=CB0P}
C {devices/lab_pin.sym} 540 1090 0 0 {name=l146 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 500 1060 0 0 {name=l147 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 540 1060 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 1060 0 0 {name=CS0N model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l149 sig_type=std_logic lab=CB0N}
C {devices/lab_pin.sym} 780 1090 0 0 {name=l150 sig_type=std_logic lab=CT0N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1060 0 0 {name=S0NON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1060 1030 0 0 {name=l151 sig_type=std_logic lab=CT0N}
C {devices/lab_pin.sym} 1060 1090 0 0 {name=l152 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l153 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1060 1060 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1060 0 0 {name=S0NOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l155 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 1320 1090 0 0 {name=l156 sig_type=std_logic lab=CT0N}
C {devices/lab_pin.sym} 1280 1060 0 0 {name=l157 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1320 1060 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1060 0 0 {name=S0NRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1580 1030 0 0 {name=l159 sig_type=std_logic lab=CT0N}
C {devices/lab_pin.sym} 1580 1090 0 0 {name=l160 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1540 1060 0 0 {name=l161 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1580 1060 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1060 0 0 {name=S0NRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1840 1030 0 0 {name=l163 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1840 1090 0 0 {name=l164 sig_type=std_logic lab=CT0N}
C {devices/lab_pin.sym} 1800 1060 0 0 {name=l165 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1840 1060 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1060 0 0 {name=S0NC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l167 sig_type=std_logic lab=CB0N}
C {devices/lab_pin.sym} 2100 1090 0 0 {name=l168 sig_type=std_logic lab=CMSENSE}
C {devices/lab_pin.sym} 2060 1060 0 0 {name=l169 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2100 1060 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1060 0 0 {name=S0NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2360 1030 0 0 {name=l171 sig_type=std_logic lab=CB0N}
C {devices/lab_pin.sym} 2360 1090 0 0 {name=l172 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 2320 1060 0 0 {name=l173 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2360 1060 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 1060 0 0 {name=CS1P model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 1030 0 0 {name=l175 sig_type=std_logic lab=CB1P}
C {devices/lab_pin.sym} 2600 1090 0 0 {name=l176 sig_type=std_logic lab=CT1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1060 0 0 {name=S1PON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2880 1030 0 0 {name=l177 sig_type=std_logic lab=CT1P}
C {devices/lab_pin.sym} 2880 1090 0 0 {name=l178 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 2840 1060 0 0 {name=l179 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2880 1060 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=S1POP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l181 sig_type=std_logic lab=VOP}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l182 sig_type=std_logic lab=CT1P}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l183 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1280 0 0 {name=S1PRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l185 sig_type=std_logic lab=CT1P}
C {devices/lab_pin.sym} 280 1310 0 0 {name=l186 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l187 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1280 0 0 {name=S1PRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l189 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l190 sig_type=std_logic lab=CT1P}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l191 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 540 1280 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1280 0 0 {name=S1PC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l193 sig_type=std_logic lab=CB1P}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l194 sig_type=std_logic lab=CMSENSE}
C {devices/lab_pin.sym} 760 1280 0 0 {name=l195 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 800 1280 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1280 0 0 {name=S1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l197 sig_type=std_logic lab=CB1P}
C {devices/lab_pin.sym} 1060 1310 0 0 {name=l198 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l199 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 1280 0 0 {name=CS1N model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1250 0 0 {name=l201 sig_type=std_logic lab=CB1N}
C {devices/lab_pin.sym} 1300 1310 0 0 {name=l202 sig_type=std_logic lab=CT1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1280 0 0 {name=S1NON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l203 sig_type=std_logic lab=CT1N}
C {devices/lab_pin.sym} 1580 1310 0 0 {name=l204 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 1540 1280 0 0 {name=l205 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1580 1280 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1280 0 0 {name=S1NOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1840 1250 0 0 {name=l207 sig_type=std_logic lab=VON}
C {devices/lab_pin.sym} 1840 1310 0 0 {name=l208 sig_type=std_logic lab=CT1N}
C {devices/lab_pin.sym} 1800 1280 0 0 {name=l209 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1840 1280 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1280 0 0 {name=S1NRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2100 1250 0 0 {name=l211 sig_type=std_logic lab=CT1N}
C {devices/lab_pin.sym} 2100 1310 0 0 {name=l212 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2060 1280 0 0 {name=l213 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2100 1280 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1280 0 0 {name=S1NRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2360 1250 0 0 {name=l215 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2360 1310 0 0 {name=l216 sig_type=std_logic lab=CT1N}
C {devices/lab_pin.sym} 2320 1280 0 0 {name=l217 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 2360 1280 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1280 0 0 {name=S1NC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2620 1250 0 0 {name=l219 sig_type=std_logic lab=CB1N}
C {devices/lab_pin.sym} 2620 1310 0 0 {name=l220 sig_type=std_logic lab=CMSENSE}
C {devices/lab_pin.sym} 2580 1280 0 0 {name=l221 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2620 1280 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1280 0 0 {name=S1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2880 1250 0 0 {name=l223 sig_type=std_logic lab=CB1N}
C {devices/lab_pin.sym} 2880 1310 0 0 {name=l224 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 2840 1280 0 0 {name=l225 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2880 1280 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 80 1500 0 0 {name=XPD VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 40 1500 0 0 {name=l227 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l228 sig_type=std_logic lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1500 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l230 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l231 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l232 sig_type=std_logic lab=VDD}
T {power-down clamps} 300 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1500 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l234 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l235 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1500 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l237 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l239 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=MPD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l241 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l243 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1500 0 0 {name=MPD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l245 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l247 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=MPD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l249 sig_type=std_logic lab=CMSENSE}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l251 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1500 0 0 {name=MPD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1840 1470 0 0 {name=l253 sig_type=std_logic lab=CMCTRL}
C {devices/lab_pin.sym} 1840 1530 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 1500 0 0 {name=l255 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1500 0 0 {name=MTAIL2 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {devices/lab_pin.sym} 2620 1470 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 1530 0 0 {name=l262 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2580 1500 0 0 {name=l263 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 2620 1500 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {40 uA more tail for settling at ss_hot} 2640 1540 0 0 0.2 0.2 {}
