.subckt hold vdda vssa trk trkb intp intn hp hn

* POSITIVE SIDE
xswnp intp trk hp vssa sg13_hv_nmos w=1.5u l=0.5u     ; PMOS wider by 5:3, which cancels the channel charge at VCM
xswpp intp trkb hp vdda sg13_hv_pmos w=2.5u l=0.5u
xcapp hp vssa cap_cmim w=36.5u l=36.5u              ; 2 pF

* NEGATIVE SIDE
xswnn intn trk hn vssa sg13_hv_nmos w=1.5u l=0.5u
xswpn intn trkb hn vdda sg13_hv_pmos w=2.5u l=0.5u
xcapn hn vssa cap_cmim w=36.5u l=36.5u

.ends hold
