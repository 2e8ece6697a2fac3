.subckt bias vdda vssa vbn vbp
* PARAMETERS
.param rdeg_len=85u

* BETA MULTIPLIER
* Unit devices of the contract, so mirrors elsewhere copy them exactly.
xm1 vbn vbn vssa vssa sg13_hv_nmos w=2u l=1u ng=1
xm2 vbp vbn src vssa sg13_hv_nmos w=8u l=1u ng=4      ; four units, gm set by R
xm3 vbp vbp vdda vdda sg13_hv_pmos w=6u l=1u ng=1
xm4 vbn vbp vdda vdda sg13_hv_pmos w=6u l=1u ng=1
xr1 src vssa vssa rppd w=1u l={rdeg_len} b=0   ; 22 kOhm sets 5 uA a branch

* START-UP
* The pull-up is long and weak so that its standing current stays under 1 uA.
xms1 kick vssa vdda vdda sg13_hv_pmos w=0.5u l=40u ng=1
xms2 kick vbn vssa vssa sg13_hv_nmos w=2u l=1u ng=1
xms3 vbp kick vssa vssa sg13_hv_nmos w=1u l=1u ng=1

* WIRE ESTIMATES
cw1 vbn vssa 5f   ; wire estimate
cw2 vbp vdda 5f   ; wire estimate
.ends bias
