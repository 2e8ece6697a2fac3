.subckt gatefilt vdda vssa rst rstb vbsrc vbsnk vbsrcf vbsnkf

* SOURCE GATES
* 318 kOhm and 10 pF alone would give 50 kHz. With the main and trim-leg gates behind them
* (about 6 pF on the sink) and the iref diode, the corner is near 31 kHz and the time constant
* 5 to 6.5 us, still far below the sample rate.
xrsrc vbsrc vbsrcf vssa rppd w=0.5u l=612u b=0
xcsrc vbsrcf vdda cap_cmim w=81.6u l=81.6u                   ; 10 pF, returned to vdda like the source

* SINK GATES
xrsnk vbsnk vbsnkf vssa rppd w=0.5u l=612u b=0
xcsnk vbsnkf vssa cap_cmim w=81.6u l=81.6u

* BYPASS DURING REFRESH
* The resistors are shorted while REFRESH is high, which includes reset, because the sink
* filter with the trim-leg gates behind it took 29 us to start. No pulse flows then, and the
* sample that the capacitors keep is no larger than their own kT/C noise.
xbsrc vbsrc rstb vbsrcf vdda sg13_hv_pmos w=1u l=0.5u ng=1   ; about 10 kOhm, against 89 kOhm of the iref diode
xbsnk vbsnk rst vbsnkf vssa sg13_hv_nmos w=1u l=0.5u ng=1

* CHARGE COMPENSATION
* Each bypass switch leaves its channel charge on the filter capacitor when REFRESH ends,
* which stepped the gates by about 0.1 mV and decayed with the filter's 5 to 6.5 us through every
* updown run. A half-size dummy on the filtered side, driven in antiphase, takes it back.
xdsrc vbsrcf rst vbsrcf vdda sg13_hv_pmos w=0.5u l=0.5u ng=1   ; half of xbsrc
xdsnk vbsnkf rstb vbsnkf vssa sg13_hv_nmos w=0.5u l=0.5u ng=1  ; half of xbsnk

* WIRE ESTIMATES
cw1 vbsrcf vssa 10f   ; wire estimate
cw2 vbsnkf vssa 10f   ; wire estimate
.ends gatefilt
