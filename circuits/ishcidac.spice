.subckt ishcidac vdda vssa vddd vssd clk rst_n code0 code1 code2 code3 trim0 trim1 trim2 trim3
+ take outp outn vcm

* DECODER
xdec vddd vssd clk rst_n code0 code1 code2 code3 clkd up dn dir refresh out track take
+ decoder_cosim

* DRIVERS
xdrv vdda vssa vddd clkd up dn dir refresh track wsp dsp wsn dsn selu selub seld seldb
+ rst rstb trk trkb drv

* DECOUPLING
xdecap vdda vssa vddd vssd decap

* REFERENCES
xvcm vdda vssa vcm vcmgen
xbias vdda vssa vbn vbp bias
xiref vdda vssa vbp vcm irefres irefres vbsrc vbsnk refp refn iref
xfilt vdda vssa rst rstb vbsrc vbsnk vbsrcf vbsnkf gatefilt
xxref vdda vssa vbn vbp vcm xref xref ota_buf

* CURRENT CELLS
* DUMP returns to xref, so the dump current never reaches vcm and the pair's common node
* sees the same level in the window and out of it.
xregp vdda vssa vbp refp vdp vcasp regamp_src
xregn vdda vssa vbn refn vdn vcasn regamp_snk
xcore vdda vssa xref xref vbsrcf vbsnkf vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb
+ rst rstb trim0 trim1 trim2 trim3 vgp vgn intp intn core

* INTEGRATORS
xintp vdda vssa vbn vbp vgp vcm intp rst rstb ota_int
xintn vdda vssa vbn vbp vgn vcm intn rst rstb ota_int

* OUTPUT
xhold vdda vssa trk trkb intp intn hp hn hold
xbufp vdda vssa vbn vbp hp outp outp ota_buf
xbufn vdda vssa vbn vbp hn outn outn ota_buf
.ends ishcidac
