ota and integrator network, in-band input noise estimate from .noise in each phase

* This is an estimate: ngspice has no periodic noise analysis, so the switched circuit is held in
* one phase, the amplifier's own noise is taken from .noise and the sampled kT/C noise is added.

* supplies and references through their board impedance
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.55
rcm vcmsrc vcm 10
ccm vcm 0 10n
vrefpsrc vrefpsrc 0 0.70
rrefp vrefpsrc vrefp 10
crefp vrefp 0 10n
vrefnsrc vrefnsrc 0 0.40
rrefn vrefnsrc vrefn 10
crefn vrefn 0 10n
iref 0 iref 10u
rref iref 0 100meg
vpd pd 0 0
vrst rst 0 0
vehi ehi 0 0
velo elo 0 0
xbias vdd 0 iref pd ibp1 ibn1 ibp2 ibn2 vcmi bias
xdn ibn2 ibn2 0 0 sg13_lv_nmos w=12u l=1u ng=3 m=1 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xdp ibp2 ibp2 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=1 as=3.4p ad=3.4p ps=22.72u pd=22.72u
btemp tempc 0 v = temper

* zero input at the common mode
vinp inpsrc 0 0.55
rinp inpsrc inp 1k
vinn innsrc 0 0.55
rinn innsrc inn 1k

* phi2 held, altered to phi1 for the second run
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vp2e p2e 0 {vdd}
vp2eb p2eb 0 0

xota vdd 0 xp xn outp outn vcm cms cms ibp1 ibn1 p1 p1b p2 p2b pd ota
xsc vdd 0 inp inn outp outn yp yn vcm vcmi vrefp vrefn p1 p1b p2 p2b p1d p1db p2d p2db p2e p2eb rst
+ esthp esthn estlp estln ehi elo pd sc_network
xnext vdd 0 outp outn vcm vcm vcmi vcmi vcm vcmi vrefp vrefn p1 p1b p2 p2b p1d p1db p2d p2db p2e p2eb 0
+ nhp nhn nlp nln 0 0 pd sc_network
cesthp esthp 0 5f
cesthn esthn 0 5f
cestlp estlp 0 5f
cestln estln 0 5f
cnhp nhp 0 5f
cnhn nhn 0 5f
cnlp nlp 0 5f
cnln nln 0 5f
resthp esthp vcm 1g
resthn esthn vcm 1g
restlp estlp vcm 1g
restln estln vcm 1g
rnhp nhp vcm 1g
rnhn nhn vcm 1g
rnlp nlp vcm 1g
rnln nln vcm 1g

* the amplifier noise is referred to a series source at its positive input
vnin xp yp dc 0 ac 1
vnip xn yn dc 0

* dc paths for the floating virtual grounds and the cmfb node, open from 10 Hz up
vshp outp dcp 0.26
ldcp dcp yn 1e12
vshn outn dcn 0.26
ldcn dcn yp 1e12
bcm cmdc 0 v = (v(outp) + v(outn)) / 2 + v(ibn1) - v(vcm)
lcm cmdc cms 1e12

.control
op
let tk = v(tempc) + 273.15

* phi2 is the integrating phase and sets the estimate. The in-band run writes its input-referred
* noise device by device (the last argument of noise) to noise_band.txt, which
* scripts/noise_estimate.tcl splits into mechanisms. The run above the band gives the output noise
* that the sampling folds into the band, over the noise gain at the band edge; it starts at the
* band edge because the held phase integrates the gate and junction current noise at the virtual
* grounds without bound at low frequency, which would swamp it
noise v(outp, outn) vnin dec 10 78125 1g
setplot noise1
let gain_edge = onoise_spectrum[0] / inoise_spectrum[0]
* ngspice ends a sweep at its last point below the stop frequency, which from 10 Hz at 20 points a
* decade is 70.8 kHz; from 9.83536 Hz the 78th point is the band edge, 78125 Hz
noise v(outp, outn) vnin dec 20 9.83536 78126 1
setplot noise4
print all > noise_band.txt

* phi1, printed for reference
alter vp1 dc = op1.v(vdd)
alter vp1b dc = 0
alter vp1d dc = op1.v(vdd)
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2b dc = op1.v(vdd)
alter vp2d dc = 0
alter vp2db dc = op1.v(vdd)
alter vp2e dc = 0
alter vp2eb dc = op1.v(vdd)
noise v(outp, outn) vnin dec 20 9.83536 78126
setplot noise6

* scripts/noise_estimate.tcl takes the amplifier's in-band noise, plus its noise above the band
* folded into the band, and refers it to the input through (Cs + Cd) / Cs: the top plates
* are reset to VCMI, not to the virtual ground, so nothing cancels it
let osr = 64
let cs = 350e-15
let cd = 800e-15
let kt = 1.380649e-23 * op1.tk
let refer = (cs + cd) / cs

* kT/C of Cs, sampled and transferred, and of Cd, differential, folded into the band
let ktc_v2 = (2 * 2 * kt / cs + 2 * 2 * kt * cd / cs^2) / osr
let ktc_uv = 1e6 * sqrt(ktc_v2)

* the held in-band figures of phi2 and phi1 with every mechanism, for reference
let ota_band_phi2_uv = 1e6 * noise4.inoise_total
let ota_band_phi1_uv = 1e6 * inoise_total
let ota_above_uv = 1e6 * noise2.onoise_total / noise1.gain_edge
let gain = noise1.gain_edge
echo "gain_edge = $&gain"
echo "refer = $&refer"
echo "osr = $&osr"
echo "ktc_uv = $&ktc_uv"
echo "ota_band_phi2_uv = $&ota_band_phi2_uv"
echo "ota_band_phi1_uv = $&ota_band_phi1_uv"
echo "ota_above_uv = $&ota_above_uv"
.endc
.end
