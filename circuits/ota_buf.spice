.subckt ota_buf vdda vssa vbn vbp inp inm out

* PMOS INPUT PAIR
xtailp tailp vbp vdda vdda sg13_hv_pmos w=12u l=1u ng=2      ; two unit copies, 10 uA
xinmp foldn inm tailp tailp sg13_hv_pmos w=2u l=2u            ; low gm on purpose, the 10 pF load sets the second pole
xinpp foldp inp tailp tailp sg13_hv_pmos w=2u l=2u

* NMOS INPUT PAIR
xtailn tailn vbn vssa vssa sg13_hv_nmos w=4u l=1u ng=2       ; two unit copies, 10 uA
xinmn topl inm tailn vssa sg13_hv_nmos w=2u l=2u
xinpn topr inp tailn vssa sg13_hv_nmos w=2u l=2u

* FOLDED CASCODE
xsinkl foldn vbn vssa vssa sg13_hv_nmos w=6u l=1u ng=3       ; three unit copies, 15 uA
xsinkr foldp vbn vssa vssa sg13_hv_nmos w=6u l=1u ng=3
xcasnl mirror vcasn foldn vssa sg13_hv_nmos w=10u l=0.5u ng=2
xcasnr gaten vcasn foldp vssa sg13_hv_nmos w=10u l=0.5u ng=2
xtopl topl mirror vdda vdda sg13_hv_pmos w=18u l=1u ng=3     ; 15 uA at mid range
xtopr topr mirror vdda vdda sg13_hv_pmos w=18u l=1u ng=3
xcaspl mirror vcasp topl vdda sg13_hv_pmos w=20u l=0.5u ng=2
xcaspr gatep vcasp topr vdda sg13_hv_pmos w=20u l=0.5u ng=2

* CLASS-AB CONTROL
xabn gatep vabn gaten vssa sg13_hv_nmos w=4u l=1u
xabp gaten vabp gatep vdda sg13_hv_pmos w=12u l=1u

* OUTPUT STAGE
xoutn out gaten vssa vssa sg13_hv_nmos w=40u l=0.5u ng=4      ; 8 x its bias replica, 40 uA idle
xoutp out gatep vdda vdda sg13_hv_pmos w=120u l=0.5u ng=8

* MILLER COMPENSATION
xccn out compn cap_cmim w=36.5u l=36.5u                      ; 2 pF
xrzn compn gaten vssa rppd w=1u l=6u b=0                    ; 1.6 kOhm, near 1/gm of the output stage
xccp out compp cap_cmim w=36.5u l=36.5u
xrzp compp gatep vssa rppd w=1u l=6u b=0

* CASCODE BIAS
xbcasn vcasn vbp vdda vdda sg13_hv_pmos w=6u l=1u
xdcasn vcasn vcasn vssa vssa sg13_hv_nmos w=1u l=2u
xbcasp vcasp vbn vssa vssa sg13_hv_nmos w=2u l=1u
xdcasp vcasp vcasp vdda vdda sg13_hv_pmos w=2.5u l=2u

* CLASS-AB BIAS
xbabn vabn vbp vdda vdda sg13_hv_pmos w=6u l=1u
xdabn2 vabn vabn stackn vssa sg13_hv_nmos w=4u l=1u
xdabn1 stackn stackn vssa vssa sg13_hv_nmos w=5u l=0.5u
xbabp vabp vbn vssa vssa sg13_hv_nmos w=2u l=1u
xdabp2 vabp vabp stackp vdda sg13_hv_pmos w=12u l=1u
xdabp1 stackp stackp vdda vdda sg13_hv_pmos w=15u l=0.5u

.ends ota_buf
