.subckt vcmgen vdda vssa vcm
* DIVIDER
* 635 squares a side gives 165 kOhm, so 10 uA at 3.3 V.
xrtop vdda vcm vssa rppd w=0.5u l=317.5u b=0
xrbot vcm vssa vssa rppd w=0.5u l=317.5u b=0

* DECOUPLING
xc1 vcm vssa cap_cmim w=57.7u l=57.7u   ; 5 pF each, four make 20 pF
xc2 vcm vssa cap_cmim w=57.7u l=57.7u
xc3 vcm vssa cap_cmim w=57.7u l=57.7u
xc4 vcm vssa cap_cmim w=57.7u l=57.7u

* WIRE ESTIMATES
cw1 vcm vssa 20f   ; wire estimate
.ends vcmgen
