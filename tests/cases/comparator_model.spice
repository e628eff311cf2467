* stand-in for the comparator benches' circuit, with trip points, delays and supply charge known in
* closed form; the test puts .param off_high, off_low and off_quant ahead of it and the bench's
* .control block after it

vsupply vdd 0 1.2
vhigh vddh 0 1.2
vlow vddl 0 1.2
rhigh vddh 0 1meg
rlow vddl 0 2meg

vap aps 0 0.7
rap aps outp 1
van ans 0 0.4
ran ans outn 1
vup ups 0 0.55
rup ups inp 1
vun uns 0 0.55
run uns inn 1
vqp qp 0 0.5505
vqn qn 0 0.5495

vclkc clkc 0 pwl(0 0 9.2n 0 9.4n 1.2 15.2n 1.2 15.4n 0)
vp1db p1db 0 pwl(0 1.2 1.2n 1.2 1.4n 0 9.2n 0 9.4n 1.2)

* the high output rises 1.5 ns after the clock once a + 7/8 u exceeds 0.3 V + off_high, the low
* one 2.5 ns after it once a + 7/8 u is below -0.3 V + off_low, the quantizer 2 ns after p1db;
* the edges come from sources, so the time steps land on them
vedge_high edge_high 0 pwl(0 0 10.75n 0 10.85n 1.2)
vedge_low edge_low 0 pwl(0 0 11.75n 0 11.85n 1.2)
vedge_quant edge_quant 0 pwl(0 0 11.25n 0 11.35n 1.2)
bhigh ehi 0 v = (v(outp) - v(outn) + 0.875 * (v(inp) - v(inn)) > 0.3 + off_high) ? v(edge_high) : 0
blow elo 0 v = (v(outp) - v(outn) + 0.875 * (v(inp) - v(inn)) < -0.3 + off_low) ? v(edge_low) : 0
bquant q 0 v = (v(qp) - v(qn) > off_quant) ? v(edge_quant) : 0
