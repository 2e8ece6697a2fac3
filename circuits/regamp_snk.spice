.subckt regamp_snk vdda vssa vbn ref drain casc

* INPUT PAIR
xtail tail vbn vssa vssa sg13_hv_nmos w=2u l=1u ng=1       ; one unit, 5 uA
xinp mirror ref tail vssa sg13_hv_nmos w=5u l=1u ng=1
xinm casc drain tail vssa sg13_hv_nmos w=5u l=1u ng=1

* LOAD
xlodl mirror mirror vdda vdda sg13_hv_pmos w=6u l=2u ng=1
xlodr casc mirror vdda vdda sg13_hv_pmos w=6u l=2u ng=1

* COMPENSATION
xcc casc vssa cap_cmim w=20u l=20u                          ; 0.6 pF

* WIRE ESTIMATES
cw1 casc vssa 5f   ; wire estimate
.ends regamp_snk
