.subckt gatefilt vdda vssa vbsrc vbsnk vbsrcf vbsnkf

* SOURCE GATES
* 318 kOhm and 10 pF put the corner near 50 kHz, far below the sample rate.
xrsrc vbsrc vbsrcf vssa rppd w=0.5u l=612u b=0
xcsrc vbsrcf vdda cap_cmim w=81.6u l=81.6u                   ; 10 pF, returned to vdda like the source

* SINK GATES
xrsnk vbsnk vbsnkf vssa rppd w=0.5u l=612u b=0
xcsnk vbsnkf vssa cap_cmim w=81.6u l=81.6u

* WIRE ESTIMATES
cw1 vbsrcf vssa 10f   ; wire estimate
cw2 vbsnkf vssa 10f   ; wire estimate
.ends gatefilt
