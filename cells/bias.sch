v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=PD}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=IBP1}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=IBN1}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=IBP2}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=IBN2}
C {devices/opin.sym} -400 160 0 0 {name=p9 lab=VCMI}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=NB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=NX}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {cascode, 4u fingers like M2} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=NX}
C {devices/lab_pin.sym} 240 0 0 1 {name=l6 lab=NB}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {10 uA unit, weak inversion} 320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5u l=48u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=IREF}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 lab=NB}
T {25k, holds NX near 0.23 V} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=IBP1}
C {devices/lab_pin.sym} 760 0 0 1 {name=l12 lab=IREF}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 lab=NY1}
C {devices/lab_pin.sym} 800 0 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l15 lab=NY1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 lab=NB}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l19 lab=IBP2}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l20 lab=IREF}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 lab=NY2}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M6 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l23 lab=NY2}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l24 lab=NB}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 20 190 0 0 {name=l29 lab=PA}
C {devices/lab_pin.sym} -20 220 0 1 {name=l30 lab=IREF}
C {devices/lab_pin.sym} 20 250 0 0 {name=l31 lab=NZ}
C {devices/lab_pin.sym} 20 220 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=M8 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 280 190 0 0 {name=l33 lab=NZ}
C {devices/lab_pin.sym} 240 220 0 1 {name=l34 lab=NB}
C {devices/lab_pin.sym} 280 250 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 280 220 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=R2 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 190 0 0 {name=l37 lab=PB}
C {devices/lab_pin.sym} 520 250 0 0 {name=l38 lab=PA}
T {16k, keeps M7 saturated at ss_cold} 560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=M9 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {devices/lab_pin.sym} 800 250 0 0 {name=l39 lab=PX}
C {devices/lab_pin.sym} 760 220 0 1 {name=l40 lab=PB}
C {devices/lab_pin.sym} 800 190 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 800 220 0 0 {name=l42 lab=VDD}
T {6u fingers, pmos width scales only per finger} 840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M10 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.02p ad=10.02p ps=57.34u pd=57.34u}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l43 lab=PB}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l44 lab=PA}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l45 lab=PX}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l46 lab=VDD}
T {wide cascode for Vds of M9} 1100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=M11 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l47 lab=PY1}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l48 lab=PB}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=M12 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.02p ad=10.02p ps=57.34u pd=57.34u}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l51 lab=IBN1}
C {devices/lab_pin.sym} 1540 220 0 1 {name=l52 lab=PA}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l53 lab=PY1}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 220 0 0 {name=M13 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l55 lab=PY2}
C {devices/lab_pin.sym} 1800 220 0 1 {name=l56 lab=PB}
C {devices/lab_pin.sym} 1840 190 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M14 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.02p ad=10.02p ps=57.34u pd=57.34u}
C {devices/lab_pin.sym} 20 470 0 0 {name=l59 lab=IBN2}
C {devices/lab_pin.sym} -20 440 0 1 {name=l60 lab=PA}
C {devices/lab_pin.sym} 20 410 0 0 {name=l61 lab=PY2}
C {devices/lab_pin.sym} 20 440 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M15 l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=3.18p ps=19.06u pd=19.06u}
C {devices/lab_pin.sym} 20 690 0 0 {name=l69 lab=VX}
C {devices/lab_pin.sym} -20 660 0 1 {name=l70 lab=PB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 20 660 0 0 {name=l72 lab=VDD}
T {5 uA, no cascode for headroom} 60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=M17 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 280 630 0 0 {name=l73 lab=VX}
C {devices/lab_pin.sym} 240 660 0 1 {name=l74 lab=VX}
C {devices/lab_pin.sym} 280 690 0 0 {name=l75 lab=VR}
C {devices/lab_pin.sym} 280 660 0 0 {name=l76 lab=VSS}
T {replica of M18 at its current density} 320 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 660 0 0 {name=R3 w=0.5u l=132u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 630 0 0 {name=l77 lab=VR}
C {devices/lab_pin.sym} 520 690 0 0 {name=l78 lab=VSS}
T {68k, VCMI = 5 uA x R3} 560 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 800 630 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 760 660 0 1 {name=l80 lab=VX}
C {devices/lab_pin.sym} 800 690 0 0 {name=l81 lab=VCMI}
C {devices/lab_pin.sym} 800 660 0 0 {name=l82 lab=VSS}
T {follower} 840 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M19 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=2.12p ps=13.06u pd=13.06u}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l83 lab=VCMI}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l84 lab=NB}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l86 lab=VSS}
T {follower sink 10 uA} 1100 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 660 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l87 lab=VCMI}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l88 lab=VSS}
T {2.4 pF, absorbs the phi1 top-plate charge} 1340 600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 880 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 880 0 1 {name=l91 lab=PD}
C {devices/lab_pin.sym} 40 880 0 0 {name=l92 lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 280 850 0 0 {name=l93 lab=NB}
C {devices/lab_pin.sym} 240 880 0 1 {name=l94 lab=PD}
C {devices/lab_pin.sym} 280 910 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 280 880 0 0 {name=l96 lab=VSS}
T {pd switches, minimum length} 320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 540 910 0 0 {name=l97 lab=PB}
C {devices/lab_pin.sym} 500 880 0 1 {name=l98 lab=PDB}
C {devices/lab_pin.sym} 540 850 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 540 880 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 800 850 0 0 {name=l101 lab=VX}
C {devices/lab_pin.sym} 760 880 0 1 {name=l102 lab=PD}
C {devices/lab_pin.sym} 800 910 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 800 880 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l105 lab=VCMI}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l106 lab=PD}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M24 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l109 lab=SU}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l110 lab=PD}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l112 lab=VDD}
T {weak pull-up, under 1 uA} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l113 lab=SU}
C {devices/lab_pin.sym} 240 1100 0 1 {name=l114 lab=NB}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l116 lab=VSS}
T {releases the kick once NB conducts} 320 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 500 1100 0 1 {name=l118 lab=SU}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l119 lab=IREF}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l120 lab=VSS}
T {kicks IREF while NB is low} 580 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l121 lab=SU}
C {devices/lab_pin.sym} 760 1100 0 1 {name=l122 lab=PD}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l124 lab=VSS}
