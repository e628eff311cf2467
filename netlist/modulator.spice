* second-order hybrid sigma-delta modulator, analog part
* PD and RST come from the digital path on VDDD and enter through kit buffers

.subckt modulator VDDA VDDD VSS INP INN VREFP VREFN VCM IREF CLK PD RST
+ E1HI E1LO E2HI E2LO Q

* digital inputs
xbuf_pd pd_a PD VDDD VSS sg13g2_buf_2
xbuf_rst rst_a RST VDDD VSS sg13g2_buf_2

* bias and phases
xbias VDDA VSS IREF pd_a ibp1 ibn1 ibp2 ibn2 vcmi bias
xclock VDDA VSS CLK pd_a p1 p1b p2 p2b p1d p1db p2d p2db clkc p2e p2eb clockgen

* stage 1 integrates the input, stage 2 integrates A1
xstage1 VDDA VSS INP INN a1p a1n VCM vcmi VREFP VREFN ibp1 ibn1
+ p1 p1b p2 p2b p1d p1db p2d p2db clkc p2e p2eb rst_a pd_a E1HI E1LO stage
xstage2 VDDA VSS a1p a1n a2p a2n VCM vcmi VREFP VREFN ibp2 ibn2
+ p1 p1b p2 p2b p1d p1db p2d p2db clkc p2e p2eb rst_a pd_a E2HI E2LO stage

* quantizer on A2, clocked by P1DB but held in precharge in power-down: A2P and A2N are equal
* there, and a latch left evaluating sits at its balance point and draws 84 uA (ff_hot)
xqclk qclk p1d pd_a VDDA VSS sg13g2_nor2_1
xquant VDDA VSS a2p a2n qclk p1 Q comparator

* phase and bias lines across both stages, estimated
xwire_p1 p1 VSS cparasitic C=40f
xwire_p1b p1b VSS cparasitic C=40f
xwire_p2 p2 VSS cparasitic C=40f
xwire_p2b p2b VSS cparasitic C=40f
xwire_p1d p1d VSS cparasitic C=40f
xwire_p1db p1db VSS cparasitic C=40f
xwire_p2d p2d VSS cparasitic C=40f
xwire_p2db p2db VSS cparasitic C=40f
xwire_clkc clkc VSS cparasitic C=40f
xwire_p2e p2e VSS cparasitic C=40f
xwire_p2eb p2eb VSS cparasitic C=40f

* routes from the bias generator out to both stages, estimated
xwire_ibp1 ibp1 VSS cparasitic C=20f
xwire_ibn1 ibn1 VSS cparasitic C=20f
xwire_ibp2 ibp2 VSS cparasitic C=20f
xwire_ibn2 ibn2 VSS cparasitic C=20f
xwire_vcmi vcmi VSS cparasitic C=80f

* stage 1 outputs to stage 2
xwire_a1p a1p VSS cparasitic C=30f
xwire_a1n a1n VSS cparasitic C=30f

.ends modulator
