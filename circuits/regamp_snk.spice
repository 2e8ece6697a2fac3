.subckt regamp_snk vdda vssa vbn ref drain casc

* INPUT PAIR
* PMOS pair because ref sits near 0.32 VDDA, 0.96 V at 3.0 V, where an NMOS tail has no room.
* Bulk on the tail to lower VSG. The tail is mirrored from vbn, which is the bias that
* reaches this block.
xbias vbp vbn vssa vssa sg13_hv_nmos w=2u l=1u ng=1        ; one unit, 5 uA
xbiasp vbp vbp vdda vdda sg13_hv_pmos w=6u l=1u ng=1
xtail tail vbp vdda vdda sg13_hv_pmos w=6u l=1u ng=1       ; one unit, 5 uA
xinp dnl ref tail tail sg13_hv_pmos w=10u l=1u ng=2
xinm dnr drain tail tail sg13_hv_pmos w=10u l=1u ng=2

* MIRRORS
xdnl dnl dnl vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xoutn casc dnl vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xdnr dnr dnr vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xfold high dnr vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xhigh high high vdda vdda sg13_hv_pmos w=3u l=1u ng=1
xoutp casc high vdda vdda sg13_hv_pmos w=3u l=1u ng=1

* COMPENSATION
xcc casc vssa cap_cmim w=20u l=20u                          ; 0.6 pF

* WIRE ESTIMATES
cw1 casc vssa 5f   ; wire estimate
.ends regamp_snk
