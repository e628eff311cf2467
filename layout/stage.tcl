set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out
cd $out

# ota devices, row by row from the bottom above the cmfb capacitors and switches, each row with the gap
# between its devices: name, type, total width, length, fingers, units, then drain gate source bulk
# a matched pair shares a group letter; its units are placed ABBA with a dummy at each end
set ota_rows {
    {2.0 {
        {MBP p 20 1 4 1 {IBP IBP VDD VDD}}
        {MVRF1 p 20 1 4 1 {VRF IBP VDD VDD}}
        {MB0T p 10 1 2 1 {BT0 IBP VDD VDD}}
        {MB1T p 10 1 2 1 {BT1 IBP VDD VDD}}
        {M7A p 80 1 16 4 {SN IBP VDD VDD} a}
        {M7B p 80 1 16 4 {SP IBP VDD VDD} a}
    }}
    {2.0 {
        {MVCP2 p 16 0.5 2 1 {VCP VCP XCP VDD}}
        {MVCP3 p 4 1 1 1 {XCP VCP VDD VDD}}
        {MB0A p 2 0.5 1 1 {GA FN BT0 VDD}}
        {MB0B p 2 0.5 1 1 {BD0 VRF BT0 VDD}}
        {MB1A p 2 0.5 1 1 {GB FP BT1 VDD}}
        {MB1B p 2 0.5 1 1 {BD1 VRF BT1 VDD}}
        {MPD1 p 1 0.13 1 1 {IBP PDB VDD VDD}}
        {MPD2 p 1 0.13 1 1 {VCP PDB VDD VDD}}
        {M6A p 64 0.5 8 2 {VON VCP SN VDD} a}
        {M6B p 64 0.5 8 2 {VOP VCP SP VDD} a}
    }}
    {1.2 {
        {MBN n 12 1 3 1 {IBN IBN VSS VSS}}
        {MVCP1 n 12 1 3 1 {VCP IBN VSS VSS}}
        {MB0C n 2 1 1 1 {BD0 BD0 VSS VSS}}
        {MB0D n 2 1 1 1 {GA BD0 VSS VSS}}
        {MB1C n 2 1 1 1 {BD1 BD1 VSS VSS}}
        {MB1D n 2 1 1 1 {GB BD1 VSS VSS}}
        {MPD3 n 1 0.13 1 1 {IBN PD VSS VSS}}
        {MPD4 n 1 0.13 1 1 {GA PD VSS VSS}}
        {MPD7 n 1 0.13 1 1 {GB PD VSS VSS}}
        {MPD5 n 1 0.13 1 1 {CMSENSE PD VSS VSS}}
        {MPD6 n 1 0.13 1 1 {CMCTRL PD VSS VSS}}
        {M5A n 48 0.5 8 4 {VON GA FN VSS} a}
        {M5B n 48 0.5 8 4 {VOP GB FP VSS} a}
    }}
    {1.2 {
        {M3A n 100 1 25 5 {FN IBN VSS VSS} a}
        {M3B n 100 1 25 5 {FP IBN VSS VSS} a}
        {M4A n 48 1 12 4 {FN CMCTRL VSS VSS} b}
        {M4B n 48 1 12 4 {FP CMCTRL VSS VSS} b}
    }}
    {2.0 {
        {MTAIL p 200 1 40 1 {TAIL IBP VDD VDD}}
        {MTAIL2 p 80 1 16 1 {TAIL IBP VDD VDD}}
        {M1 p 64 0.4 8 4 {FN VIP TAIL TAIL} a}
        {M2 p 64 0.4 8 4 {FP VIN TAIL TAIL} a}
    }}
}

# cmfb switched capacitors: one branch per output and phase, sampling cap and its six switches
# name: cap top, cap bottom, output, phase to output, its complement, reset phase, its complement
set cmfb_branches {
    {S0P CB0P CT0P VOP P2 P2B P1 P1B}
    {S0N CB0N CT0N VON P2 P2B P1 P1B}
    {S1P CB1P CT1P VOP P1 P1B P2 P2B}
    {S1N CB1N CT1N VON P1 P1B P2 P2B}
}
set cmfb_switch {nmos 1 0.13 pmos 2 0.13}
set cmfb_cap 5.77
set sense_cap 8.16
set vref_resistor {0.5 34}

# the branches of one output sit side by side with their output switches in the middle,
# so that the output and plate tracks stay short
proc cmfb_rows {} {
    global cmfb_branches cmfb_switch cmfb_cap sense_cap vref_resistor
    lassign $cmfb_switch - nwidth length - pwidth
    set switches {}
    set caps {}
    foreach output {VOP VON} sense {XCC1 XCC2} {
        set side {}
        foreach branch $cmfb_branches {
            if {[lindex $branch 3] eq $output} {lappend side $branch}
        }
        foreach branch $side flip {0 1} {
            lassign $branch name top bottom output phase phase_bar reset reset_bar
            set group [list \
                [list X${name}C n $nwidth $length 1 1 [list $top $phase CMSENSE VSS]] \
                [list X${name}B n $nwidth $length 1 1 [list $top $reset IBN VSS]] \
                [list X${name}RN n $nwidth $length 1 1 [list $bottom $reset VCM VSS]] \
                [list X${name}RP p $pwidth $length 1 1 [list $bottom $reset_bar VCM VDD]] \
                [list X${name}ON n $nwidth $length 1 1 [list $bottom $phase $output VSS]] \
                [list X${name}OP p $pwidth $length 1 1 [list $bottom $phase_bar $output VDD]]]
            if {$flip} {set group [lreverse $group]}
            lappend switches {*}$group
            lappend caps [list XC$name cap $cmfb_cap $top $bottom]
            if {!$flip} {lappend caps [list $sense cap $sense_cap CMSENSE $output]}
        }
    }
    lappend switches {XPD kit sg13g2_inv_1 {A PD Y PDB VDD VDD VSS VSS}}
    lappend caps [list XRVRF rppd {*}$vref_resistor {VSS VRF}]
    return [list [list 2.0 $switches] [list 2.0 $caps]]
}
set ota_rows [concat [lreverse [cmfb_rows]] $ota_rows]

set ota_ports {VDD VSS VIP VIN VOP VON VCM CMSENSE CMCTRL IBP IBN P1 P1B P2 P2B PD}

# sc_network switches under the capacitor array
# fingers of at most 4 um keep the rows low
proc integrator_side {side part} {
    if {$side eq "P"} {
        lassign {P VGN INP OUTP GAP GBP} s vg in out ga gb
    } else {
        lassign {N VGP INN OUTN GAN GBN} s vg in out ga gb
    }
    set parts [dict create \
        top [list \
            [list SST1$s n 2 0.13 1 1 [list TS$s P1 VCMI VSS]] \
            [list SST2$s n 8 0.13 2 1 [list TS$s P2 $vg VSS]] \
            [list SRG$s n 2 0.13 1 1 [list $vg RST VCMI VSS]] \
            [list SDT2$s n 8 0.13 2 1 [list TD$s P2 $vg VSS]] \
            [list SDT1$s n 4 0.13 1 1 [list TD$s P1 VCMI VSS]] \
            [list SPDTS$s n 1 0.13 1 1 [list TS$s PD VCMI VSS]] \
            [list SPDTD$s n 1 0.13 1 1 [list TD$s PD VCMI VSS]]] \
        sample [list \
            [list SPDBS$s n 1 0.13 1 1 [list BS$s PD VCMI VSS]] \
            [list SSI${s}N n 8 0.13 2 1 [list BS$s P1D $in VSS]] \
            [list SSI${s}P p 16 0.13 4 1 [list BS$s P1DB $in VDD]] \
            [list SSV$s n 8 0.13 2 1 [list BS$s P2D VCMI VSS]]] \
        steer [list \
            [list SDAP$s p 30 0.13 8 1 [list BDA$s $ga VREFP VDD]] \
            [list SDAN$s n 8 0.13 2 1 [list BDA$s $ga VREFN VSS]] \
            [list SDBP$s p 30 0.13 8 1 [list BDB$s $gb VREFP VDD]] \
            [list SDBN$s n 8 0.13 2 1 [list BDB$s $gb VREFN VSS]]] \
        reset [list \
            [list SRO${s}N n 2 0.13 1 1 [list $out RST VCM VSS]] \
            [list SRO${s}P p 4 0.13 1 1 [list $out RSTB VCM VDD]]]]
    return [dict get $parts $part]
}

# one estimator network: the held output A, the input U and the reference R on their plates,
# each plate reset in phase 2, the summing plate reset to VREFP, and every node tied in power-down
proc estimator_switches {name out in sample reset part} {
    set a BA$name
    set u BU$name
    set r BR$name
    set top EST$name
    set parts [dict create \
        inputs [list \
            [list SEA${name}N n 2 0.13 1 1 [list $a P1D $out VSS]] \
            [list SEA${name}P p 4 0.13 1 1 [list $a P1DB $out VDD]] \
            [list SEU${name}N n 1.75 0.13 1 1 [list $u P1D $in VSS]] \
            [list SEU${name}P p 3.5 0.13 1 1 [list $u P1DB $in VDD]]] \
        top [list \
            [list SET${name}N n 1 0.13 1 1 [list $top P2E VREFP VSS]] \
            [list SET${name}P p 2 0.13 1 1 [list $top P2EB VREFP VDD]] \
            [list SPDEST$name n 1 0.13 1 1 [list $top PD VCM VSS]]] \
        rest [list \
            [list SEAR${name}N n 1 0.13 1 1 [list $a P2E VCM VSS]] \
            [list SEAR${name}P p 2 0.13 1 1 [list $a P2EB VCM VDD]] \
            [list SPDBA$name n 1 0.13 1 1 [list $a PD VCM VSS]] \
            [list SEUR${name}N n 1 0.13 1 1 [list $u P2E VCM VSS]] \
            [list SEUR${name}P p 2 0.13 1 1 [list $u P2EB VCM VDD]] \
            [list SPDBU$name n 1 0.13 1 1 [list $u PD VCM VSS]] \
            [list SER${name}N n 2 0.13 1 1 [list $r P1D $sample VSS]] \
            [list SER${name}P p 4 0.13 1 1 [list $r P1DB $sample VDD]] \
            [list SERR${name}N n 1 0.13 1 1 [list $r P2E $reset VSS]] \
            [list SERR${name}P p 2 0.13 1 1 [list $r P2EB $reset VDD]] \
            [list SPDBR$name n 1 0.13 1 1 [list $r PD VREFN VSS]]]]
    return [dict get $parts $part]
}

set estimators {
    HP {OUTP INP VREFN VREFP}
    LN {OUTP INP VREFP VREFN}
    HN {OUTN INN VREFP VREFN}
    LP {OUTN INN VREFN VREFP}
}

proc estimator_row {names part} {
    global estimators
    set devices {}
    foreach name $names {
        lappend devices {*}[estimator_switches $name {*}[dict get $estimators $name] $part]
    }
    return $devices
}

# rows from the bottom: the estimators' plate reset, reference and power-down switches, the steering
# gates, the integrator switches, then the switches on the amplifier outputs, the stage inputs and the
# estimator summing nodes next to the array
set sc_rows [list \
    [list 1.5 [estimator_row {LP LN} rest]] \
    [list 1.5 [estimator_row {HP HN} rest]] \
    {1.5 {
        {XGGAP kit sg13g2_nand2_1 {Y GAP A EHI B STEER VDD VDD VSS VSS}}
        {XGGBP kit sg13g2_and2_1 {X GBP A ELO B STEER VDD VDD VSS VSS}}
        {XWINDOW kit sg13g2_or2_1 {X STEER A P2 B P2D VDD VDD VSS VSS}}
        {XRSTB kit sg13g2_inv_1 {Y RSTB A RST VDD VDD VSS VSS}}
        {XGGAN kit sg13g2_nand2_1 {Y GAN A ELO B STEER VDD VDD VSS VSS}}
        {XGGBN kit sg13g2_and2_1 {X GBN A EHI B STEER VDD VDD VSS VSS}}
    }} \
    [list 1.5 [concat [integrator_side P top] [integrator_side N top] [integrator_side P sample] \
        [integrator_side N sample] [integrator_side P steer] [integrator_side N steer]]] \
    [list 1.5 [concat [integrator_side P reset] [integrator_side N reset] [estimator_row {HP LN HN LP} inputs] \
        [estimator_row {HP HN LP LN} top]]]]

set sc_ports {VDD VSS INP INN OUTP OUTN VGP VGN VCM VCMI VREFP VREFN P1 P1B P2 P2B P1D P1DB P2D P2DB
    P2E P2EB RST ESTHP ESTHN ESTLP ESTLN EHI ELO PD}

# comparator rows from the bottom: the tail, the input pair, the latch with its reset switches and
# the inverters on its outputs, then the output latch and buffer, so that the latch nodes stay in one
# channel and the drain nodes reach it across the latch row alone
# the input pair is placed ABBA BAAB with dummies, so that it is common-centroid and a mirror image
# of itself with its sides exchanged, and the latch row mirrors its halves about the same axis
set comparator_rows {
    {1.5 {
        {MTAIL n 2 0.5 1 1 {TAIL CLK VSS VSS}}
    }}
    {1.5 {
        {MINP n 16 0.5 4 4 {DP INP TAIL VSS} a abbabaab}
        {MINN n 16 0.5 4 4 {DN INN TAIL VSS} a}
    }}
    {0.4 {
        {MRDP p 0.5 0.13 1 1 {DP CLK VDD VDD}}
        {MROP p 0.5 0.13 1 1 {OP CLK VDD VDD}}
        {x1 kit sg13g2_inv_1 {Y NP A OP VDD VDD VSS VSS}}
        {MLPP p 2 0.26 1 1 {OP ON VDD VDD}}
        {MLNP n 4 0.26 1 1 {OP ON DP VSS}}
        {MLNN n 4 0.26 1 1 {ON OP DN VSS} mirror}
        {MLPN p 2 0.26 1 1 {ON OP VDD VDD} mirror}
        {x2 kit sg13g2_inv_1 {Y NN A ON VDD VDD VSS VSS}}
        {MRON p 0.5 0.13 1 1 {ON CLK VDD VDD} mirror}
        {MRDN p 0.5 0.13 1 1 {DN CLK VDD VDD} mirror}
    }}
    {0.4 {
        {x6 kit sg13g2_buf_2 {X OUT A Q VDD VDD VSS VSS}}
        {x3 kit sg13g2_nor2b_1 {Y SET A NN B_N NP VDD VDD VSS VSS}}
        {x5 kit sg13g2_nor2_1 {Y QB A SET B Q VDD VDD VSS VSS}}
        {x4 kit sg13g2_nor2_1 {Y Q A CLR B QB VDD VDD VSS VSS}}
    }}
}

set comparator_ports {VDD VSS INP INN CLK CLR OUT}
set comparator_pairs {{OP ON} {INP INN} {DP DN} {NP NN}}

# bias generator: the cascoded mirrors in pairs of equal devices, the reference paired with the first
# output, then the power-down switches, the resistors and the VCMI capacitor above
set bias_rows {
    {1.2 {
        {M2 n 8 2 2 2 {NX NB VSS VSS} a}
        {M4 n 8 2 2 2 {NY1 NB VSS VSS} a}
        {M6 n 8 2 2 2 {NY2 NB VSS VSS} b}
        {M8 n 8 2 2 2 {NZ NB VSS VSS} b}
        {M19 n 8 2 2 1 {VCMI NB VSS VSS}}
        {M17 n 2 1 1 1 {VX VX VR VSS}}
        {M18 n 4 1 1 1 {VDD VX VCMI VSS}}
    }}
    {1.2 {
        {M1 n 8 1 2 2 {NB IREF NX VSS} a}
        {M3 n 8 1 2 2 {IBP1 IREF NY1 VSS} a}
        {M5 n 8 1 2 2 {IBP2 IREF NY2 VSS} b}
        {M7 n 8 1 2 2 {PA IREF NZ VSS} b}
        {M20 n 1 0.13 1 1 {NB PD VSS VSS}}
        {M22 n 1 0.13 1 1 {VX PD VSS VSS}}
        {M23 n 1 0.13 1 1 {VCMI PD VSS VSS}}
        {M25 n 1 0.5 1 1 {SU NB VSS VSS}}
        {M26 n 1 0.5 1 1 {VDD SU IREF VSS}}
        {M27 n 0.5 0.13 1 1 {SU PD VSS VSS}}
    }}
    {2.0 {
        {M9 p 24 2 4 2 {PX PB VDD VDD} a}
        {M11 p 24 2 4 2 {PY1 PB VDD VDD} a}
        {M13 p 24 2 4 1 {PY2 PB VDD VDD}}
        {M15 p 12 2 2 1 {VX PB VDD VDD}}
        {M21 p 1 0.13 1 1 {PB PDB VDD VDD}}
        {M24 p 0.15 10 1 1 {SU PD VDD VDD}}
        {x1 kit sg13g2_inv_1 {A PD Y PDB VDD VDD VSS VSS}}
    }}
    {2.0 {
        {M10 p 48 0.5 8 4 {PB PA PX VDD} a}
        {M12 p 48 0.5 8 4 {IBN1 PA PY1 VDD} a}
        {M14 p 48 0.5 8 1 {IBN2 PA PY2 VDD}}
    }}
    {2.0 {
        {XR1 rppd 0.5 48 {IREF NB}}
        {XR2 rppd 0.5 30 {PB PA}}
        {XC1 cap 40 VCMI VSS}
    }}
    {2.0 {
        {XR3 rppd 0.5 132 {VR VSS}}
    }}
}

set bias_ports {VDD VSS IREF PD IBP1 IBN1 IBP2 IBN2 VCMI}

# sc_network capacitor array
# main section: 5.77 um units, rows of one side each, in the row order below, each row mirrored about
# the spine (F feedback, A and B the two halves of Cd, S sampling, D dummy); the feedback units form a
# block in the middle rows, which keeps the output and summing-node tracks short, and every capacitor
# keeps its centroid at the middle of the array
set main_unit 5.77
set main_pitch 12.7
set main_rows {P N N P P N N P}
set main_patterns {{S A B S} {A B F F} {A B F F} {S A B S}}
set main_last {S A B S S B A D}
set main_nets {
    P {F {VGN OUTP} A {TDP BDAP} B {TDP BDBP} S {TSP BSP}}
    N {F {VGP OUTN} A {TDN BDAN} B {TDN BDBN} S {TSN BSN}}
}

# spine order: the two sides mirrored about a VSS trunk, so that the output and summing-node trunks
# of one side never neighbour those of the other
set main_trunks {BSP TSP BDBP BDAP TDP VGN OUTP VSS OUTN VGP TDN BDAN BDBN TSN BSN}

# estimator section: 2.6 um units, four rows per network in the row order below, each row
# mirrored about its middle unit (A the held output CA, U the input CU, R the reference CR, D a
# dummy row); each comparator's two networks share one block, and VSS shields beside each
# summing-node track and trunk give both inputs of a comparator the same surroundings, since a
# difference in their coupling is an offset
set estimator_unit 2.6
set estimator_pitch 9.0
set estimator_rows {HP HN HN HP HP HN HN HP D LP LN LN LP LP LN LN LP}
set estimator_patterns {{A U R U A} {A R U R A} {A U D U A} {A U R U A}}
set estimator_nets {
    HP {A {ESTHP BAHP} U {ESTHP BUHP} R {ESTHP BRHP}}
    HN {A {ESTHN BAHN} U {ESTHN BUHN} R {ESTHN BRHN}}
    LP {A {ESTLP BALP} U {ESTLP BULP} R {ESTLP BRLP}}
    LN {A {ESTLN BALN} U {ESTLN BULN} R {ESTLN BRLN}}
}

# wiring pitches in um
set stub_pitch 0.9
set unit_gap 0.5
set track_pitch 1.0
set trunk_pitch 1.0

# the amplifier's output and summing nodes, the steering gates, the estimator summing nodes and
# the comparator's latch nodes get an empty track and trunk place on each side, because their wiring
# capacitance slows the integrator's settling or unbalances a comparator, and side coupling dominates it
set wide_nets {VOP VON FN FP OUTP OUTN INP INN VGP VGN TSP TSN TDP TDN GAP GBP GAN GBN
    ESTHP ESTHN ESTLP ESTLN DP DN OP ON NP NN}

# track lists, one for the channel above each row, lowest track first: the wide nets lowest, which
# keeps their stubs short, each followed by a quiet net, so that the two halves of a differential net
# never run side by side; in sc_network the complementary clocks of its transmission gates come
# first and side by side, so that every stub above crosses both and a plate sampled by a gate gets no
# net charge from their edges; in the comparator the balanced pairs stand mirrored about a VSS
# track, the first pair innermost; these are the orders of the earlier drawing, which a rule chose
set track_lists {
    ota {
        {VON VRF VOP VSS CB0N CT0N CB0P CT0P CB1N CT1N CB1P CT1P CMSENSE}
        {VON IBN VOP P1 CB0N P1B CT0N P2 CB0P P2B CT0P PD CB1N PDB CT1N VCM CB1P VDD CT1P VSS CMSENSE}
        {SN BT0 SP BT1 IBP VDD VRF}
        {FN BD0 FP BD1 VON BT0 VOP BT1 GA IBP SN PDB GB VCP SP VDD VRF XCP}
        {FN BD0 FP BD1 VON CMCTRL VOP IBN CMSENSE PD GB VCP GA VSS}
        {FN CMCTRL FP IBN VSS}
        {FN IBP FP TAIL VIN VDD VIP}
    }
    sc_network {
        {P1D P1DB P2E P2EB PD BALN VCM BULN VDD BALP VSS BULP BRLN VREFN BRLP VREFP}
        {P1D P1DB P2E P2EB PD BAHN VCM BUHN VDD BAHP VSS BUHP BRHN VREFN BRHP VREFP}
        {GAN P2 GAP VDD GBN VSS GBP EHI RST ELO RSTB P2D STEER}
        {P1D P1DB P1 GAN P2 GAP PD GBN VDD GBP VSS INN INP TDN TDP TSN TSP VGN VGP BDAN P2D BDAP RST BDBN
            VCMI BDBP VREFN BSN VREFP BSP}
        {P1D P1DB P2E P2EB PD ESTHN VCM ESTHP VDD ESTLN VSS ESTLP INN INP OUTN OUTP BAHN BULN BAHP BULP
            BALN RST BALP RSTB BUHN VREFP BUHP}
    }
    comparator {
        {CLK TAIL VSS}
        {DP INP VSS INN DN TAIL}
        {NP DP OP VSS ON DN NN VDD CLK}
        {NP VSS NN VDD CLR OUT Q QB SET}
    }
    bias {
        {NB VDD NZ VSS NX VCMI NY1 VR NY2 VX}
        {IBP1 PD NY2 VDD IBP2 VSS NZ IREF PA NB SU NX VCMI NY1 VX}
        {PB PD PY2 PDB PX VDD SU VSS PY1 VX}
        {IBN1 VDD PX IBN2 PY1 PA PY2 PB}
        {IREF VSS PB NB VCMI PA}
        {VR VSS}
    }
}

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# terminal: via1 on each m1 pad, an m2 strap through them to the column, via2 there
proc terminal {net column ybot ytop pads} {
    global stubs row
    set left [expr {$column - 0.15}]
    set right [expr {$column + 0.15}]
    foreach pad $pads {
        lassign $pad x1 x2
        rect via1 $x1 $ybot $x2 $ytop
        if {$x1 < $left} {set left $x1}
        if {$x2 > $right} {set right $x2}
    }
    set short [expr {0.16 / ($ytop - $ybot) - ($right - $left)}]
    if {$short > 0} {set left [expr {$left - $short}]}
    rect metal2 $left $ybot $right $ytop
    rect via2 [expr {$column - 0.15}] $ybot [expr {$column + 0.15}] $ytop
    lappend stubs($row) [list $net $column $ybot metal3]
}

# magic names a generated cell after a short hash of its parameters, and a second parameter set with
# the same hash silently gets the first one's layout, so every generated cell is renamed at once
proc generate {name device args} {
    if {[cellname list exists $name] eq "0"} {
        cellname rename [magic::gencell_makecell sg13g2::$device {*}$args] $name
    }
    return $name
}

# generated device cells are cached by their parameters
# the gate contacts of a finger under 0.3 um reach too close to its diffusion contacts, so they are
# shortened and left unstrapped
proc device_cell {type width length fingers guard} {
    global cells
    set key "$type $width $length $fingers $guard"
    if {![info exists cells($key)]} {
        set gates {conn_gates 1 polycov 100}
        if {$width < 0.3} {set gates {conn_gates 0 polycov 80}}
        set name [generate [string map {. p} ${type}mos_w${width}_l${length}_f${fingers}_g$guard] \
            sg13_lv_${type}mos w $width l $length nf $fingers \
            guard $guard topc 1 botc 1 full_metal 1 {*}$gates doports 1 \
            viasrc 0 viadrn 0 viagate 0]
        load $name
        select top cell
        set bbox [box values]
        if {$fingers == 1} {set first D; set second S} else {set first D0; set second S1}
        findlabel $first
        lassign [box values] x0 yc
        findlabel $second
        set pitch [expr {[lindex [box values] 0] - $x0}]
        set cells($key) [list $name $bbox $x0 $yc $pitch]
    }
    return $cells($key)
}

# place one device with its left edge at x in the current row and wire its terminals to stub columns
# a device without its own guard ring sits in the shared ring of its group and has no bulk stub
proc place_device {instance type width length fingers nets x {guard 1} {mirror 0}} {
    global top rowy rowtop stub_pitch placed_top
    lassign [device_cell $type $width $length $fingers $guard] name bbox x0 yc pitch
    load $top
    lassign $bbox bx1 by1 bx2 by2
    set last [expr {$x0 + $fingers * $pitch}]
    # a single finger under 1 um has no room for two straps across it, so source and gate leave
    # to the left and drain and bulk to the right, with source and drain straps side by side
    set narrow [expr {$width < 1 && $fingers == 1}]
    if {$narrow} {
        set cg [expr {$x0 - 1.35}]
        set cs [expr {$x0 - 0.45}]
        set cd [expr {$last + 0.51}]
        set cb [expr {$last + 1.41}]
    } else {
        set cb [expr {$last + 0.51}]
        set cs [expr {$cb - $stub_pitch}]
        set cd [expr {$cb - 2 * $stub_pitch}]
        set cg [expr {$cb - 3 * $stub_pitch}]
    }
    set low [expr {min($bx1, $cg - 0.3)}]
    if {$guard} {set high [expr {max($bx2, $cb + 0.3)}]} else {set high [expr {max($bx2, $cs + 0.45, $cd + 0.45)}]}

    # a mirrored device has its terminals reflected about the middle of its cell, which is symmetric
    set sense [expr {$mirror ? -1 : 1}]
    set axis [expr {$mirror ? $bx1 + $bx2 : 0}]
    if {$mirror} {lassign [list [expr {$axis - $high}] [expr {$axis - $low}]] low high}
    set ox [snap [expr {$x - $low}]]
    set oy [snap [expr {$rowy - $by1}]]
    box values 0 0 0 0
    getcell $name child 0 0 parent ${ox}um ${oy}um
    identify $instance
    set placed_top [expr {$oy + $by2}]
    if {$placed_top > $rowtop} {set rowtop $placed_top}
    set at [list apply {{ox axis sense u} {expr {$ox + $axis + $sense * $u}}} $ox $axis $sense]
    set span [list apply {{at a b} {lsort -real [list [{*}$at $a] [{*}$at $b]]}} $at]

    lassign $nets drain gate source bulk
    set bottom [expr {$oy + $yc - $width / 2.0}]
    # the drain takes the inner stripes, so that an even finger count leaves it no outer diffusion
    set sources {}
    set drains {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x0 + $k * $pitch}]
        set pad [{*}$span [expr {$xs - 0.13}] [expr {$xs + 0.13}]]
        if {$k % 2} {lappend drains $pad} else {lappend sources $pad}
    }
    set pad_height 0.3
    if {$width < 0.3} {
        # the pads grow to the metal1 minimum area, and the source pad drops below the channel to keep
        # metal2 spacing to the gate strap above it
        set pad_height 0.36
        set sy [expr {$bottom - 0.33}]
        set dy [expr {$width / 2.0 - 0.15}]
    } elseif {$narrow} {
        set sy [expr {$bottom + $width / 2.0 - 0.15}]
        set dy [expr {$width / 2.0 - 0.15}]
    } else {
        set sy [expr {$bottom + 0.07}]
        # the drain strap sits mid-finger, away from the source strap, where the finger is wide enough
        if {$width < 2} {set dy 0.58} else {set dy [expr {$width / 2.0 - 0.15}]}
    }
    terminal $source [{*}$at $cs] $sy [expr {$sy + $pad_height}] $sources
    terminal $drain [{*}$at $cd] [expr {$bottom + $dy}] [expr {$bottom + $dy + $pad_height}] $drains
    set gx [expr {$x0 + $pitch / 2.0}]

    # the lower gate contact alone is under the metal1 minimum area at 0.13 um
    rect metal1 {*}[lindex [{*}$span [expr {$gx - 0.3}] [expr {$gx + 0.3}]] 0] [expr {$bottom - 0.3}] \
        {*}[lindex [{*}$span [expr {$gx - 0.3}] [expr {$gx + 0.3}]] 1] [expr {$bottom - 0.14}]
    set gy [expr {$bottom + $width + 0.115}]
    terminal $gate [{*}$at $cg] $gy [expr {$gy + 0.21}] [list [{*}$span [expr {$gx - 0.15}] [expr {$gx + 0.15}]]]

    if {!$guard} {return [expr {$ox + $high}]}

    # bulk tap on the right edge of the guard ring, the left one where mirrored
    set tx [expr {$last + 0.36}]
    set ty [expr {$bottom + $width}]
    if {$narrow} {set ty [expr {$bottom - 0.3}]}
    terminal $bulk [{*}$at $cb] [expr {$ty - 0.5}] $ty [list [{*}$span $tx [expr {$tx + 0.3}]]]
    return [expr {$ox + $high}]
}

# tap ring around a matched group, in an n-well for p devices, with its bulk stub on the right edge
proc tap_ring {type bulk x1 y1 x2 y2} {
    global rowtop
    set w 0.36
    if {$type eq "n"} {set tap psc} else {set tap nsc}
    rect $tap $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $tap $x1 [expr {$y2 - $w}] $x2 $y2
    rect $tap $x1 $y1 [expr {$x1 + $w}] $y2
    rect $tap [expr {$x2 - $w}] $y1 $x2 $y2
    if {$type eq "p"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
        set y2 [expr {$y2 + 0.4}]
    }
    if {$y2 > $rowtop} {set rowtop $y2}
    set column [expr {$x2 - 0.18}]
    terminal $bulk $column [expr {$y2 - 1.4}] [expr {$y2 - 0.9}] [list [list [expr {$column - 0.15}] [expr {$column + 0.15}]]]
}

proc place_cell {name x} {
    global top rowy rowtop
    load $name
    select top cell
    set bbox [box values]
    load $top
    lassign $bbox bx1 by1 bx2 by2
    set ox [snap [expr {$x - $bx1}]]
    set oy [snap [expr {$rowy - $by1}]]
    box values 0 0 0 0
    getcell $name child 0 0 parent ${ox}um ${oy}um
    if {$oy + $by2 > $rowtop} {set rowtop [expr {$oy + $by2}]}
    return [list $ox $oy $bbox]
}

# mim capacitor: bottom plate up on metal5 at its left edge, top plate up on TopMetal1 at its middle
proc place_cap {instance size top_net bottom_net x} {
    global stubs row
    set name [generate [string map {. p} cmim_$size] cap_cmim w $size l $size doports 1]
    lassign [place_cell $name $x] ox oy bbox
    identify $instance
    lassign $bbox bx1 by1 bx2 by2
    set left [expr {$ox + $bx1}]
    set high [expr {$oy + $by2}]
    lappend stubs($row) [list $bottom_net [expr {$left + 0.3}] [expr {$high - 0.3}] metal5]
    lappend stubs($row) [list $top_net [expr {$ox + ($bx1 + $bx2) / 2.0}] [expr {$high - 1.2}] metal6]
    return [expr {$ox + $bx2}]
}

# kit standard cells read from their gds; each pin gets a via pad inside its lef shape and a stub column:
# pin, pad x1 x2 y1 y2, column, all relative to the cell origin
set kit_pins {
    sg13g2_inv_1 {
        A {0.32 0.615 1.535 1.835 -0.45} Y {0.855 1.085 2.5 2.8 -1.35}
        VDD {1.0 1.3 3.63 3.93 1.15} VSS {1.0 1.3 -0.15 0.15 2.05}
    }
    sg13g2_nand2_1 {
        B {0.33 0.62 1.535 1.835 -0.45} Y {0.83 1.09 2.5 2.8 -1.35} A {1.29 1.59 1.535 1.835 2.4}
        VDD {1.0 1.3 3.63 3.93 1.15} VSS {1.0 1.3 -0.15 0.15 3.3}
    }
    sg13g2_nor2_1 {
        A {0.36 0.66 1.535 1.835 -0.45} B {1.26 1.56 1.535 1.835 2.4} Y {1.26 1.56 2.5 2.8 -1.35}
        VDD {1.0 1.3 3.63 3.93 1.15} VSS {1.0 1.3 -0.15 0.15 3.3}
    }
    sg13g2_nor2b_1 {
        B_N {0.29 0.6 1.535 1.835 -0.45} A {1.75 2.04 1.535 1.835 2.85} Y {1.75 2.04 2.5 2.8 -1.35}
        VDD {1.0 1.3 3.63 3.93 1.15} VSS {1.0 1.3 -0.15 0.15 3.75}
    }
    sg13g2_buf_2 {
        X {0.975 1.235 2.0 2.3 -0.45} A {1.79 2.09 1.535 1.835 2.85}
        VDD {1.0 1.3 3.63 3.93 1.15} VSS {1.0 1.3 -0.15 0.15 3.75}
    }
    sg13g2_or2_1 {
        A {0.9 1.2 1.635 1.895 -0.45} B {0.84 1.08 2.3 2.6 -1.35} X {1.85 2.15 2.6 2.9 2.85}
        VDD {1.0 1.3 3.63 3.93 1.15} VSS {1.0 1.3 -0.15 0.15 3.75}
    }
    sg13g2_and2_1 {
        A {0.2 0.68 0.5 0.8 -0.45} B {0.82 1.12 1.535 1.835 -1.35} X {2.04 2.275 2.5 2.8 2.95}
        VDD {1.0 1.3 3.63 3.93 1.15} VSS {1.6 1.9 -0.15 0.15 3.85}
    }
}

proc place_kit_cell {instance cell pins x} {
    global kit_pins
    set table [dict get $kit_pins $cell]
    set left [tcl::mathfunc::min 0 {*}[lmap {pin spec} $table {lindex $spec 4}]]
    set right [tcl::mathfunc::max {*}[lmap {pin spec} $table {lindex $spec 4}]]
    lassign [place_cell $cell [expr {$x - $left + 0.6}]] ox oy
    identify $instance
    dict for {pin net} $pins {
        lassign [dict get $table $pin] x1 x2 y1 y2 column
        terminal $net [expr {$ox + $column}] [expr {$oy + $y1}] [expr {$oy + $y2}] \
            [list [list [expr {$ox + $x1}] [expr {$ox + $x2}]]]
    }
    return [expr {$ox + $right + 0.3}]
}

# resistors from the kit's klayout pcells, turned to lie along the row: magic's own generators leave
# EXTBlock out of the gds
proc place_resistor {instance device width length ends x} {
    global env root
    set name [string map {. p} ${device}_w${width}_l${length}]
    if {[cellname list exists $name] eq "0"} {
        set ::env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
        # the kit's pcell library writes a fixed file name in the temporary folder, so builds
        # that run at once (the planted faults) get a folder each
        file mkdir pcell_tmp
        set ::env(TMPDIR) [file normalize pcell_tmp]
        exec klayout -zz -r $root/layout/pcell.py -rd device=$device -rd name=$name \
            -rd "params=w=${width}u l=${length}u b=0" -rd angle=90 -rd out=$name.gds
        gds read $name.gds
    }
    lassign [place_cell $name [expr {$x + 0.2}]] ox oy
    identify $instance
    lassign $ends low high
    set ybot [expr {$oy + 0.02}]
    set ytop [expr {$oy + $width - 0.02}]
    set low_x [expr {$ox + 0.28}]
    set high_x [expr {$ox - $length - 0.28}]
    terminal $low $low_x $ybot $ytop [list [list [expr {$low_x - 0.15}] [expr {$low_x + 0.15}]]]
    terminal $high $high_x $ybot $ytop [list [list [expr {$high_x - 0.15}] [expr {$high_x + 0.15}]]]
    return [expr {$ox + 1.0}]
}

# matched groups: units of the two devices placed ABBA ABBA, or in the order that the first device
# gives, with dummies at the ends, in one tap ring; the dummies are tied to the bulk, so that LVS
# drops them
proc place_group {pair type gap x} {
    global rowy placed_top
    lassign $pair first second
    lassign $first name_a - width length fingers units nets_a - order
    lassign $second name_b - - - - - nets_b
    set unit_width [expr {double($width) / $fingers}]
    set unit_fingers [expr {$fingers / $units}]
    set bulk [lindex $nets_a 3]
    set dummy [list $bulk $bulk $bulk $bulk]
    set inset 0.76
    set base $rowy
    set rowy [expr {$base + $inset}]
    set start $x
    set x [place_device D${name_a}L $type $unit_width $length 1 $dummy [expr {$x + $inset}] 0]
    if {$order eq ""} {
        for {set k 0} {$k < $units} {incr k} {
            if {$k % 2} {lappend order b a} else {lappend order a b}
        }
    } else {
        set order [split $order ""]
    }
    # in a given order the second half is mirrored, so that the group is a mirror image of itself
    # with its two devices exchanged
    set mirrored [expr {[lindex $first 8] ne ""}]
    set count(a) 0
    set count(b) 0
    set k 0
    foreach side $order {
        if {$side eq "a"} {set name $name_a; set nets $nets_a} else {set name $name_b; set nets $nets_b}
        set mirror [expr {$mirrored && 2 * $k >= [llength $order]}]
        set x [place_device ${name}_$count($side) $type $unit_width $length $unit_fingers $nets [expr {$x + $gap}] 0 $mirror]
        incr count($side)
        incr k
    }
    set x [place_device D${name_a}R $type $unit_width $length 1 $dummy [expr {$x + $gap}] 0 $mirrored]
    set rowy $base
    set right [expr {$x + $inset}]
    tap_ring $type $bulk $start $base $right [expr {$placed_top + $inset}]
    return $right
}

# a matched group is placed where its second device is listed; a single device whose group is the
# word mirror is placed mirrored
proc place_row {gap devices {x 0}} {
    global unit_gap
    set groups {}
    foreach device $devices {
        set group [lindex $device 7]
        if {$group ne "" && $group ne "mirror"} {
            dict lappend groups $group $device
            set pair [dict get $groups $group]
            if {[llength $pair] == 2} {
                set x [expr {[place_group $pair [lindex $pair 0 1] $unit_gap $x] + $gap}]
            }
            continue
        }
        lassign $device name type
        switch $type {
            cap {
                lassign $device name - size top_net bottom_net
                set x [place_cap $name $size $top_net $bottom_net $x]
            }
            kit {
                lassign $device name - cell pins
                set x [place_kit_cell $name $cell $pins $x]
            }
            rppd {
                lassign $device name - width length ends
                set x [place_resistor $name $type $width $length $ends [expr {$x + 1.0}]]
            }
            default {
                lassign $device name type width length fingers units nets
                set x [place_device $name $type [expr {double($width) / $fingers}] $length $fingers $nets $x \
                    1 [expr {$group eq "mirror"}]]
            }
        }
        set x [expr {$x + $gap}]
    }
    dict for {group pair} $groups {
        if {[llength $pair] != 2} {error "group $group of a row holds [llength $pair] devices, not two"}
    }
    return $x
}

# wiring: a channel above each row holds one metal4 track per net of the row, in the order of the
# cell's track list; wide nets get an empty track on each side, and a stub of a balanced pair runs
# up to the higher of the pair's two tracks, so that both nets carry the same stub length
proc draw_channel {index} {
    global stubs tracks track_pitch rowtop wide_nets balanced track_list
    set y [expr {$rowtop + 1.5}]
    set tracks($index) [dict create]
    set order [lindex $track_list $index]
    set nets [lsort -unique [lmap stub $stubs($index) {lindex $stub 0}]]
    foreach net $nets {
        if {$net ni $order} {error "net $net has no place in the track list of channel $index"}
    }
    set previous 0
    foreach net $order {
        if {$net ni $nets} continue
        set wide [expr {$net in $wide_nets}]
        if {($wide || $previous) && [dict size $tracks($index)]} {set y [expr {$y + $track_pitch}]}
        dict set tracks($index) $net $y
        set y [expr {$y + $track_pitch}]
        set previous $wide
    }
    foreach stub $stubs($index) {
        lassign $stub net column ybot layer
        set ty [dict get $tracks($index) $net]
        set high $ty
        foreach pair $balanced {
            if {$net ni $pair} continue
            foreach other $pair {
                if {[dict exists $tracks($index) $other]} {set high [expr {max($high, [dict get $tracks($index) $other])}]}
            }
        }
        switch $layer {
            metal3 {
                rect metal3 [expr {$column - 0.15}] $ybot [expr {$column + 0.15}] [expr {$high + 0.3}]
                rect via3 [expr {$column - 0.15}] $ty [expr {$column + 0.15}] [expr {$ty + 0.3}]
            }
            metal5 {
                rect metal5 [expr {$column - 0.15}] $ybot [expr {$column + 0.15}] [expr {$ty + 0.3}]
                rect via4 [expr {$column - 0.15}] $ty [expr {$column + 0.15}] [expr {$ty + 0.3}]
            }
            metal6 {
                rect metal6 [expr {$column - 0.82}] $ybot [expr {$column + 0.82}] [expr {$ty + 1.1}]
                rect via5 [expr {$column - 0.31}] [expr {$ty - 0.16}] [expr {$column + 0.31}] [expr {$ty + 0.46}]
                rect via4 [expr {$column - 0.15}] $ty [expr {$column + 0.15}] [expr {$ty + 0.3}]
            }
        }
    }
    return [expr {$y + 1.5}]
}

# a net in two channels, or a port, climbs a metal5 trunk with a via4 on each of its tracks: where
# the cell places it (x, and the top of a via stack above, or "" for its highest track), else in a
# bank beside the rows, right or left, in the order in which the nets first appear in the track
# lists; each track runs from its stubs to its trunks, and a port is labelled on its first trunk
proc draw_trunks {ports side {places {}}} {
    global stubs tracks channels trunk_pitch wide_nets track_list row_ends
    if {$side eq "right"} {
        set step $trunk_pitch
        set x [expr {[tcl::mathfunc::max {*}$row_ends] + 1.5}]
    } else {
        set step [expr {-$trunk_pitch}]
        set x -1.5
    }
    set trunk_x [dict create]
    set labelled {}
    set bank {}
    foreach net [concat {*}$track_list] {
        if {$net ni $bank} {lappend bank $net}
    }
    foreach net $bank {
        set ys [lmap index $channels {
            if {![dict exists $tracks($index) $net]} continue
            dict get $tracks($index) $net
        }]
        if {![llength $ys] || ([llength $ys] < 2 && $net ni $ports && ![dict exists $places $net])} continue
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {[dict exists $places $net]} {
            set spots [dict get $places $net]
        } else {
            if {$net in $wide_nets} {set x [expr {$x + $step}]}
            set spots [list [list $x ""]]
            set x [expr {$x + $step}]
            if {$net in $wide_nets} {set x [expr {$x + $step}]}
        }
        foreach spot $spots {
            lassign $spot tx top
            if {$top eq ""} {set top $high}
            # at least 0.6 um long, for the metal5 minimum area
            rect metal5 [expr {$tx - 0.15}] $low [expr {$tx + 0.15}] [expr {max($top, $high, $low + 0.3) + 0.3}]
            foreach ty [lsort -unique -real [concat $ys $top]] {
                rect via4 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] [expr {$ty + 0.3}]
            }
            dict lappend trunk_x $net $tx
        }
        if {$net in $ports} {
            set tx [lindex $spots 0 0]
            box values [snap [expr {$tx - 0.15}]]um [snap $low]um [snap [expr {$tx + 0.15}]]um [snap [expr {$low + 0.3}]]um
            label $net c metal5
            port make
        }
    }
    foreach index $channels {
        dict for {net ty} $tracks($index) {
            set xs [lmap stub $stubs($index) {
                if {[lindex $stub 0] ne $net} continue
                lindex $stub 1
            }]
            if {[dict exists $trunk_x $net]} {lappend xs {*}[dict get $trunk_x $net]}
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.6)}]
            rect metal4 $x1 $ty $x2 [expr {$ty + 0.3}]
            # an inner net takes its schematic name once, so that benches can probe it extracted
            if {$net ni $ports && $net ni $labelled} {
                box values [snap $x1]um [snap $ty]um [snap [expr {$x1 + 0.3}]]um [snap [expr {$ty + 0.3}]]um
                label $net c metal4
                lappend labelled $net
            }
        }
    }
    return [dict keys $trunk_x]
}

# kit cells keep their own layers only when read read-only
proc read_kit_cells {} {
    global env
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
}

# capacitor array: m4 tracks carry each row's nets to m3 trunks beside the section or in its spine
# bottom plates drop onto tracks under their row; top plates leave on TopMetal1 into the gap right of
# their unit, where TopVia1 and via4 drop them onto tracks in the gap above the row, so that no top-plate
# track runs under another capacitor's bottom plate
# the gap right of a unit keeps TopMetal1 spacing (1.64 um) between a strap and the next unit's plate
proc array_section {size pitch_y grid xstart trunk_side {order {}}} {
    global array_trunks
    set cell [generate [string map {. p} cmim_$size] cap_cmim w $size l $size doports 1]
    load $cell
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load cap_array
    set plate [expr {$bx2 - $bx1}]
    set pitch_x [expr {$plate + 3.1}]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set section_nets {}
    set section_tops {}
    set track_rows {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        set tops {}
        set unders {}
        foreach unit [lindex $grid $r] {
            lassign $unit top_net bottom_net
            if {$top_net ne "VSS" && $top_net ni $tops} {lappend tops $top_net}
            if {$bottom_net ne "VSS" && $bottom_net ni $unders} {lappend unders $bottom_net}
        }

        # dummies: their top plates drop onto the middle track, where the strap stays on the plate
        # the tracks spread over the plate height, since their side coupling loads the amplifier output
        set unders [linsert $unders [expr {[llength $unders] / 2}] VSS]
        set tracks {}
        set spread [expr {min(1.5, ($plate - 0.9) / ([llength $unders] - 1))}]
        set ty [expr {$y + ($plate - $spread * ([llength $unders] - 1) - 0.3) / 2.0}]
        foreach net $unders {
            lappend tracks $net $ty
            set ty [expr {$ty + $spread}]
        }

        # top-plate tracks in the gap above the row, between VSS shields 1.2 um apart: the highest
        # bottom-plate track of a row (Cd in the sampling rows, the output in the feedback rows) would
        # otherwise couple to the top-plate track above it and add to that capacitor alone, which put
        # the drawn Cs/Cd ratio 1% low
        set ty [expr {$y + $plate + 0.3}]
        lappend tracks VSS $ty
        foreach net $tops {
            set ty [expr {$ty + 1.2}]
            lappend tracks $net $ty
        }
        lappend tracks VSS [expr {$ty + 1.2}]
        foreach net [concat $unders $tops] {
            if {$net ni $section_nets && $net ne "VSS"} {lappend section_nets $net}
            if {$net in $tops && $net ni $section_tops} {lappend section_tops $net}
        }
        lappend track_rows $tracks
    }

    # trunks beside the section or in a spine between its middle columns, one per net, 2 um apart;
    # each top-plate trunk stands between VSS trunks
    if {![llength $order]} {
        foreach net $section_nets {
            if {$net ni $section_tops} {lappend order $net}
        }
        lappend order VSS
        foreach net $section_tops {
            lappend order $net VSS
        }
    }
    set span [expr {2.0 * [llength $order] + 0.6}]
    set spine_after $columns
    set width [expr {$columns * $pitch_x}]
    switch $trunk_side {
        right {set trunk [expr {$xstart + $width + 0.9}]}
        spine {
            set spine_after [expr {$columns / 2 - 1}]
            set trunk [expr {$xstart + ($spine_after + 1) * $pitch_x + 0.3}]
            set width [expr {$width + $span}]
        }
    }

    set reach [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        set tracks [lindex $track_rows $r]
        for {set c 0} {$c < $columns} {incr c} {
            lassign [lindex $grid $r $c] top_net bottom_net
            set x [expr {$xstart + $c * $pitch_x}]
            if {$c > $spine_after} {set x [expr {$x + $span}]}
            box values 0 0 0 0
            getcell $cell child 0 0 parent [snap [expr {$x - $bx1}]]um [snap [expr {$y - $by1}]]um
            set bottom_y [lindex $tracks [expr {[lsearch $tracks $bottom_net] + 1}]]
            set middle [expr {$x + $plate / 2.0}]
            rect via4 [expr {$middle - 0.15}] $bottom_y [expr {$middle + 0.15}] [expr {$bottom_y + 0.3}]
            dict lappend reach "$r $bottom_net" $middle
            set top_y [expr {[lindex $tracks [expr {[lsearch $tracks $top_net] + 1}]] + 0.15}]
            set island [expr {$x + $plate + 1.55}]
            set low [expr {min($top_y - 0.82, $y + 0.8)}]
            set high [expr {max($top_y + 0.82, $y + $plate - 0.8)}]
            rect metal6 [expr {$x + $plate - 0.8}] $low [expr {$island + 0.63}] $high
            rect via5 [expr {$island - 0.31}] [expr {$top_y - 0.31}] [expr {$island + 0.31}] [expr {$top_y + 0.31}]
            rect via4 [expr {$island - 0.15}] [expr {$top_y - 0.15}] [expr {$island + 0.15}] [expr {$top_y + 0.15}]
            dict lappend reach "$r $top_net" $island
        }
    }

    # a signal track runs from its trunk to its furthest via, a VSS track along the whole row
    foreach net $order {
        set low {}
        set high {}
        set r 0
        foreach tracks $track_rows {
            foreach {name ty} $tracks {
                if {$name ne $net} continue
                set xs [list $trunk [expr {$xstart + 0.15}] [expr {$xstart + $width - 0.15}]]
                if {$net ne "VSS"} {set xs [list $trunk {*}[dict get $reach "$r $net"]]}
                rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $ty [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ty + 0.3}]
                rect via3 [expr {$trunk - 0.15}] $ty [expr {$trunk + 0.15}] [expr {$ty + 0.3}]
                if {$low eq "" || $ty < $low} {set low $ty}
                if {$high eq "" || $ty > $high} {set high $ty}
            }
            incr r
        }
        rect metal3 [expr {$trunk - 0.15}] $low [expr {$trunk + 0.15}] [expr {$high + 0.6}]
        box values [snap [expr {$trunk - 0.15}]]um [snap $low]um [snap [expr {$trunk + 0.15}]]um [snap [expr {$low + 0.3}]]um
        label $net c metal3
        dict lappend array_trunks $net [list $trunk $low]
        set trunk [expr {$trunk + 2.0}]
    }
    return [expr {$xstart + $width}]
}

# unit grid of a section with a ring of dummies, bottom row first
proc array_grid {rows patterns last nets ring} {
    set dummy {VSS VSS}
    set grid {}
    set width [expr {2 * [llength [lindex $patterns 0]] + 2}]
    if {[llength [lindex $patterns 0]] % 2} {set width [expr {[llength [lindex $patterns 0]] + 2}]}
    for {set k 0} {$k < $ring} {incr k} {lappend grid [lrepeat $width $dummy]}
    set seen [dict create]
    foreach side $rows {
        if {$side eq "D"} {
            lappend grid [lrepeat $width $dummy]
            continue
        }
        dict incr seen $side
        set index [dict get $seen $side]
        set pattern [lindex $patterns [expr {$index - 1}]]
        if {[llength $pattern] % 2 == 0} {
            if {$index == [llength $patterns] && $last ne ""} {
                set pattern $last
            } else {
                set pattern [concat $pattern [lreverse $pattern]]
            }
        }
        set row [list $dummy]
        foreach unit $pattern {
            if {$unit eq "D"} {lappend row $dummy} else {lappend row [dict get $nets $side $unit]}
        }
        lappend row $dummy
        lappend grid $row
    }
    for {set k 0} {$k < $ring} {incr k} {lappend grid [lrepeat $width $dummy]}
    return $grid
}

proc draw_cap_array {} {
    global array_trunks
    set array_trunks [dict create]
    global main_unit main_pitch main_rows main_patterns main_last main_nets main_trunks
    global estimator_unit estimator_pitch estimator_rows estimator_patterns estimator_nets
    load cap_array
    units microns
    set main [array_grid $main_rows $main_patterns $main_last $main_nets 1]
    set estimator [array_grid $estimator_rows $estimator_patterns "" $estimator_nets 1]
    set right [array_section $main_unit $main_pitch $main 0 spine $main_trunks]
    array_section $estimator_unit $estimator_pitch $estimator [expr {$right + 0.5}] right
}

# rows from the bottom, each with its channel above; returns the top of the last channel
proc draw_rows {cell rows {starts {}}} {
    global top row rowy rowtop stubs tracks channels row_ends track_lists track_list
    set top $cell
    set track_list [dict get $track_lists $cell]
    load $top
    units microns
    set rowy 0
    set channels {}
    set row_ends {}
    set row 0
    foreach spec $rows {
        lassign $spec gap devices
        set stubs($row) {}
        set rowtop $rowy
        set start [lindex $starts $row]
        if {$start eq ""} {set start 0}
        lappend row_ends [place_row $gap $devices $start]
        lappend channels $row
        set rowy [draw_channel $row]
        incr row
    }
    return $rowy
}

# the signal nets climb between the cmfb capacitors near the middle of their stubs, at the places
# that the earlier drawing's search gave them, since a trunk in the bank would lengthen each of their
# tracks by up to 130 um: the outputs, the folding and cascode nodes, the boosters' gates, the inputs
# and the cmfb plates; the bias, clock and supply nets climb in the bank
set ota_trunks {CB0P 4.485 CT0P 17.58 CT1P 40.42 CMSENSE 48.38 VOP 51.76 CB1P 55.8 GA 60.7 SP 62.6
    GB 63.84 SN 66.54 CB0N 66.72 VON 74.16 FP 81.34 CT0N 83.1 FN 84.48 VIP 103.47 CT1N 104.94
    VIN 106.92 CB1N 121.32}

proc draw_ota {} {
    global ota_rows ota_ports ota_trunks
    draw_rows ota $ota_rows
    draw_trunks $ota_ports right [dict map {net x} $ota_trunks {list [list $x ""]}]
    select top cell
    gds write ota.gds
}

# every array net runs on its own trunks from the switch channels up to the array's trunks, and the
# bank stands left of the rows, where the gates and the estimators' reset switches begin;
# ports that no device uses get a labelled metal5 pad right of the rows
proc draw_sc_network {} {
    global sc_rows sc_ports array_trunks
    set height [draw_rows sc_network $sc_rows]
    set base [expr {$height + 2.0}]
    box values 0 0 0 0
    getcell cap_array child 0 0 parent 0 ${base}um
    set places [dict create]
    dict for {net ends} $array_trunks {
        foreach end $ends {
            lassign $end x low
            dict lappend places $net [list $x [expr {$base + $low}]]
        }
    }
    set routed [draw_trunks $sc_ports left $places]
    select top cell
    lassign [box values] - y x
    set x [expr {$x + 2.0}]
    foreach net $sc_ports {
        if {$net in $routed} continue
        rect metal5 $x $y [expr {$x + 0.6}] [expr {$y + 0.6}]
        box values ${x}um ${y}um [expr {$x + 0.6}]um [expr {$y + 0.6}]um
        label $net c metal5
        port make
        set y [expr {$y + 1.5}]
    }
    select top cell
    gds write sc_network.gds
}

# the comparator is drawn twice: first to measure its rows, then with every row centred on the
# widest, so that the two halves of each row mirror each other about one axis
# its trunks stand about that axis: the tail on it, each balanced pair mirrored, and the clock and
# supplies twice, mirrored, since one trunk beside the axis would cross the tracks of one half only
# and its coupling would be an offset
set comparator_trunks {TAIL 0 CLK {-1.2 1.2} VSS {-1.8 1.8} VDD {-2.4 2.4} DP -3.6 DN 3.6
    INP -4.8 INN 4.8 NP -8.4 NN 8.4 OUT -10.8 CLR 10.8}

proc draw_comparator {} {
    global comparator_rows comparator_ports comparator_pairs comparator_trunks balanced row_ends
    global track_pitch trunk_pitch
    set balanced $comparator_pairs
    set pitches [list $track_pitch $trunk_pitch]

    # tracks and trunks at the closest pitch that keeps metal spacing, since the stubs of the latch
    # and drain nodes climb past every track below their own
    set track_pitch 0.6
    set trunk_pitch 0.6
    draw_rows comparator $comparator_rows
    set widths [lmap end $row_ends spec $comparator_rows {expr {$end - [lindex $spec 0]}}]
    set widest [tcl::mathfunc::max {*}$widths]
    set starts [lmap width $widths {snap [expr {($widest - $width) / 2.0}]}]
    load scratch
    cellname delete comparator
    draw_rows comparator $comparator_rows $starts
    set places [dict map {net offsets} $comparator_trunks {
        lmap offset $offsets {list [snap [expr {$widest / 2.0 + $offset}]] ""}
    }]
    draw_trunks $comparator_ports right $places
    set balanced {}
    lassign $pitches track_pitch trunk_pitch
    select top cell
    gds write comparator.gds
}

proc draw_bias {} {
    global bias_rows bias_ports
    draw_rows bias $bias_rows
    draw_trunks $bias_ports right
    select top cell
    gds write bias.gds
}

set balanced {}
read_kit_cells
draw_ota
draw_cap_array
draw_sc_network
draw_comparator
draw_bias
quit -noprompt
