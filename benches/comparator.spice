estimator comparator offsets through the sc_network summing plates
.options method=gear
* 1 TOhm from every node to ground (1 pA at 1 V): without it the operating point of the network
* at ss_cold failed in gmin, source and transient stepping
.options rshunt=1e12

vsupply vdd 0 {vdd}

* references, common modes and virtual grounds through their source resistance
vvcm vcms 0 0.55
rvcm vcms vcm 500
vvcmi vcmis 0 0.35
rvcmi vcmis vcmi 1k
vvrp vrps 0 0.7
rvrp vrps vrefp 200
vvrn vrns 0 0.4
rvrn vrns vrefn 200
vvgp vgps 0 0.35
rvgp vgps vgp 500
vvgn vgns 0 0.35
rvgn vgns vgn 500

* integrator output a on outp/outn and stage input u on inp/inn, set by alter in the search
vap aps 0 0.7
rap aps outp 500
van ans 0 0.4
ran ans outn 500
vup ups 0 0.55
rup ups inp 500
vun uns 0 0.55
run uns inn 500

* one cycle from late phi2: plates released, tracked, then the decision window
* p2, p2d and p1 switch no estimator plate, so they move with p2e and p1d, and the rise of
* p2 and p2d is left out
vp2 p2s 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0)
vp2b p2bs 0 pwl(0 0 0.2n 0 0.4n {vdd})
vp2d p2ds 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0)
vp2db p2dbs 0 pwl(0 0 0.2n 0 0.4n {vdd})
vp2e p2es 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0)
vp2eb p2ebs 0 pwl(0 0 0.2n 0 0.4n {vdd})
vp1 p1s 0 pwl(0 0 1.2n 0 1.4n {vdd} 9.2n {vdd} 9.4n 0)
vp1b p1bs 0 pwl(0 {vdd} 1.2n {vdd} 1.4n 0 9.2n 0 9.4n {vdd})
vp1d p1ds 0 pwl(0 0 1.2n 0 1.4n {vdd} 9.2n {vdd} 9.4n 0)
vp1db p1dbs 0 pwl(0 {vdd} 1.2n {vdd} 1.4n 0 9.2n 0 9.4n {vdd})
vclkc clkcs 0 pwl(0 0 9.2n 0 9.4n {vdd})
rp2 p2s p2 100
rp2b p2bs p2b 100
rp2d p2ds p2d 100
rp2db p2dbs p2db 100
rp2e p2es p2e 100
rp2eb p2ebs p2eb 100
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1d p1ds p1d 100
rp1db p1dbs p1db 100
rclkc clkcs clkc 100

xnetwork vdd 0 inp inn outp outn vgp vgn vcm vcmi vrefp vrefn p1 p1b p2 p2b p1d p1db p2d p2db p2e p2eb 0
+ esthp esthn estlp estln ehi elo 0 sc_network

* comparators loaded as in the stage
xhigh vdd 0 esthp esthn clkc p1 ehi comparator
xlow vdd 0 estlp estln clkc p1 elo comparator
xwire_ehi ehi 0 cparasitic C=15f
xwire_elo elo 0 cparasitic C=15f

* output latches start cleared, so that a few gmin steps find the operating point
.nodeset v(xhigh.q)=0 v(xhigh.qb)={vdd} v(xlow.q)=0 v(xlow.qb)={vdd} v(ehi)=0 v(elo)=0

.control
* trip points at 1e-3 stayed within one 1 mV step of those at 1e-4 at every corner, at half the
* cost; decision times need 1e-4 and come from comparator_timing. With the faster latch (0.26u),
* 2 of 30 samples at 1e-3 stopped with timestep too small as it regenerated, and 1 of 30 extracted
* with the conversion decks' chgtol and trtol added; with 5e-4 and those, all 30 ran
option reltol=5e-4 chgtol=5e-14 trtol=5

* direct Newton fails on the network, and spice3 gmin stepping takes a fifth of the iterations
option noopiter
option gminsteps=5
save v(ehi) v(elo) v(clkc)

let half = 0
let out = 0
let center = 0
let window = 0
let steps = 0
let lo = 0
let hi = 0
let mid = 0
let level = 0
let pass = 0
let k = 0
let found = 0
let trip_high = 0
let trip_low = 0
let found_high = 0
let found_low = 0
let runs = 0

* bisection on a at u = 0: side 1 is the high comparator, side -1 the low one
foreach side 1 -1
  let center = 0.3 * $side
  let window = 0.016
  let steps = 5
  let found = 0
  let pass = 0
  while pass < 2
    let lo = center - window
    let hi = center + window
    let k = 0
    while k < steps
      let mid = (lo + hi) / 2
      let level = 0.55 + mid / 2
      alter vap dc = $&level
      let level = 0.55 - mid / 2
      alter van dc = $&level
      * steps of at most 0.2 ns through the decision: a sample regenerating from near its trip
      * point stopped with timestep too small on 1 ns steps
      tran 0.1n 13.2n 0 0.2n
      let runs = runs + 1
      let half = 0.5 * maximum(v(clkc))
      if $side > 0
        meas tran out find v(ehi) at=13.2n
      else
        meas tran out find v(elo) at=13.2n
      end

      * the high comparator fires above its trip point, the low one below
      if (out > half) = ($side > 0)
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end

    * a search that never left an end of its window is widened once
    let pass = pass + 1
    if lo > center - window & hi < center + window
      let found = 1
      let pass = 2
    end
    let window = 0.128
    let steps = 8
  end

  if $side > 0
    let trip_high = (lo + hi) / 2
    let found_high = found
  else
    let trip_low = (lo + hi) / 2
    let found_low = found
  end
end

let offset_mv = 1000 * (trip_high - 0.3)
let offset_low_mv = 1000 * (trip_low + 0.3)
echo "search_runs = $&runs"
if found_high
  echo "offset_mv = $&offset_mv"
else
  echo "high comparator: no trip point within 128 mV of 0.3 V"
end
if found_low
  echo "offset_low_mv = $&offset_low_mv"
else
  echo "low comparator: no trip point within 128 mV of -0.3 V"
end
.endc
.end
