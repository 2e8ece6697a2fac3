.subckt regamp_src vdda vssa vbp ref drain casc

* INPUT PAIR
* PMOS pair because ref sits near 0.6 VDDA. Bulk on the tail to lower VSG for headroom at 3.0 V.
xtail tail vbp vdda vdda sg13_hv_pmos w=6u l=1u ng=1       ; one unit, 5 uA
xinp mirror ref tail tail sg13_hv_pmos w=10u l=1u ng=2
xinm casc drain tail tail sg13_hv_pmos w=10u l=1u ng=2

* LOAD
xlodl mirror mirror vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xlodr casc mirror vssa vssa sg13_hv_nmos w=2u l=2u ng=1

* COMPENSATION
* The dominant pole sits on the cascode gates, so the drain node pole stays well outside the crossover.
xcc casc vdda cap_cmim w=20u l=20u                          ; 0.6 pF

* WIRE ESTIMATES
cw1 casc vssa 5f   ; wire estimate
.ends regamp_src
