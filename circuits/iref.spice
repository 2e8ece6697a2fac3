.subckt iref vdda vssa vbp vcm sense res vbsrc vbsnk refp refn

* DRAIN REFERENCES
* 0.68 and 0.32 VDDA leave 0.35 V or more across each cascode at 3.0 V.
xrd1 vdda refp vssa rppd w=0.5u l=1016u b=0                  ; 0.68 VDDA
xrd2 refp refn vssa rppd w=0.5u l=1143u b=0
xrd3 refn vssa vssa rppd w=0.5u l=1016u b=0                  ; 0.32 VDDA

* AMPLIFIER
* The resistor top (res) and the amplifier input (sense) are separate pins so that the
* loop can be opened at a gate in a testbench. They are tied at the top level.
xtail tail vbp vdda vdda sg13_hv_pmos w=3u l=1u ng=1        ; half a unit, 2.5 uA
xinp mirror sense tail tail sg13_hv_pmos w=4u l=1u ng=1
xinm vbsrc vcm tail tail sg13_hv_pmos w=4u l=1u ng=1
xlodl mirror mirror vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xlodr vbsrc mirror vssa vssa sg13_hv_nmos w=2u l=2u ng=1

* REFERENCE BRANCH
* The pass device is one source unit, so its gate is the source bias. VCM over R sets the unit current.
xpass res vbsrc vdda vdda sg13_hv_pmos w=5.4u l=11.2u ng=1     ; copy of a source unit
xrset res vssa vssa rppd w=1u l=1385u b=0                    ; 361 kOhm for 4.5 uA at 3.3 V, sets the 100 mV unit with drv's window
xcc vbsrc vdda cap_cmim w=52u l=52u                          ; 4 pF, dominant pole of the loop

* SINK BRANCH
* Near 16/16.25 of a unit because the sink carries the code-8 trim leg on top of its sixteen
* units. The last 0.1% puts nominal at code 8 at every corner (-0.00, +0.05 and -0.00%).
xcopy vbsnk vbsrc vdda vdda sg13_hv_pmos w=5.315u l=11.2u ng=1  ; copy of a source unit, narrowed
xdsnk1 vbsnk vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1    ; four copies of a sink unit
xdsnk2 vbsnk vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xdsnk3 vbsnk vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1
xdsnk4 vbsnk vbsnk vssa vssa sg13_hv_nmos w=0.9u l=28u ng=1

* WIRE ESTIMATES
cw1 vbsrc vdda 10f   ; wire estimate
cw2 vbsnk vssa 10f   ; wire estimate
cw3 res vssa 5f      ; wire estimate
.ends iref
