.subckt drv vdda vssa vddd clk up dn dir refresh track wsp dsp wsn dsn selu selub seld seldb rst rstb trk trkb

* LEVEL SHIFTERS
* Each input drives one pull-down at its gate and the other at its source, with that gate on
* vddd, so no gate is needed in the VDDD domain. The input pin sinks the latch current while
* the latch flips. Pull-downs carry 53 uA at 1.08 V slow_cold against about 12 uA of the long,
* weak pull-ups.
xckpd1 clkl clk vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1
xckpd2 clkh vddd clk vssa sg13_hv_nmos w=2u l=0.45u ng=1
xckpu1 clkh clkl vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xckpu2 clkl clkh vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

xuppd1 upl up vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1
xuppd2 uph vddd up vssa sg13_hv_nmos w=2u l=0.45u ng=1
xuppu1 uph upl vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xuppu2 upl uph vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

xdnpd1 dnl dn vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1
xdnpd2 dnh vddd dn vssa sg13_hv_nmos w=2u l=0.45u ng=1
xdnpu1 dnh dnl vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xdnpu2 dnl dnh vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

xdrpd1 dirl dir vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1
xdrpd2 dirh vddd dir vssa sg13_hv_nmos w=2u l=0.45u ng=1
xdrpu1 dirh dirl vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xdrpu2 dirl dirh vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

xrfpd1 refl refresh vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1
xrfpd2 refh vddd refresh vssa sg13_hv_nmos w=2u l=0.45u ng=1
xrfpu1 refh refl vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xrfpu2 refl refh vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

xtkpd1 trkl track vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1
xtkpd2 trkh vddd track vssa sg13_hv_nmos w=2u l=0.45u ng=1
xtkpu1 trkh trkl vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xtkpu2 trkl trkh vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

* CLOCK PHASES
* Logic gates are minimum size with the PMOS twice the NMOS for equal edges, and delay stages
* are long-channel inverters of about 0.5 ns each, unless a line says otherwise.
* ck rises on the fast edge of the latch, so the clock-high edge that closes every window is
* the sharpest one in the block.
xckn ck clkl vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xckp ck clkl vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

* Copy of ck 1 ns late, which closes the window after dump is on
xck1an cka ck vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1
xck1ap cka ck vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xck1bn ck1 cka vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1
xck1bp ck1 cka vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

* OPENING DELAY
* The window opens about 4.4 ns after the clock falls, so it is 21 ns wide at half swing.
* The delay is a poly and MIM RC, which holds within about 20% over the corners where an
* inverter chain would not.
xrcn rcin clkh vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xrcp rcin clkh vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xrdel rcin rc vssa rppd w=0.5u l=96u b=0                    ; 50 kOhm
xcdel rc vssa cap_cmim w=9.3u l=9.3u                        ; 130 fF
xdlyn dly rc vssa vssa sg13_hv_nmos w=0.5u l=1u ng=1        ; long, to limit the current on the slow ramp
xdlyp dly rc vdda vdda sg13_hv_pmos w=1u l=1u ng=1             ; long, as its NMOS

* Copy of the delay two fast stages late, which turns dump off just after the window is on
* (minimum size, equal PMOS and NMOS widths)
xdl1an dlya dly vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xdl1ap dlya dly vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1
xdl1bn dly1 dlya vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xdl1bp dly1 dlya vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1

* PULSE ENABLE
* up or dn, delayed by three slow stages so that the end of a train, which follows the
* clock edge by the decoder delay, can never cut the last window short
xenn1 ena upl ens vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xenn2 ens dnl vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xenp1 ena upl vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xenp2 ena dnl vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

xen1n en1 ena vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1
xen1p en1 ena vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xen2n en2 en1 vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1
xen2p en2 en1 vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xen3n enb en2 vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1
xen3p enb en2 vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

* WINDOW
* Open from the late edge of the opening delay to the late clock edge, with three PMOS in series
xwin1 win ck1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xwin2 win dly vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xwin3 win enb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xwip1 wia ck1 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xwip2 wib dly wia vdda sg13_hv_pmos w=2u l=0.4u ng=1
xwip3 win enb wib vdda sg13_hv_pmos w=2u l=0.4u ng=1

* DUMP OFF
* Off from the later copy of the opening delay to the late clock edge that also closes the
* window, with three PMOS in series. Dump stays on 0.15 to 0.35 ns into the window (sink and source), so the common
* nodes never float. The overlap must stay that short, because the virtual ground still
* carries about 2 mV of the last pulse when the next window opens, and through the 1.6 ns it
* had before, DUMP passed a charge that differs between the two integrators (0.6 mV of updown
* residual on a mismatch sample). At the closing edge both switches change on the same clock
* edge, and the unequal driver chains leave a 60 ps break (source) and 0.1 ns of overlap (sink).
xdof1 doff ck1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xdof2 doff dly1 vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xdof3 doff enb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xdop1 doa ck1 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xdop2 dob dly1 doa vdda sg13_hv_pmos w=2u l=0.4u ng=1
xdop3 doff enb dob vdda sg13_hv_pmos w=2u l=0.4u ng=1

* SWITCH DRIVERS
* Sized for edges near 0.3 ns into the core's window and dump gates (6u PMOS, 2u NMOS)
xwspn wsp win vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xwspp wsp win vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xwsnn wsn wsp vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xwsnp wsn wsp vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xdsnn dsn doff vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xdsnp dsn doff vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xdspn dsp dsn vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xdspp dsp dsn vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1

* DIRECTION SELECT
* Cross-coupled NOR pair with two PMOS in series. Each side waits for the other's buffered
* output, delayed by two slow stages, so the old pair is off before the new pair turns on.
xdrn dr dirl vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xdrp dr dirl vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xdrbn drb dirh vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xdrbp drb dirh vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

xusn1 upsel drb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xusn2 upsel downfb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xusp1 usa drb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xusp2 upsel downfb usa vdda sg13_hv_pmos w=2u l=0.4u ng=1
xdsn1 downsel dr vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xdsn2 downsel upfb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xdsp1 dsa dr vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xdsp2 downsel upfb dsa vdda sg13_hv_pmos w=2u l=0.4u ng=1

xsubn selub upsel vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xsubp selub upsel vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xsun selu selub vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xsup selu selub vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xsdbn seldb downsel vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xsdbp seldb downsel vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xsdn seld seldb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xsdp seld seldb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

xufan ufa selu vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1
xufap ufa selu vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xufbn upfb ufa vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1
xufbp upfb ufa vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xdfan dfa seld vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1
xdfap dfa seld vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xdfbn downfb dfa vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1
xdfbp downfb dfa vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

* RESET AND HOLD GATES
* rst and rstb drive the two reset switch pairs (4u NMOS, 8u PMOS each) and the gate-filter
* bypass, 50 to 75 fF each with wiring, and trk and trkb the small hold switches
xrsn rst refl vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xrsp rst refl vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xrsbn rstb rst vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xrsbp rstb rst vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1
xtrn trk trkd vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xtrp trk trkd vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

* TRACK DELAY
* TRACK rises on the clock edge that ends REFRESH. The hold capacitors still carry the last
* held level then, and their charge reached the integrators while the follower and reset
* switches were opening, which left 7 mV after a refresh from full scale. The hold now
* closes about 4 ns later, through the same RC as the window delay.
xtdan trka trkl vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xtdap trka trkl vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
xtdr trka trkrc vssa rppd w=0.5u l=96u b=0                    ; 50 kOhm
xtdc trkrc vssa cap_cmim w=9.3u l=9.3u                        ; 130 fF
xtdbn trkd trkrc vssa vssa sg13_hv_nmos w=0.5u l=1u ng=1       ; long, to limit the current on the slow ramp
xtdbp trkd trkrc vdda vdda sg13_hv_pmos w=1u l=1u ng=1
xtrbn trkb trk vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1
xtrbp trkb trk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1

* WIRE ESTIMATES
cwwsp wsp vssa 5f
cwwsn wsn vssa 5f
cwdsp dsp vssa 5f
cwdsn dsn vssa 5f
cwck ck vssa 2f
cwrst rst vssa 5f
cwrstb rstb vssa 5f

* Local gate outputs
cwclkl clkl vssa 2f
cwclkh clkh vssa 2f
cwupl upl vssa 2f
cwuph uph vssa 2f
cwdnl dnl vssa 2f
cwdnh dnh vssa 2f
cwdirl dirl vssa 2f
cwdirh dirh vssa 2f
cwrefl refl vssa 2f
cwrefh refh vssa 2f
cwtrkl trkl vssa 2f
cwtrkh trkh vssa 2f
cwcka cka vssa 2f
cwck1 ck1 vssa 2f
cwrcin rcin vssa 2f
cwrc rc vssa 2f
cwdly dly vssa 2f
cwdlya dlya vssa 2f
cwdly1 dly1 vssa 2f
cwena ena vssa 2f
cwen1 en1 vssa 2f
cwen2 en2 vssa 2f
cwenb enb vssa 2f
cwwin win vssa 2f
cwdoff doff vssa 2f
cwdr dr vssa 2f
cwdrb drb vssa 2f
cwupsel upsel vssa 2f
cwdownsel downsel vssa 2f
cwselub selub vssa 2f
cwselu selu vssa 2f
cwseldb seldb vssa 2f
cwseld seld vssa 2f
cwufa ufa vssa 2f
cwupfb upfb vssa 2f
cwdfa dfa vssa 2f
cwdownfb downfb vssa 2f
cwtrk trk vssa 2f
cwtrka trka vssa 2f
cwtrkrc trkrc vssa 2f
cwtrkd trkd vssa 2f
cwtrkb trkb vssa 2f

* Nodes inside series stacks
cwwia wia vssa 1f
cwwib wib vssa 1f
cwdoa doa vssa 1f
cwdob dob vssa 1f
cwusa usa vssa 1f
cwdsa dsa vssa 1f
cwens ens vssa 1f
.ends drv
