ota loop gain, common-mode loop gain, dc gain, integrating step settling and headroom

* 10 GOhm from every node to ground (0.1 nA at 1 V): without it the operating point of the network
* at ss_cold failed in gmin, source and transient stepping, and with 1 TOhm that of the extracted
* cells at ff_hot
.options rshunt=1e10

.param transient=0 headroom=0 vgp0=0 vgn0=0 cms0=0 outp0=0 outn0=0

* The operating points start from the levels that the cmfb and the dc paths set. From zero,
* newton, gmin and source stepping all failed at ff, 1.32 V, 100 C with wcs passives.
.nodeset v(outpa)=0.55 v(outna)=0.55 v(ypa)=0.29 v(yna)=0.29

* supplies, and references decoupled as the datasheet asks
* A correcting phi2 draws about 0.24 pC from one reference. On 10 nF that recovered over 100 ns
* and reached the output as twice the reference error.
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.55
rcm vcmsrc vcm 10
ccm vcm 0 100n
vrefpsrc vrefpsrc 0 0.70
rrefp vrefpsrc vrefp 10
crefp vrefp 0 100n
vrefnsrc vrefnsrc 0 0.40
rrefn vrefnsrc vrefn 10
crefn vrefn 0 100n
iref 0 iref 10u
rref iref 0 100meg
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias vdd 0 iref pd ibp1 ibn1 ibp2 ibn2 vcmi bias

* stage input u, +0.25 V differential for the loops and the first step
.param input=0.25
vinp inpsrc 0 {0.55 + input / 2}
rinp inpsrc inp 1k
vinn innsrc 0 {0.55 - input / 2}
rinn innsrc inn 1k

* phases: phi1 at time zero, phi2 from 52 ns to the end of the record
* the dc values hold phi1 for the operating points and are altered for the phi2 ac runs
vp1 p1src 0 dc {vdd} pwl(0 {vdd} 50n {vdd} 50.1n 0)
vp1b p1bsrc 0 dc 0 pwl(0 0 50n 0 50.1n {vdd})
vp1d p1dsrc 0 dc {vdd} pwl(0 {vdd} 51n {vdd} 51.1n 0)
vp1db p1dbsrc 0 dc 0 pwl(0 0 51n 0 51.1n {vdd})
vp2 p2src 0 dc 0 pwl(0 0 52n 0 52.1n {vdd})
vp2b p2bsrc 0 dc {vdd} pwl(0 {vdd} 52n {vdd} 52.1n 0)
vp2d p2dsrc 0 dc 0 pwl(0 0 53n 0 53.1n {vdd})
vp2db p2dbsrc 0 dc {vdd} pwl(0 {vdd} 53n {vdd} 53.1n 0)
vp2e p2esrc 0 dc 0 pwl(0 0 57n 0 57.1n {vdd})
vp2eb p2ebsrc 0 dc {vdd} pwl(0 {vdd} 57n {vdd} 57.1n 0)

* the high estimator decides at 51.5 ns, so each step carries the -0.6 V correction
vehi ehisrc 0 dc 0 pwl(0 0 51.5n 0 51.6n {vdd})
rehi ehisrc ehi 200
velo elosrc 0 0
relo elosrc elo 200
vrst rstsrc 0 0
rrst rstsrc rst 1k

* first stage, loaded by the second stage's sampling and estimator inputs
rp1a p1src p1a 100
rp1ba p1bsrc p1ba 100
rp1da p1dsrc p1da 100
rp1dba p1dbsrc p1dba 100
rp2a p2src p2a 100
rp2ba p2bsrc p2ba 100
rp2da p2dsrc p2da 100
rp2dba p2dbsrc p2dba 100
rp2ea p2esrc p2ea 100
rp2eba p2ebsrc p2eba 100
xotaa vdd 0 xpa xna outpa outna vcm cmya cmxa ibp1 ibn1 p1a p1ba p2a p2ba pd ota
xsca vdd 0 inp inn outpa outna ypa yna vcm vcmi vrefp vrefn p1a p1ba p2a p2ba p1da p1dba p2da p2dba p2ea p2eba rst
+ esthpa esthna estlpa estlna ehi elo pd sc_network
xnext vdd 0 outpa outna vcm vcm vcmi vcmi vcm vcmi vrefp vrefn p1a p1ba p2a p2ba p1da p1dba p2da p2dba p2ea p2eba 0
+ nhp nhn nlp nln 0 0 pd sc_network

* comparator inputs, with a leakage path that keeps the floating top plates defined in phi1
cesthpa esthpa 0 5f
cesthna esthna 0 5f
cestlpa estlpa 0 5f
cestlna estlna 0 5f
cnhp nhp 0 5f
cnhn nhn 0 5f
cnlp nlp 0 5f
cnln nln 0 5f
resthpa esthpa vcm 1g
resthna esthna vcm 1g
restlpa estlpa vcm 1g
restlna estlna vcm 1g
rnhp nhp vcm 1g
rnhn nhn vcm 1g
rnlp nlp vcm 1g
rnln nln vcm 1g

* loop breaks at the amplifier inputs and between CMSENSE and CMCTRL
vinjpa xpa ypa dc 0 ac 0
vinjna xna yna dc 0 ac 0
iinjpa 0 xpa dc 0 ac 0
iinjna 0 xna dc 0 ac 0
vinjca cmxa cmya dc 0 ac 0
iinjca 0 cmxa dc 0 ac 0

.if (headroom == 1)

* second bias output loaded as the second amplifier would load it
xdn ibn2 ibn2 0 0 sg13_lv_nmos w=12u l=1u ng=3 m=1 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xdp ibp2 ibp2 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=1 as=3.4p ad=3.4p ps=22.72u pd=22.72u

* first amplifier driven open at its inputs, its output common mode held through the cmfb path
vgcm vgc 0 0.29
vdiffp ypa vgc 0
vdiffn yna vgc 0
bcma cmdca 0 v = (v(outpa) + v(outna)) / 2 + v(ibn1) - v(vcm)
vcmshift cmdca cmya 0

.elseif (transient == 0)

* second stage, loaded by the quantizer
rp1b p1src p1b 100
rp1bb p1bsrc p1bb 100
rp1db p1dsrc p1db 100
rp1dbb p1dbsrc p1dbb 100
rp2b p2src p2b 100
rp2bb p2bsrc p2bb 100
rp2db p2dsrc p2db 100
rp2dbb p2dbsrc p2dbb 100
rp2eb p2esrc p2eb 100
rp2ebb p2ebsrc p2ebb 100
xotab vdd 0 xpb xnb outpb outnb vcm cmyb cmxb ibp2 ibn2 p1b p1bb p2b p2bb pd ota
xscb vdd 0 inp inn outpb outnb ypb ynb vcm vcmi vrefp vrefn p1b p1bb p2b p2bb p1db p1dbb p2db p2dbb p2eb p2ebb rst
+ esthpb esthnb estlpb estlnb ehi elo pd sc_network
cqp outpb 0 5f
cqn outnb 0 5f
cesthpb esthpb 0 5f
cesthnb esthnb 0 5f
cestlpb estlpb 0 5f
cestlnb estlnb 0 5f
resthpb esthpb vcm 1g
resthnb esthnb vcm 1g
restlpb estlpb vcm 1g
restlnb estlnb vcm 1g
vinjpb xpb ypb dc 0 ac 0
vinjnb xnb ynb dc 0 ac 0
iinjpb 0 xpb dc 0 ac 0
iinjnb 0 xnb dc 0 ac 0
vinjcb cmxb cmyb dc 0 ac 0
iinjcb 0 cmxb dc 0 ac 0

.nodeset v(outpb)=0.55 v(outnb)=0.55 v(ypb)=0.29 v(ynb)=0.29

* dc paths for the floating virtual grounds and the cmfb node
* The inductors are open from 100 Hz up and make the transient stall, so the transient
* circuit leaves them out and starts from this operating point through .ic instead.
vshpa outpa dcpa 0.26
ldcpa dcpa yna 1e9
vshna outna dcna 0.26
ldcna dcna ypa 1e9
bcma cmdca 0 v = (v(outpa) + v(outna)) / 2 + v(ibn1) - v(vcm)
lcma cmdca cmya 1e9
vshpb outpb dcpb 0.26
ldcpb dcpb ynb 1e9
vshnb outnb dcnb 0.26
ldcnb dcnb ypb 1e9
bcmb cmdcb 0 v = (v(outpb) + v(outnb)) / 2 + v(ibn2) - v(vcm)
lcmb cmdcb cmyb 1e9

.else

* second bias output loaded as the second amplifier would load it
xdn ibn2 ibn2 0 0 sg13_lv_nmos w=12u l=1u ng=3 m=1 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xdp ibp2 ibp2 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=1 as=3.4p ad=3.4p ps=22.72u pd=22.72u
* The outputs start from the operating point too. The held integrator has no dc feedback, and a
* free start rested where this circuit's slightly different bias put it (-0.19 V differential at
* ss, 1.08 V, 100 C with bcs passives).
.ic v(ypa)={vgp0} v(yna)={vgn0} v(cmya)={cms0} v(outpa)={outp0} v(outna)={outn0}

* Estimator top plates start at VREFP, where every P2E of a running modulator leaves them. At the
* operating point leakage holds them near 0.19 V (ss_hot), and the first P2E then drew 1.3 pC
* from VREFP.
.ic v(esthpa)=0.7 v(esthna)=0.7 v(estlpa)=0.7 v(estlna)=0.7 v(nhp)=0.7 v(nhn)=0.7 v(nlp)=0.7
+ v(nln)=0.7

.endif

.control
save v(vdd) v(xpa) v(xna) v(ypa) v(yna) v(outpa) v(outna) v(cmxa) v(cmya) i(vinjpa) i(vinjna) i(vinjca)
+ v(xpb) v(xnb) v(ypb) v(ynb) v(outpb) v(outnb) v(cmxb) v(cmyb) i(vinjpb) i(vinjnb) i(vinjcb)

* phi1 operating point, kept for the transient
op
let vddv = v(vdd)
let vgp0 = v(ypa)
let vgn0 = v(yna)
let cms0 = v(cmya)
let outp0 = v(outpa)
let outn0 = v(outna)
set vgp0 = "$&vgp0"
set vgn0 = "$&vgn0"
set cms0 = "$&cms0"
set outp0 = "$&outp0"
set outn0 = "$&outn0"

set worst_gain = 1e3
set worst_pm = 1e3
set worst_cm = 1e3
foreach phase 1 2
  if $phase = 2
    alter vp1 dc = 0
    alter vp1b dc = op1.vddv
    alter vp1d dc = 0
    alter vp1db dc = op1.vddv
    alter vp2 dc = op1.vddv
    alter vp2b dc = 0
    alter vp2d dc = op1.vddv
    alter vp2db dc = 0
    alter vp2e dc = op1.vddv
    alter vp2eb dc = 0
  end
  foreach s a b

    * differential loop: voltage, then current injection
    alter iinjp$s acmag = 0
    alter iinjn$s acmag = 0
    alter vinjp$s acmag = 0.5
    alter vinjn$s acmag = 0.5
    alter vinjn$s acphase = 180
    ac dec 10 100 10g
    set vplot = $curplot
    let tv = -(v(yp$s) - v(yn$s)) / (v(xp$s) - v(xn$s))
    let gain = db((v(outp$s) - v(outn$s)) / (v(xp$s) - v(xn$s)))
    meas ac gain_dc find gain at=100
    if gain_dc < $worst_gain
      set worst_gain = "$&gain_dc"
    end
    alter vinjp$s acmag = 0
    alter vinjn$s acmag = 0
    alter iinjp$s acmag = 0.5
    alter iinjn$s acmag = 0.5
    alter iinjn$s acphase = 180
    ac dec 10 100 10g
    let iy = i(vinjp$s) - i(vinjn$s)
    let ti = iy / (1 - iy)
    let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
    let loopdb = db(loop)
    let loopph = 180 / pi * cph(loop)
    wrdata loop_{$s}_phi{$phase}.dat loopdb loopph
    meas ac fc when loopdb=0
    meas ac phase_fc find loopph at=fc
    let pm = 180 + phase_fc
    let fc_mhz = fc / 1e6
    echo "pm_{$s}_phi{$phase}_deg = $&pm"
    echo "fc_{$s}_phi{$phase}_mhz = $&fc_mhz"
    if pm < $worst_pm
      set worst_pm = "$&pm"
    end
    alter iinjp$s acmag = 0
    alter iinjn$s acmag = 0

    * common-mode loop
    alter vinjc$s acmag = 1
    ac dec 10 100 10g
    set vplot = $curplot
    let tv = -v(cmy$s) / v(cmx$s)
    alter vinjc$s acmag = 0
    alter iinjc$s acmag = 1
    ac dec 10 100 10g
    let iy = i(vinjc$s)
    let ti = iy / (1 - iy)
    let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
    let loopdb = db(loop)
    let loopph = 180 / pi * cph(loop)
    meas ac fc when loopdb=0
    meas ac phase_fc find loopph at=fc
    let pm = 180 + phase_fc
    let fc_mhz = fc / 1e6
    echo "cm_{$s}_phi{$phase}_deg = $&pm"
    echo "fcm_{$s}_phi{$phase}_mhz = $&fc_mhz"
    if pm < $worst_cm
      set worst_cm = "$&pm"
    end
    alter iinjc$s acmag = 0
  end
end
echo "gain_db = $worst_gain"
echo "phase_margin_deg = $worst_pm"
echo "cm_phase_margin_deg = $worst_cm"

* integrating steps from the phi1 operating point, without the dc paths
* phi2 is held for 250 ns, so that the last sample is the settled output and the settling script
* judges the first 40 ns against it. The second step, at u = +0.55 V, is -0.12 V, where a
* disturbance of fixed size weighs most against the 0.1 % band.
alterparam transient = 1
alterparam vgp0 = $vgp0
alterparam vgn0 = $vgn0
alterparam cms0 = $cms0
alterparam outp0 = $outp0
alterparam outn0 = $outn0
reset
tran 0.1n 302n 52n 0.2n
let vdiff = v(outpa) - v(outna)
meas tran vstart find vdiff at=52n
meas tran vend find vdiff at=302n
let step_v = vend - vstart
echo "step_v = $&step_v"
wrdata settle.dat vdiff

* common-mode excursions of the step within a 10 MHz phi2, edge charges included
let outcm = (v(outpa) + v(outna)) / 2
let incm = (v(ypa) + v(yna)) / 2
meas tran step_out_cm_max_v max outcm from=52n to=100n
meas tran step_out_cm_min_v min outcm from=52n to=100n
meas tran step_input_cm_max_v max incm from=52n to=100n

alterparam input = 0.55
reset
tran 0.1n 302n 52n 0.2n
let vdiff = v(outpa) - v(outna)
meas tran vstart find vdiff at=52n
meas tran vend find vdiff at=302n
let step_small_v = vend - vstart
echo "step_small_v = $&step_small_v"
wrdata settle_small.dat vdiff
alterparam input = 0.25

* dc headroom, with the virtual grounds at the 0.29 V that the integrators settle to
* The gain is the difference of two sweeps 10 uV apart at the input, so the outputs stay near
* their common mode. It falls 3 dB once a device of the input or output branch leaves saturation.
alterparam headroom = 1
reset

* input common mode: the pmos tail leaves saturation
alter vdiffp dc = 5u
dc vgcm 0.1 1.0 0.02
let odp = v(outpa) - v(outna)
set plus = $curplot
alter vdiffp dc = -5u
dc vgcm 0.1 1.0 0.02
let gdb = db(({$plus}.odp - v(outpa) + v(outna)) / 10u)
meas dc gain_at_vg find gdb at=0.29
let gain_limit = gain_at_vg - 3
meas dc input_cm_high_v when gdb=gain_limit fall=last

* both outputs together: the cascodes and their current sources leave saturation
alter vgcm dc = 0.29
alter vdiffp dc = 5u
dc vcmshift -0.35 0.6 0.01
let odp = v(outpa) - v(outna)
set plus = $curplot
alter vdiffp dc = -5u
dc vcmshift -0.35 0.6 0.01
let outcm = (v(outpa) + v(outna)) / 2
let gdb = db(({$plus}.odp - v(outpa) + v(outna)) / 10u)
meas dc gain_at_cm find gdb at=0
let gain_limit = gain_at_cm - 3
meas dc output_low_v find outcm when gdb=gain_limit rise=1
meas dc output_high_v find outcm when gdb=gain_limit fall=last

* differential swing at the output common mode that the cmfb sets
* The input range reaches 0.45 V out at a quarter of the gain, in 200 steps.
let input_span = 1.8 / exp(gain_at_cm / 20 * ln(10))
let input_step = input_span / 100
set input_span = "$&input_span"
set input_step = "$&input_step"
alter vcmshift dc = 0
alter vdiffp dc = 0
dc vdiffp -$input_span $input_span $input_step
let outdiff = v(outpa) - v(outna)
let gdb = db(deriv(outdiff))
meas dc gain_peak max gdb
let gain_limit = gain_peak - 3
meas dc output_swing_v find outdiff when gdb=gain_limit fall=last
meas dc gain_at_full_swing_db find gdb when outdiff=0.45
.endc
.end
