* hybrid integrator stage: ota, capacitor network and the two estimator comparators
* both stages of the modulator are this cell

.subckt stage VDD VSS INP INN OUTP OUTN VCM VCMI VREFP VREFN IBP IBN
+ P1 P1B P2 P2B P1D P1DB P2D P2DB CLKC P2E P2EB RST PD EHI ELO

* the common-mode loop is closed here, so a bench can open it at the ota ports
xota VDD VSS vgp vgn OUTP OUTN VCM cmfb cmfb IBP IBN P1 P1B P2 P2B PD ota

xnetwork VDD VSS INP INN OUTP OUTN vgp vgn VCM VCMI VREFP VREFN
+ P1 P1B P2 P2B P1D P1DB P2D P2DB P2E P2EB RST esthp esthn estlp estln EHI ELO PD sc_network

* estimator comparators, cleared in phi1
xhigh VDD VSS esthp esthn CLKC P1 EHI comparator
xlow VDD VSS estlp estln CLKC P1 ELO comparator

* wire loads, estimated for a 120 um core
xwire_ehi EHI VSS cparasitic C=15f
xwire_elo ELO VSS cparasitic C=15f
xwire_outp OUTP VSS cparasitic C=20f
xwire_outn OUTN VSS cparasitic C=20f

.ends stage
