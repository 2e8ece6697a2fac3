.subckt decap vdda vssa vddd vssd

* ANALOG SUPPLY
* drv draws up to 0.47 pC within 3 ns at typical, faster than the bond wire refills, so
* 506 pF keeps every such step under 1 mV.
xca1 vdda vssa cap_cmim w=75u l=75u   ; 8.4 pF
xca2 vdda vssa cap_cmim w=75u l=75u
xca3 vdda vssa cap_cmim w=75u l=75u
xca4 vdda vssa cap_cmim w=75u l=75u
xca5 vdda vssa cap_cmim w=75u l=75u
xca6 vdda vssa cap_cmim w=75u l=75u
xca7 vdda vssa cap_cmim w=75u l=75u
xca8 vdda vssa cap_cmim w=75u l=75u
xca9 vdda vssa cap_cmim w=75u l=75u
xca10 vdda vssa cap_cmim w=75u l=75u
xca11 vdda vssa cap_cmim w=75u l=75u
xca12 vdda vssa cap_cmim w=75u l=75u
xca13 vdda vssa cap_cmim w=75u l=75u
xca14 vdda vssa cap_cmim w=75u l=75u
xca15 vdda vssa cap_cmim w=75u l=75u
xca16 vdda vssa cap_cmim w=75u l=75u
xca17 vdda vssa cap_cmim w=75u l=75u
xca18 vdda vssa cap_cmim w=75u l=75u
xca19 vdda vssa cap_cmim w=75u l=75u
xca20 vdda vssa cap_cmim w=75u l=75u
xca21 vdda vssa cap_cmim w=75u l=75u
xca22 vdda vssa cap_cmim w=75u l=75u
xca23 vdda vssa cap_cmim w=75u l=75u
xca24 vdda vssa cap_cmim w=75u l=75u
xca25 vdda vssa cap_cmim w=75u l=75u
xca26 vdda vssa cap_cmim w=75u l=75u
xca27 vdda vssa cap_cmim w=75u l=75u
xca28 vdda vssa cap_cmim w=75u l=75u
xca29 vdda vssa cap_cmim w=75u l=75u
xca30 vdda vssa cap_cmim w=75u l=75u
xca31 vdda vssa cap_cmim w=75u l=75u
xca32 vdda vssa cap_cmim w=75u l=75u
xca33 vdda vssa cap_cmim w=75u l=75u
xca34 vdda vssa cap_cmim w=75u l=75u
xca35 vdda vssa cap_cmim w=75u l=75u
xca36 vdda vssa cap_cmim w=75u l=75u
xca37 vdda vssa cap_cmim w=75u l=75u
xca38 vdda vssa cap_cmim w=75u l=75u
xca39 vdda vssa cap_cmim w=75u l=75u
xca40 vdda vssa cap_cmim w=75u l=75u
xca41 vdda vssa cap_cmim w=75u l=75u
xca42 vdda vssa cap_cmim w=75u l=75u
xca43 vdda vssa cap_cmim w=75u l=75u
xca44 vdda vssa cap_cmim w=75u l=75u
xca45 vdda vssa cap_cmim w=75u l=75u
xca46 vdda vssa cap_cmim w=75u l=75u
xca47 vdda vssa cap_cmim w=75u l=75u
xca48 vdda vssa cap_cmim w=75u l=75u
xca49 vdda vssa cap_cmim w=75u l=75u
xca50 vdda vssa cap_cmim w=75u l=75u
xca51 vdda vssa cap_cmim w=75u l=75u
xca52 vdda vssa cap_cmim w=75u l=75u
xca53 vdda vssa cap_cmim w=75u l=75u
xca54 vdda vssa cap_cmim w=75u l=75u
xca55 vdda vssa cap_cmim w=75u l=75u
xca56 vdda vssa cap_cmim w=75u l=75u
xca57 vdda vssa cap_cmim w=75u l=75u
xca58 vdda vssa cap_cmim w=75u l=75u
xca59 vdda vssa cap_cmim w=75u l=75u
xca60 vdda vssa cap_cmim w=75u l=75u

* LOGIC SUPPLY
* The decoder's output buffers draw up to 0.076 pC within 3 ns, so 101 pF.
xcd1 vddd vssd cap_cmim w=75u l=75u
xcd2 vddd vssd cap_cmim w=75u l=75u
xcd3 vddd vssd cap_cmim w=75u l=75u
xcd4 vddd vssd cap_cmim w=75u l=75u
xcd5 vddd vssd cap_cmim w=75u l=75u
xcd6 vddd vssd cap_cmim w=75u l=75u
xcd7 vddd vssd cap_cmim w=75u l=75u
xcd8 vddd vssd cap_cmim w=75u l=75u
xcd9 vddd vssd cap_cmim w=75u l=75u
xcd10 vddd vssd cap_cmim w=75u l=75u
xcd11 vddd vssd cap_cmim w=75u l=75u
xcd12 vddd vssd cap_cmim w=75u l=75u
.ends decap
