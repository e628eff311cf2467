estimator comparator and quantizer decision times through the sc_network summing plates
.options method=gear
* 1 TOhm from every node to ground (1 pA at 1 V): without it the operating point of the network
* at ss_cold failed in gmin, source and transient stepping
.options rshunt=1e12

vsupply vdd 0 {vdd}
vhigh vddh 0 {vdd}
vlow vddl 0 {vdd}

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

* quantizer input a2, 1 mV about vcm
vqp qps 0 0.5505
rqp qps qp 500
vqn qns 0 0.5495
rqn qns qn 500

* one cycle from late phi2: plates released, tracked, then the decision window
* p2, p2d and p1 switch no estimator plate, so they move with p2e and p1d, and the rise of
* p2 and p2d is left out
vp2 p2s 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0)
vp2b p2bs 0 pwl(0 0 0.2n 0 0.4n {vdd})
vp2d p2ds 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0)
vp2db p2dbs 0 pwl(0 0 0.2n 0 0.4n {vdd})
vp2e p2es 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0)
vp2eb p2ebs 0 pwl(0 0 0.2n 0 0.4n {vdd})
vp1 p1s 0 pwl(0 0 1.2n 0 1.4n {vdd} 9.2n {vdd} 9.4n 0 17.2n 0 17.4n {vdd})
vp1b p1bs 0 pwl(0 {vdd} 1.2n {vdd} 1.4n 0 9.2n 0 9.4n {vdd} 17.2n {vdd} 17.4n 0)
vp1d p1ds 0 pwl(0 0 1.2n 0 1.4n {vdd} 9.2n {vdd} 9.4n 0)
vp1db p1dbs 0 pwl(0 {vdd} 1.2n {vdd} 1.4n 0 9.2n 0 9.4n {vdd})
vclkc clkcs 0 pwl(0 0 9.2n 0 9.4n {vdd} 15.2n {vdd} 15.4n 0)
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

* comparators on their own supplies, loaded as in the stage and the modulator
xhigh vddh 0 esthp esthn clkc p1 ehi comparator
xlow vddl 0 estlp estln clkc p1 elo comparator
xwire_ehi ehi 0 cparasitic C=15f
xwire_elo elo 0 cparasitic C=15f
xquant vdd 0 qp qn p1db p1 q comparator
xwire_q q 0 cparasitic C=15f

* output latches start cleared, so that a few gmin steps find the operating point
.nodeset v(xhigh.q)=0 v(xhigh.qb)={vdd} v(xlow.q)=0 v(xlow.qb)={vdd} v(ehi)=0 v(elo)=0
+ v(xquant.q)=0 v(xquant.qb)={vdd} v(q)=0

.control
* ngspice's own order of operating-point methods: with noopiter and 5 gmin steps, which took a
* fifth of the iterations on the schematics, the extracted cells found no operating point at
* ss_cold (gmin, source and transient stepping failed)
save v(ehi) v(elo) v(q) v(clkc) v(p1db) i(vhigh) i(vlow)

let half = 0
let out = 0
let tdec = 0
let charge = 0
let ulev = 0
let center = 0
let window = 0
let steps = 0
let lo = 0
let hi = 0
let mid = 0
let level = 0
let pass = 0
let k = 0
let side = 0
let found = 0
let trip_high = 0
let trip_low = 0
let trip_u = 0
let found_high = 0
let found_low = 0
let found_u = 0
let decision_high = -1
let decision_low = -1
let decision_quantizer = -1
let supply_high = 0
let supply_low = 0

* bisection on a: job 1 is the high comparator, -1 the low one, 2 the high one at u = 0.2 V
foreach job 1 -1 2
  if $job = 2
    let side = 1
    let ulev = 0.2
    let center = trip_high - 0.875 * ulev
    let window = 0.008
    let steps = 5
  else
    let side = $job
    let ulev = 0
    let center = 0.3 * side
    let window = 0.016
    let steps = 7
  end
  let level = 0.55 + ulev / 2
  alter vup dc = $&level
  let level = 0.55 - ulev / 2
  alter vun dc = $&level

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
      tran 1n 13.2n 0 1n
      let half = 0.5 * maximum(v(clkc))
      if side > 0
        meas tran out find v(ehi) at=13.2n
      else
        meas tran out find v(elo) at=13.2n
      end

      * the high comparator fires above its trip point, the low one below
      if (out > half) = (side > 0)
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end

    * a search that never left an end of its window is widened once, except the u check
    let pass = pass + 1
    if lo > center - window & hi < center + window
      let found = 1
      let pass = 2
    end
    if $job = 2
      let pass = 2
    end
    let window = 0.128
    let steps = 10
  end

  if $job = 1
    let trip_high = (lo + hi) / 2
    let found_high = found
  end
  if $job = -1
    let trip_low = (lo + hi) / 2
    let found_low = found
  end
  if $job = 2
    let trip_u = (lo + hi) / 2
    let found_u = found
  end
end

* one whole cycle 1 mV beyond each trip point: decision time and supply charge, and the quantizer
alter vup dc = 0.55
alter vun dc = 0.55
foreach job 1 -1
  let side = $job
  if side > 0
    let mid = trip_high + 0.001
  else
    let mid = trip_low - 0.001
  end
  let level = 0.55 + mid / 2
  alter vap dc = $&level
  let level = 0.55 - mid / 2
  alter van dc = $&level
  tran 1n 18.5n 0 1n
  let half = 0.5 * maximum(v(clkc))
  let tdec = -1
  if side > 0
    meas tran tdec trig v(clkc) val=$&half rise=1 targ v(ehi) val=$&half rise=1
    meas tran charge integ i(vhigh) from=9n to=18.5n
    let decision_high = tdec
    let supply_high = -charge * 10e6
    let tdec = -1
    meas tran tdec trig v(p1db) val=$&half rise=1 targ v(q) val=$&half rise=1
    let decision_quantizer = tdec
  else
    meas tran tdec trig v(clkc) val=$&half rise=1 targ v(elo) val=$&half rise=1
    meas tran charge integ i(vlow) from=9n to=18.5n
    let decision_low = tdec
    let supply_low = -charge * 10e6
  end
end

let offset_mv = 1000 * (trip_high - 0.3)
let offset_low_mv = 1000 * (trip_low + 0.3)
let u_weight = (trip_high - trip_u) / 0.2
let decision_ns = decision_high * 1e9
let decision_low_ns = decision_low * 1e9
let quantizer_ns = decision_quantizer * 1e9
let supply_ua = supply_high * 1e6
let supply_low_ua = supply_low * 1e6
if found_high
  echo "offset_mv = $&offset_mv"
  if decision_high > 0
    echo "decision_ns = $&decision_ns"
  else
    echo "high comparator: no decision 1 mV above its trip point"
  end
else
  echo "high comparator: no trip point within 128 mV of 0.3 V"
end
if found_low
  echo "offset_mv = $&offset_low_mv"
  if decision_low > 0
    echo "decision_ns = $&decision_low_ns"
  else
    echo "low comparator: no decision 1 mV below its trip point"
  end
else
  echo "low comparator: no trip point within 128 mV of -0.3 V"
end
if found_u
  echo "u_weight = $&u_weight"
else
  echo "u weight: trip point at u = 0.2 V more than 8 mV from the 7/8 weight"
end
if decision_quantizer > 0
  echo "quantizer_ns = $&quantizer_ns"
else
  echo "quantizer: no decision at 1 mV"
end
echo "supply_ua = $&supply_ua"
echo "supply_ua = $&supply_low_ua"
.endc
.end
