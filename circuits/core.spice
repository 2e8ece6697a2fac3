.subckt core vdda vssa dump xref vbsrc vbsnk vdp vdn vcasp vcasn wsp dsp wsn dsn
+ selu selub seld seldb rst rstb trim0 trim1 trim2 trim3 vgp vgn intp intn

* SOURCE
* The cascode sits between the regulated drain and the window and dump pair, so vdp and
* the pair's common node cp always carry the cell current and never float.
xsrc1 vdp vbsrc vdda vdda sg13_hv_pmos w=5.4u l=11.2u ng=1     ; gm/I 2.2 at 5 uA, 4 x 60.5 um2
xsrc2 vdp vbsrc vdda vdda sg13_hv_pmos w=5.4u l=11.2u ng=1
xsrc3 vdp vbsrc vdda vdda sg13_hv_pmos w=5.4u l=11.2u ng=1
xsrc4 vdp vbsrc vdda vdda sg13_hv_pmos w=5.4u l=11.2u ng=1
xsrcd1 vdp vdda vdda vdda sg13_hv_pmos w=5.4u l=11.2u ng=1       ; dummy
xsrcd2 vdp vdda vdda vdda sg13_hv_pmos w=5.4u l=11.2u ng=1       ; dummy

xcasp cp vcasp vdp vdda sg13_hv_pmos w=8u l=0.5u ng=1          ; 0.22 V VDSAT, 0.44 V across it at 3.0 V
xswp wp wsp cp vdda sg13_hv_pmos w=10u l=0.5u ng=1           ; window, low is on, 65 mV drop at 3.0 V
xsdp dump dsp cp vdda sg13_hv_pmos w=10u l=0.5u ng=1         ; dump, low is on, as the window

* SINK
xsnk1 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1       ; gm/I 2.25 at 1.25 uA, 16 x 25.2 um2
xsnk2 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk3 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk4 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk5 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk6 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk7 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk8 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk9 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk10 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk11 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk12 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk13 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk14 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk15 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnk16 vdn vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xsnkd1 vdn vssa vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1       ; dummy
xsnkd2 vdn vssa vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1       ; dummy

xcasn cn vcasn vdn vssa sg13_hv_nmos w=4u l=0.5u ng=1          ; 0.18 V VDSAT, 0.47 V across it at 3.0 V
xswn wn wsn cn vssa sg13_hv_nmos w=2u l=0.5u ng=1            ; window, high is on, 38 mV drop at 3.0 V
xsdn dump dsn cn vssa sg13_hv_nmos w=2u l=0.5u ng=1          ; dump, high is on, as the window

* TRIM LEGS
* Leg k is one device of the sink unit's width and 2^(5-k) times its length, about 0.2% of
* the sink for trim0. A leg always conducts and is steered to vdn or to vdda. Switching it
* off instead changes the gate leakage of the leg that the sink bias supplies.
xtinp0 trimb0 trim0 vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xtinn0 trimb0 trim0 vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtsw0 vdn trim0 t0_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtoff0 vdda trimb0 t0_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xt0 t0_0 vbsnk vssa vssa sg13_hv_nmos w=0.9u l=896u ng=1   ; 32 sink units long

xtinp1 trimb1 trim1 vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xtinn1 trimb1 trim1 vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtsw1 vdn trim1 t1_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtoff1 vdda trimb1 t1_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xt1 t1_0 vbsnk vssa vssa sg13_hv_nmos w=0.9u l=448u ng=1   ; 16 sink units long

xtinp2 trimb2 trim2 vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xtinn2 trimb2 trim2 vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtsw2 vdn trim2 t2_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtoff2 vdda trimb2 t2_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xt2 t2_0 vbsnk vssa vssa sg13_hv_nmos w=0.9u l=224u ng=1   ; 8 sink units long

xtinp3 trimb3 trim3 vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xtinn3 trimb3 trim3 vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtsw3 vdn trim3 t3_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xtoff3 vdda trimb3 t3_0 vssa sg13_hv_nmos w=1u l=0.5u ng=1
xt3 t3_0 vbsnk vssa vssa sg13_hv_nmos w=0.9u l=112u ng=1    ; 4 sink units long

* DIRECTION SELECT
* UP sends the source to vgn and the sink to vgp, DOWN swaps them. The selected gate holds
* the window drain at its virtual ground between pulses.
xsupn wp selu vgn vssa sg13_hv_nmos w=2u l=0.5u ng=1
xsupp wp selub vgn vdda sg13_hv_pmos w=4u l=0.5u ng=1
xsdpn wp seld vgp vssa sg13_hv_nmos w=2u l=0.5u ng=1
xsdpp wp seldb vgp vdda sg13_hv_pmos w=4u l=0.5u ng=1
xsunn wn selu vgp vssa sg13_hv_nmos w=2u l=0.5u ng=1
xsunp wn selub vgp vdda sg13_hv_pmos w=4u l=0.5u ng=1
xsdnn wn seld vgn vssa sg13_hv_nmos w=2u l=0.5u ng=1
xsdnp wn seldb vgn vdda sg13_hv_pmos w=4u l=0.5u ng=1

* RESET
* Both virtual grounds are held from xref during REFRESH, never from vcm.
xrpn vgp rst xref vssa sg13_hv_nmos w=4u l=0.5u ng=1
xrpp vgp rstb xref vdda sg13_hv_pmos w=8u l=0.5u ng=1
xrnn vgn rst xref vssa sg13_hv_nmos w=4u l=0.5u ng=1
xrnp vgn rstb xref vdda sg13_hv_pmos w=8u l=0.5u ng=1

* INTEGRATING CAPACITORS
* Eight 1 pF units a side, the units of the common-centroid array of the drawn core.
xcintp1 vgp intp cap_cmim w=25.81u l=25.81u
xcintp2 vgp intp cap_cmim w=25.81u l=25.81u
xcintp3 vgp intp cap_cmim w=25.81u l=25.81u
xcintp4 vgp intp cap_cmim w=25.81u l=25.81u
xcintp5 vgp intp cap_cmim w=25.81u l=25.81u
xcintp6 vgp intp cap_cmim w=25.81u l=25.81u
xcintp7 vgp intp cap_cmim w=25.81u l=25.81u
xcintp8 vgp intp cap_cmim w=25.81u l=25.81u
xcintn1 vgn intn cap_cmim w=25.81u l=25.81u
xcintn2 vgn intn cap_cmim w=25.81u l=25.81u
xcintn3 vgn intn cap_cmim w=25.81u l=25.81u
xcintn4 vgn intn cap_cmim w=25.81u l=25.81u
xcintn5 vgn intn cap_cmim w=25.81u l=25.81u
xcintn6 vgn intn cap_cmim w=25.81u l=25.81u
xcintn7 vgn intn cap_cmim w=25.81u l=25.81u
xcintn8 vgn intn cap_cmim w=25.81u l=25.81u
.ends core
