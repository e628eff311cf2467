v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=CLR}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {2u: the drawn decision at ss_hot took 3.2 ns with 1u; 4u raised the systematic trip error to 17 mV} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MINP l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=DP}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=TAIL}
C {devices/lab_pin.sym} 240 0 0 1 {name=l7 lab=INP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {8 um2 a side, 1.4 mV sigma} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MINN l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=DN}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} 500 0 0 1 {name=l11 lab=INN}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MLNP l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=OP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=DP}
C {devices/lab_pin.sym} 760 0 0 1 {name=l15 lab=ON}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {0.26u regenerates 10% faster than 0.5u; 1 um2 keeps the 3-sigma offset inside the budget} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MLNN l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ON}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=DN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l19 lab=OP}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MLPP l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 lab=OP}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l23 lab=ON}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {0.26u for matching} 1340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MLPN l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l25 lab=ON}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l27 lab=OP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MROP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 250 0 0 {name=l29 lab=OP}
C {devices/lab_pin.sym} 20 190 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} -20 220 0 1 {name=l31 lab=CLK}
C {devices/lab_pin.sym} 20 220 0 0 {name=l32 lab=VDD}
T {precharge while CLK is low} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MRON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 280 250 0 0 {name=l33 lab=ON}
C {devices/lab_pin.sym} 280 190 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 240 220 0 1 {name=l35 lab=CLK}
C {devices/lab_pin.sym} 280 220 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MRDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 540 250 0 0 {name=l37 lab=DP}
C {devices/lab_pin.sym} 540 190 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 500 220 0 1 {name=l39 lab=CLK}
C {devices/lab_pin.sym} 540 220 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 800 250 0 0 {name=l41 lab=DN}
C {devices/lab_pin.sym} 800 190 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 760 220 0 1 {name=l43 lab=CLK}
C {devices/lab_pin.sym} 800 220 0 0 {name=l44 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 440 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 440 0 1 {name=l45 lab=OP}
C {devices/lab_pin.sym} 40 440 0 0 {name=l46 lab=NP}
T {equal loads on both sides} -40 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 440 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 220 440 0 1 {name=l47 lab=ON}
C {devices/lab_pin.sym} 300 440 0 0 {name=l48 lab=NN}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 560 440 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 500 420 0 1 {name=l49 lab=NN}
C {devices/lab_pin.sym} 500 460 0 1 {name=l50 lab=NP}
C {devices/lab_pin.sym} 620 440 0 0 {name=l51 lab=SET}
T {sets only once one side has resolved} 520 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 860 440 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 800 420 0 1 {name=l52 lab=CLR}
C {devices/lab_pin.sym} 800 460 0 1 {name=l53 lab=QB}
C {devices/lab_pin.sym} 920 440 0 0 {name=l54 lab=Q}
T {cleared in phi1} 820 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1160 440 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 1100 420 0 1 {name=l55 lab=SET}
C {devices/lab_pin.sym} 1100 460 0 1 {name=l56 lab=Q}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l57 lab=QB}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1460 440 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {devices/lab_pin.sym} 1420 440 0 1 {name=l58 lab=Q}
C {devices/lab_pin.sym} 1500 440 0 0 {name=l59 lab=OUT}
T {drives steering gates and the bridge} 1420 380 0 0 0.2 0.2 {}
