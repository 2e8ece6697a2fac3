.subckt core vdda vssa vcm vbsrc vbsnk vdp vdn vcasp vcasn wsp dsp wsn dsn
+ selu selub seld seldb rst rstb trim0 trim1 trim2 trim3 vgp vgn intp intn

* SOURCE
* Switch and cascode wells sit on their own sources, because body effect at 1.3 V of
* source-to-well bias would leave the cascodes no headroom.
* Four 12u x 5u units give 240 um2 of gate area at gm/I near 5 for 19 uA.
xsrc1 vdp vbsrc vdda vdda sg13_hv_pmos w=12u l=5u ng=1
xsrc2 vdp vbsrc vdda vdda sg13_hv_pmos w=12u l=5u ng=1
xsrc3 vdp vbsrc vdda vdda sg13_hv_pmos w=12u l=5u ng=1
xsrc4 vdp vbsrc vdda vdda sg13_hv_pmos w=12u l=5u ng=1

xswp vdp wsp cwp vdp sg13_hv_pmos w=6u l=0.5u ng=1      ; window, low is on
xsdp vdp dsp cdp vdp sg13_hv_pmos w=6u l=0.5u ng=1      ; dump, low is on
xcwp cwp vcasp busp cwp sg13_hv_pmos w=8u l=0.5u ng=1    ; Vov near 0.25 V, kept narrow for the bus capacitance
xcdp cdp vcasp vcm cdp sg13_hv_pmos w=8u l=0.5u ng=1

* SINK
* Sixteen 2u x 13u units give 416 um2 at gm/I near 5. The trim legs below are
* stacks of the same unit, so a stack of n carries about 1/n of a unit.
xsnk1 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk2 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk3 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk4 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk5 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk6 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk7 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk8 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk9 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk10 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk11 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk12 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk13 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk14 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk15 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1
xsnk16 vdn vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1

xswn vdn wsn cwn vssa sg13_hv_nmos w=2u l=0.5u ng=1      ; window, high is on
xsdn vdn dsn cdn vssa sg13_hv_nmos w=2u l=0.5u ng=1      ; dump, high is on
xcwn cwn vcasn busn vssa sg13_hv_nmos w=4u l=0.5u ng=1
xcdn cdn vcasn vcm vssa sg13_hv_nmos w=4u l=0.5u ng=1

* TRIM LEGS
* Leg k is a stack of 2^(5-k) sink units, about 0.2% of the sink for trim0. A leg always
* conducts and is steered to vdn or to vdda. Switching it off instead changes the gate
* leakage of the stack that the sink bias supplies, which moved the sink by 0.3%.
xtinp0 trimb0 trim0 vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xtinn0 trimb0 trim0 vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtsw0 vdn trim0 t0_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtoff0 vdda trimb0 t0_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xt0_0 t0_0 vbsnk t0_1 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_1 t0_1 vbsnk t0_2 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_2 t0_2 vbsnk t0_3 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_3 t0_3 vbsnk t0_4 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_4 t0_4 vbsnk t0_5 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_5 t0_5 vbsnk t0_6 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_6 t0_6 vbsnk t0_7 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_7 t0_7 vbsnk t0_8 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_8 t0_8 vbsnk t0_9 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_9 t0_9 vbsnk t0_10 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_10 t0_10 vbsnk t0_11 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_11 t0_11 vbsnk t0_12 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_12 t0_12 vbsnk t0_13 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_13 t0_13 vbsnk t0_14 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_14 t0_14 vbsnk t0_15 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_15 t0_15 vbsnk t0_16 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_16 t0_16 vbsnk t0_17 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_17 t0_17 vbsnk t0_18 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_18 t0_18 vbsnk t0_19 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_19 t0_19 vbsnk t0_20 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_20 t0_20 vbsnk t0_21 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_21 t0_21 vbsnk t0_22 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_22 t0_22 vbsnk t0_23 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_23 t0_23 vbsnk t0_24 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_24 t0_24 vbsnk t0_25 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_25 t0_25 vbsnk t0_26 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_26 t0_26 vbsnk t0_27 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_27 t0_27 vbsnk t0_28 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_28 t0_28 vbsnk t0_29 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_29 t0_29 vbsnk t0_30 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_30 t0_30 vbsnk t0_31 vssa sg13_hv_nmos w=2u l=13u ng=1
xt0_31 t0_31 vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1

xtinp1 trimb1 trim1 vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xtinn1 trimb1 trim1 vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtsw1 vdn trim1 t1_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtoff1 vdda trimb1 t1_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xt1_0 t1_0 vbsnk t1_1 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_1 t1_1 vbsnk t1_2 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_2 t1_2 vbsnk t1_3 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_3 t1_3 vbsnk t1_4 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_4 t1_4 vbsnk t1_5 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_5 t1_5 vbsnk t1_6 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_6 t1_6 vbsnk t1_7 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_7 t1_7 vbsnk t1_8 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_8 t1_8 vbsnk t1_9 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_9 t1_9 vbsnk t1_10 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_10 t1_10 vbsnk t1_11 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_11 t1_11 vbsnk t1_12 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_12 t1_12 vbsnk t1_13 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_13 t1_13 vbsnk t1_14 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_14 t1_14 vbsnk t1_15 vssa sg13_hv_nmos w=2u l=13u ng=1
xt1_15 t1_15 vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1

xtinp2 trimb2 trim2 vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xtinn2 trimb2 trim2 vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtsw2 vdn trim2 t2_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtoff2 vdda trimb2 t2_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xt2_0 t2_0 vbsnk t2_1 vssa sg13_hv_nmos w=2u l=13u ng=1
xt2_1 t2_1 vbsnk t2_2 vssa sg13_hv_nmos w=2u l=13u ng=1
xt2_2 t2_2 vbsnk t2_3 vssa sg13_hv_nmos w=2u l=13u ng=1
xt2_3 t2_3 vbsnk t2_4 vssa sg13_hv_nmos w=2u l=13u ng=1
xt2_4 t2_4 vbsnk t2_5 vssa sg13_hv_nmos w=2u l=13u ng=1
xt2_5 t2_5 vbsnk t2_6 vssa sg13_hv_nmos w=2u l=13u ng=1
xt2_6 t2_6 vbsnk t2_7 vssa sg13_hv_nmos w=2u l=13u ng=1
xt2_7 t2_7 vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1

xtinp3 trimb3 trim3 vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xtinn3 trimb3 trim3 vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtsw3 vdn trim3 t3_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtoff3 vdda trimb3 t3_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xt3_0 t3_0 vbsnk t3_1 vssa sg13_hv_nmos w=2u l=13u ng=1
xt3_1 t3_1 vbsnk t3_2 vssa sg13_hv_nmos w=2u l=13u ng=1
xt3_2 t3_2 vbsnk t3_3 vssa sg13_hv_nmos w=2u l=13u ng=1
xt3_3 t3_3 vbsnk vssa vssa sg13_hv_nmos w=2u l=13u ng=1

* DIRECTION SELECT
* UP sends the source to vgn and the sink to vgp, DOWN swaps them.
xsupn busp selu vgn vssa sg13_hv_nmos w=2u l=0.5u ng=1
xsupp busp selub vgn vdda sg13_hv_pmos w=4u l=0.5u ng=1
xsdpn busp seld vgp vssa sg13_hv_nmos w=2u l=0.5u ng=1
xsdpp busp seldb vgp vdda sg13_hv_pmos w=4u l=0.5u ng=1
xsunn busn selu vgp vssa sg13_hv_nmos w=2u l=0.5u ng=1
xsunp busn selub vgp vdda sg13_hv_pmos w=4u l=0.5u ng=1
xsdnn busn seld vgn vssa sg13_hv_nmos w=2u l=0.5u ng=1
xsdnp busn seldb vgn vdda sg13_hv_pmos w=4u l=0.5u ng=1

* RESET
xrpn vgp rst intp vssa sg13_hv_nmos w=4u l=0.5u ng=1
xrpp vgp rstb intp vdda sg13_hv_pmos w=8u l=0.5u ng=1
xrnn vgn rst intn vssa sg13_hv_nmos w=4u l=0.5u ng=1
xrnp vgn rstb intn vdda sg13_hv_pmos w=8u l=0.5u ng=1

* INTEGRATING CAPACITORS
xcintp vgp intp cap_cmim w=73u l=73u                     ; 8 pF
xcintn vgn intn cap_cmim w=73u l=73u

* WIRE ESTIMATES
cwbp busp vssa 2f      ; wire estimate
cwbn busn vssa 2f      ; wire estimate
cwdp vdp vssa 10f      ; wire estimate
cwdn vdn vssa 10f      ; wire estimate
cwgp vgp vssa 20f      ; wire estimate
cwgn vgn vssa 20f      ; wire estimate
.ends core
