supply current of each block over three samples on the decoder's schedule

* SLOT TIMING
* Slot k starts with the rising clock edge at k*tslot, and bench logic edges follow it by 1 ns.
.param tslot=50.86n
.param tedge=0.5n
.param tlogic=1n
.func at(k) = {k*tslot + tlogic}

* SUPPLIES
.include benches/supply.spice
vsupa supa 0 {vdd}
vsupd supd 0 {vddd}

* BENCH PATTERN
* REFRESH and TRACK high in slots 0 to 4, as in reset, then three samples that start in slots
* 5, 37 and 69: one UP pulse, two DOWN pulses and one UP pulse, right-aligned to slot 15 of
* their sample, DIR set in slot 0 and TRACK high from slot 16. That is 1.3 pulses a sample,
* near the 1.5 of a -3 dBFS tone.
vclk clks 0 pulse(0 {vddd} {tslot-tedge/2} {tedge} {tedge} {tslot/2-tedge} {tslot})
rclk clks clk 100
vref refs 0 pwl(0 {vddd} {at(5)} {vddd} {at(5)+tedge} 0)
rref refs refresh 100
vtrk trks 0 pwl(0 {vddd} {at(5)} {vddd} {at(5)+tedge} 0 {at(21)} 0 {at(21)+tedge} {vddd}
+ {at(37)} {vddd} {at(37)+tedge} 0 {at(53)} 0 {at(53)+tedge} {vddd}
+ {at(69)} {vddd} {at(69)+tedge} 0 {at(85)} 0 {at(85)+tedge} {vddd})
rtrk trks track 100
vup ups 0 pwl(0 0 {at(20)} 0 {at(20)+tedge} {vddd} {at(21)} {vddd} {at(21)+tedge} 0
+ {at(84)} 0 {at(84)+tedge} {vddd} {at(85)} {vddd} {at(85)+tedge} 0)
rup ups up 100
vdn dns 0 pwl(0 0 {at(51)} 0 {at(51)+tedge} {vddd} {at(53)} {vddd} {at(53)+tedge} 0)
rdn dns dn 100
vdir dirs 0 pwl(0 {vddd} {at(37)} {vddd} {at(37)+tedge} 0 {at(69)} 0 {at(69)+tedge} {vddd})
rdir dirs dir 100
rtrim vdda trim3 10k

* BLOCKS
* Each block draws from vdda through a probe of its own.
vpdrv vdda adrv 0
vpdrvd vddd ddrv 0
vprefs vdda arefs 0
vpcells vdda acells 0
vpcore vdda acore 0
vpint vdda aint 0
vpbuf vdda abuf 0
xdecap vdda 0 vddd 0 decap
xvcm arefs 0 vcm vcmgen
xbias arefs 0 vbn vbp bias
xiref arefs 0 vbp vcm irefres irefres vbsrc vbsnk refp refn iref
xfilt arefs 0 rst rstb vbsrc vbsnk vbsrcf vbsnkf gatefilt
xxref arefs 0 vbn vbp vcm xref xref ota_buf
xdrv adrv 0 ddrv clk up dn dir refresh track wsp dsp wsn dsn selu selub seld seldb rst rstb trk trkb drv
xregp acells 0 vbp refp vdp vcasp regamp_src
xregn acells 0 vbn refn vdn vcasn regamp_snk
xcore acore 0 xref xref vbsrcf vbsnkf vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb rst rstb
+ 0 0 0 trim3 vgp vgn intp intn core
xintp aint 0 vbn vbp vgp vcm intp rst rstb ota_int
xintn aint 0 vbn vbp vgn vcm intn rst rstb ota_int
xhold abuf 0 trk trkb intp intn hp hn hold
xbufp abuf 0 vbn vbp hp outp outp ota_buf
xbufn abuf 0 vbn vbp hn outn outn ota_buf
rload outp outn 40k
cloadp outp 0 11p
cloadn outn 0 11p

.nodeset v(vcm)={vdd/2} v(xref)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(intp)={vdd/2}
+ v(intn)={vdd/2} v(irefres)={vdd/2} v(refp)={0.68*vdd} v(refn)={0.32*vdd} v(vdp)={0.68*vdd}
+ v(vdn)={0.32*vdd} v(vbsrc)={vdd-1.56} v(vbsrcf)={vdd-1.56} v(vbsnk)=1.54 v(vbsnkf)=1.54
+ v(vcasp)={0.68*vdd-1.30} v(vcasn)={0.32*vdd+1.03} v(outp)={vdd/2} v(outn)={vdd/2}

* Power needs no charge bookkeeping, so the deck runs at the configuration's tolerances.
.option method=trap
.tran 1n {101*tslot} 0 2n
.save i(vpdrv) i(vpdrvd) i(vprefs) i(vpcells) i(vpcore) i(vpint) i(vpbuf) v(vdda) v(vddd)

.control
set num_threads=1
run
let tslot = 50.86e-9
let tlast = time[length(time)-1]
if tlast < 100.9*tslot
  echo "power transient stopped early"
  quit 1
end

* MEAN OVER THE THREE SAMPLES
let from = 5*tslot
let to = 101*tslot
meas tran vdd_mean avg v(vdda) from=$&from to=$&to
meas tran vddd_mean avg v(vddd) from=$&from to=$&to
meas tran drv avg i(vpdrv) from=$&from to=$&to
meas tran drvd avg i(vpdrvd) from=$&from to=$&to
meas tran refs avg i(vprefs) from=$&from to=$&to
meas tran cells avg i(vpcells) from=$&from to=$&to
meas tran core avg i(vpcore) from=$&from to=$&to
meas tran ints avg i(vpint) from=$&from to=$&to
meas tran bufs avg i(vpbuf) from=$&from to=$&to
let p_drv_uw = (drv*vdd_mean + drvd*vddd_mean)*1e6
let p_references_uw = refs*vdd_mean*1e6
let p_regulators_uw = cells*vdd_mean*1e6
let p_core_uw = core*vdd_mean*1e6
let p_integrators_uw = ints*vdd_mean*1e6
let p_output_uw = bufs*vdd_mean*1e6
let p_total_mw = (p_drv_uw + p_references_uw + p_regulators_uw + p_core_uw + p_integrators_uw + p_output_uw)*1e-3
echo "p_drv_uw = $&p_drv_uw"
echo "p_references_uw = $&p_references_uw"
echo "p_regulators_uw = $&p_regulators_uw"
echo "p_core_uw = $&p_core_uw"
echo "p_integrators_uw = $&p_integrators_uw"
echo "p_output_uw = $&p_output_uw"
echo "p_total_mw = $&p_total_mw"
.endc
.end
