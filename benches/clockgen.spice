clock phases with their switch loads

vsupply vdd 0 {vdd}

* clock and power-down from the bench, through their driver resistance
vclk clks 0 pulse(0 {vdd} 10n 0.3n 0.3n 49.7n 100n)
rclk clks clk 100
vpd pds 0 pwl(0 {vdd} 5n {vdd} 5.3n 0 450n 0 450.3n {vdd})
rpd pds pd 1k

xclock vdd 0 clk pd p1 p1b p2 p2b p1d p1db p2d p2db clkc p2e p2eb clockgen

* switch gates of both stages: 120 um of nmos on each phase, 240 um of pmos on each complement
.subckt swload on off vdd n=20
xn a on b 0 sg13_lv_nmos w={2u*n} l=0.13u ng={n} m=1 as={n*0.68p} ad={n*0.68p} ps={n*4.68u} pd={n*4.68u}
xp a off b vdd sg13_lv_pmos w={4u*n} l=0.13u ng={n} m=1 as={n*1.36p} ad={n*1.36p} ps={n*8.68u} pd={n*8.68u}
va a 0 0.55
vb b 0 0.55
.ends
xl1 p1 p1b vdd swload n=60
xl2 p2 p2b vdd swload n=60
xl3 p1d p1db vdd swload n=60
xl4 p2d p2db vdd swload n=60
xl5 p2e p2eb vdd swload n=30

.subckt clkload clk vdd
xn a clk b 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=1.36p ad=1.36p ps=10.72u pd=10.72u
va a 0 1
vb b 0 0
.ends
xl6 clkc vdd clkload

.control
save v(p1) v(p2) v(p1d) v(p2d) v(p1b) v(p2b) v(clkc) v(p2e) v(p2eb) v(p1db) v(p2db) i(vsupply)

* straight to gmin stepping: at ss with typical passives the direct Newton iteration
* ended with NaN at every node, and every stepping method then failed
option noopiter
tran 50p 600n
let half = 0.5 * maximum(v(p1))

* edges of the third cycle, both sides
meas tran nonoverlap12 trig v(p1) val=$&half fall=1 td=200n targ v(p2) val=$&half rise=1 td=200n
meas tran nonoverlap21 trig v(p2) val=$&half fall=1 td=270n targ v(p1) val=$&half rise=1 td=270n
meas tran p1d_lag trig v(p1) val=$&half fall=1 td=200n targ v(p1d) val=$&half fall=1 td=200n
meas tran p2d_lag trig v(p2) val=$&half rise=1 td=200n targ v(p2d) val=$&half rise=1 td=200n
meas tran clkc_width trig v(clkc) val=$&half rise=1 td=200n targ v(clkc) val=$&half fall=1 td=200n
meas tran clkc_start trig v(p1d) val=$&half fall=1 td=200n targ v(clkc) val=$&half rise=1 td=200n
meas tran clkc_end trig v(p2) val=$&half rise=1 td=200n targ v(clkc) val=$&half fall=1 td=200n
meas tran p2e_gap trig v(clkc) val=$&half fall=1 td=200n targ v(p2e) val=$&half rise=1 td=200n
meas tran p1_high trig v(p1) val=$&half rise=1 td=200n targ v(p1) val=$&half fall=1 td=200n
meas tran isupply avg i(vsupply) from=110n to=410n

* everything low, complements high, once power-down has settled
let pd_phase_v = 0
let pd_comp_v = 2
foreach node p1 p2 p1d p2d clkc p2e
  meas tran vmax max v($node) from=500n to=600n
  if vmax > pd_phase_v
    let pd_phase_v = vmax
  end
end
foreach node p1b p2b p1db p2db p2eb
  meas tran vmin min v($node) from=500n to=600n
  if vmin < pd_comp_v
    let pd_comp_v = vmin
  end
end
meas tran ipd avg i(vsupply) from=500n to=600n

let nonoverlap12_ns = nonoverlap12 * 1e9
let nonoverlap21_ns = nonoverlap21 * 1e9
let p1d_lag_ns = p1d_lag * 1e9
let p2d_lag_ns = p2d_lag * 1e9
let clkc_width_ns = clkc_width * 1e9
let clkc_start_ns = clkc_start * 1e9
let clkc_end_ns = clkc_end * 1e9
let p2e_gap_ns = p2e_gap * 1e9
let p1_high_ns = p1_high * 1e9
let supply_ua = -isupply * 1e6
let powerdown_ua = -ipd * 1e6
echo "nonoverlap12_ns = $&nonoverlap12_ns"
echo "nonoverlap21_ns = $&nonoverlap21_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
echo "clkc_width_ns = $&clkc_width_ns"
echo "clkc_start_ns = $&clkc_start_ns"
echo "clkc_end_ns = $&clkc_end_ns"
echo "p2e_gap_ns = $&p2e_gap_ns"
echo "p1_high_ns = $&p1_high_ns"
echo "supply_ua = $&supply_ua"
echo "powerdown_ua = $&powerdown_ua"
echo "pd_phase_v = $&pd_phase_v"
echo "pd_comp_v = $&pd_comp_v"
.endc
.end
