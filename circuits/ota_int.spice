.subckt ota_int vdda vssa vbn vbp x inp out rst rstb

* OFFSET STORAGE
* During REFRESH the amplifier is a follower and x is held from its own reference, so the
* storage capacitor and the integrating capacitor (x to out) keep the same offset sample.
* The follower switch opens on the same edge as the reset switches of the core. Its charge
* moves every x node alike and depends on the offset only through the channel level, so no
* order of opening is needed.
xcs x inm cap_cmim w=36.5u l=36.5u                            ; 2 pF
xfn inm rst out vssa sg13_hv_nmos w=4u l=0.45u ng=1           ; minimum length, so Ron with Cs stays far above the follower crossover
xfp inm rstb out vdda sg13_hv_pmos w=8u l=0.4u ng=1

* INPUT PAIR
xtail tail vbp vdda vdda sg13_hv_pmos w=24u l=1u ng=4        ; four unit copies, 20 uA
xinm foldn inm tail tail sg13_hv_pmos w=40u l=1u ng=4        ; wide, so near weak inversion
xinp foldp inp tail tail sg13_hv_pmos w=40u l=1u ng=4

* FOLDED CASCODE
xsinkl foldn vbn vssa vssa sg13_hv_nmos w=8u l=1u ng=4       ; four unit copies, 20 uA
xsinkr foldp vbn vssa vssa sg13_hv_nmos w=8u l=1u ng=4
xcasnl mirror vcasn foldn vssa sg13_hv_nmos w=10u l=0.5u ng=2
xcasnr gaten vcasn foldp vssa sg13_hv_nmos w=10u l=0.5u ng=2
xtopl topl mirror vdda vdda sg13_hv_pmos w=12u l=1u ng=2     ; two unit copies, 10 uA a branch
xtopr topr mirror vdda vdda sg13_hv_pmos w=12u l=1u ng=2
xcaspl mirror vcasp topl vdda sg13_hv_pmos w=20u l=0.5u ng=2
xcaspr gatep vcasp topr vdda sg13_hv_pmos w=20u l=0.5u ng=2

* CLASS-AB CONTROL
xabn gatep vabn gaten vssa sg13_hv_nmos w=4u l=1u
xabp gaten vabp gatep vdda sg13_hv_pmos w=12u l=1u

* OUTPUT STAGE
xoutn out gaten vssa vssa sg13_hv_nmos w=40u l=0.5u ng=4      ; 8 x its bias replica, 40 uA idle
xoutp out gatep vdda vdda sg13_hv_pmos w=120u l=0.5u ng=8

* MILLER COMPENSATION
xccn out compn cap_cmim w=16.4u l=16.4u                      ; 0.4 pF
xrzn compn gaten vssa rppd w=1u l=6u b=0                    ; 1.6 kOhm, near 1/gm of the output stage
xccp out compp cap_cmim w=16.4u l=16.4u
xrzp compp gatep vssa rppd w=1u l=6u b=0

* CASCODE BIAS
xbcasn vcasn vbp vdda vdda sg13_hv_pmos w=6u l=1u            ; unit, 5 uA
xdcasn vcasn vcasn vssa vssa sg13_hv_nmos w=1u l=2u          ; W/L 0.5 puts the gate near 1.0 V
xbcasp vcasp vbn vssa vssa sg13_hv_nmos w=2u l=1u            ; unit, 5 uA
xdcasp vcasp vcasp vdda vdda sg13_hv_pmos w=2.5u l=2u        ; source 1.05 V below vdda

* CLASS-AB BIAS
xbabn vabn vbp vdda vdda sg13_hv_pmos w=6u l=1u
xdabn2 vabn vabn stackn vssa sg13_hv_nmos w=4u l=1u          ; replica of xabn
xdabn1 stackn stackn vssa vssa sg13_hv_nmos w=5u l=0.5u      ; xoutn / 8
xbabp vabp vbn vssa vssa sg13_hv_nmos w=2u l=1u
xdabp2 vabp vabp stackp vdda sg13_hv_pmos w=12u l=1u         ; replica of xabp
xdabp1 stackp stackp vdda vdda sg13_hv_pmos w=15u l=0.5u     ; xoutp / 8

.ends ota_int
