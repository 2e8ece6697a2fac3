.subckt regamp_src vdda vssa vbp ref drain casc

* INPUT PAIR
* NMOS pair because ref sits near 0.68 VDDA, 2.04 V at 3.0 V, where a PMOS tail has no room.
* Three mirrors carry the pair current down to the cascode gate, which sits near 0.6 V. The
* tail is mirrored from vbp, which is the bias that reaches this block.
xbias vbn vbp vdda vdda sg13_hv_pmos w=6u l=1u ng=1        ; one unit, 5 uA
xbiasn vbn vbn vssa vssa sg13_hv_nmos w=2u l=1u ng=1
xtail tail vbn vssa vssa sg13_hv_nmos w=2u l=1u ng=1       ; one unit, 5 uA
xinp upl ref tail vssa sg13_hv_nmos w=10u l=1u ng=2
xinm upr drain tail vssa sg13_hv_nmos w=10u l=1u ng=2

* MIRRORS
xupl upl upl vdda vdda sg13_hv_pmos w=3u l=1u ng=1
xoutp casc upl vdda vdda sg13_hv_pmos w=3u l=1u ng=1
xupr upr upr vdda vdda sg13_hv_pmos w=3u l=1u ng=1
xfold low upr vdda vdda sg13_hv_pmos w=3u l=1u ng=1
xlow low low vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xoutn casc low vssa vssa sg13_hv_nmos w=2u l=2u ng=1

* COMPENSATION
* The dominant pole sits on the cascode gate, so the drain node pole stays well outside the crossover.
xcc casc vdda cap_cmim w=20u l=20u                          ; 0.6 pF

* WIRE ESTIMATES
cw1 casc vssa 5f   ; wire estimate
.ends regamp_src
