refresh residual after full scale and after a common-mode drift

* SLOT TIMING
* Slot k of the pattern starts with the rising clock edge at (pu+k)*tslot, after pu slots of
* power-up. Bench logic edges follow the clock edge by 1 ns, as a decoder output would.
.param tslot=50.86n
.param pu=300
.param tedge=0.5n
.param tlogic=1n

* SUPPLIES
* Both supplies ramp up in 1 us with REFRESH high, and the run starts from zero without an
* operating point, which gmin and source stepping do not find at slow_cold. The power-up
* lasts pu slots with the clock held low, so the gate filters settle first.
vsup supa 0 pwl(0 0 1u {vdd})
vsupd supd 0 pwl(0 0 1u {vddd})
.include benches/supply.spice

* BENCH PATTERN
* Full scale: REFRESH through power-up and in slots 0 to 3, an idle slot 4, 15 UP pulses in
* slots 5 to 19 and an idle slot 20. Slot 21 starts a sample of code 0, with REFRESH in its
* slots 1 to 15 (22 to 36).
* Common-mode drift: a bench current pulls 0.8 pC from each virtual ground in slots 40 to 55,
* which lifts both outputs by 100 mV. Slot 58 starts a forced refresh that rebuilds -8, with
* DIR low from its slot 0, REFRESH in slots 1 to 7 (59 to 65) and 8 DOWN pulses in slots 8
* to 15 (66 to 73).
* TRACK is high through power-up, as the decoder holds it in reset, and then follows the
* decoder's schedule: low from slot 0 of each sample and high from its slot 16 (20, 37 and
* 74). The first sample is cut to slots 0 to 20, so its TRACK is high for one slot only.
vclk clks 0 pulse(0 {vddd} {(pu+1)*tslot-tedge/2} {tedge} {tedge} {tslot/2-tedge} {tslot})
rclk clks clk 100
vref refs 0 pwl(0 {vddd} {(pu+4)*tslot+tlogic} {vddd} {(pu+4)*tslot+tlogic+tedge} 0
+ {(pu+22)*tslot+tlogic} 0 {(pu+22)*tslot+tlogic+tedge} {vddd} {(pu+37)*tslot+tlogic} {vddd} {(pu+37)*tslot+tlogic+tedge} 0
+ {(pu+59)*tslot+tlogic} 0 {(pu+59)*tslot+tlogic+tedge} {vddd} {(pu+66)*tslot+tlogic} {vddd} {(pu+66)*tslot+tlogic+tedge} 0)
rref refs refresh 100
vtrk trks 0 pwl(0 {vddd} {pu*tslot+tlogic} {vddd} {pu*tslot+tlogic+tedge} 0
+ {(pu+20)*tslot+tlogic} 0 {(pu+20)*tslot+tlogic+tedge} {vddd} {(pu+21)*tslot+tlogic} {vddd} {(pu+21)*tslot+tlogic+tedge} 0
+ {(pu+37)*tslot+tlogic} 0 {(pu+37)*tslot+tlogic+tedge} {vddd} {(pu+58)*tslot+tlogic} {vddd} {(pu+58)*tslot+tlogic+tedge} 0
+ {(pu+74)*tslot+tlogic} 0 {(pu+74)*tslot+tlogic+tedge} {vddd})
rtrk trks track 100
vup ups 0 pwl(0 0 {(pu+5)*tslot+tlogic} 0 {(pu+5)*tslot+tlogic+tedge} {vddd} {(pu+20)*tslot+tlogic} {vddd} {(pu+20)*tslot+tlogic+tedge} 0)
rup ups up 100
vdn dns 0 pwl(0 0 {(pu+66)*tslot+tlogic} 0 {(pu+66)*tslot+tlogic+tedge} {vddd} {(pu+74)*tslot+tlogic} {vddd} {(pu+74)*tslot+tlogic+tedge} 0)
rdn dns dn 100
vdir dirs 0 pwl(0 {vddd} {(pu+58)*tslot+tlogic} {vddd} {(pu+58)*tslot+tlogic+tedge} 0)
rdir dirs dir 100
vtrim trims 0 {vdd}
rtrim trims trim3 1k

* LOGIC PADS
cpadclk clk 0 1p
cpadref refresh 0 1p
cpadtrk track 0 1p
cpadup up 0 1p
cpaddn dn 0 1p
cpaddir dir 0 1p
cpadtrim3 trim3 0 1p

* COMMON-MODE DRIFT
* 0.983 uA for 16 slots is 0.8 pC, 100 mV on 8 pF.
idrp vgp 0 pwl(0 0 {(pu+40)*tslot} 0 {(pu+40)*tslot+tedge} 0.983u {(pu+56)*tslot} 0.983u {(pu+56)*tslot+tedge} 0)
idrn vgn 0 pwl(0 0 {(pu+40)*tslot} 0 {(pu+40)*tslot+tedge} 0.983u {(pu+56)*tslot} 0.983u {(pu+56)*tslot+tedge} 0)

* REFERENCES
xvcm vdda 0 vcm vcmgen
xbias vdda 0 vbn vbp bias
xiref vdda 0 vbp vcm irefres irefres vbsrc vbsnk refp refn iref
xfilt vdda 0 rst rstb vbsrc vbsnk vbsrcf vbsnkf gatefilt
xxref vdda 0 vbn vbp vcm xref xref ota_buf

* DRIVER AND CELLS
xdrv vdda 0 vddd clk up dn dir refresh track wsp dsp wsn dsn selu selub seld seldb rst rstb trk trkb drv
xregp vdda 0 vbp refp vdp vcasp regamp_src
xregn vdda 0 vbn refn vdn vcasn regamp_snk
xcore vdda 0 xref xref vbsrcf vbsnkf vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb rst rstb
+ 0 0 0 trim3 vgp vgn intp intn core

* INTEGRATORS AND THEIR LOAD
* The negative side's amplifier sees VCM 5 mV high, a forced offset that the cancellation
* must keep off its virtual ground. The output buffers are replaced by their input
* capacitance (5 to 17 fF from 0.1 to 10 MHz by AC, as a follower with the 40 kOhm and 10 pF
* load), which is all the integrators see.
vos inpn vcm dc 5m
xintp vdda 0 vbn vbp vgp vcm intp rst rstb ota_int
xintn vdda 0 vbn vbp vgn inpn intn rst rstb ota_int
xhold vdda 0 trk trkb intp intn hp hn hold
xcbufp hp 0 cap_cmim w=3.2u l=3.2u            ; 15 fF
xcbufn hn 0 cap_cmim w=3.2u l=3.2u

* DECOUPLING
* Instantiated last, so every other device keeps the mismatch draw it had without it.
xdecap vdda 0 vddd 0 decap

* SIMULATION
* Trapezoidal integration, because gear stopped with a time step too small in the first UP
* train at ff, 3.6 V, 85 C with the wcs passives.
.option klu trtol=20 method=trap
.tran 1n {(pu+77)*tslot} 0 2n uic
.save v(intp) v(intn) v(vgp) v(vgn) v(vcm) v(xref)

.control
set num_threads=1
run
if length(time) < 10
  echo "refresh transient did not run"
  quit 1
end
let tlast = time[length(time)-1]
let tslot = 50.86e-9
let pu = 300
if tlast < (pu + 76.95)*tslot
  echo "refresh transient stopped early"
  quit 1
end

* SETTLED READINGS
* After the first REFRESH, at full scale once TRACK is low again, three slots after the second
* REFRESH ends, before the drift, and at the end of the rebuild. When TRACK rises, the hold's
* charge moves the outputs by tens of mV and the virtual grounds with them, which takes about
* two slots to settle at slow_cold.
let diff = v(intp) - v(intn)
let xdiff = v(vgp) - v(vgn)
let tstart = (pu + 4.95)*tslot
let tfull = (pu + 21.9)*tslot
let tend = (pu + 39.9)*tslot
let tdrift = (pu + 57.9)*tslot
let tcleared = (pu + 66.35)*tslot
let trebuilt = (pu + 76.9)*tslot
let vstart = -1e3
let vfull = -1e3
let vend = -1e3
let xstart = -1e3
let xend = -1e3
let cmstart = -1e3
let cmdrift = -1e3
let vcleared = -1e3
let vrebuilt = -1e3
meas tran vstart find diff at=$&tstart
meas tran vfull find diff at=$&tfull
meas tran vend find diff at=$&tend
meas tran xstart find xdiff at=$&tstart
meas tran xend find xdiff at=$&tend
meas tran cmstart find v(intp) at=$&tend
meas tran cmdrift find v(intp) at=$&tdrift
meas tran vcleared find diff at=$&tcleared
meas tran vrebuilt find diff at=$&trebuilt
if vstart < -1e2 or vfull < -1e2 or vend < -1e2 or xstart < -1e2 or xend < -1e2
  echo "refresh: a reading failed"
  quit 1
end
if cmstart < -1e2 or cmdrift < -1e2 or vcleared < -1e2 or vrebuilt < -1e2
  echo "refresh: a reading of the drift case failed"
  quit 1
end

* A charge that never reached full scale would make the residual look small. The bound
* leaves room for the unit step at slow_cold, which is about 0.73 of typical.
if vfull - vstart < 0.6
  echo "refresh: the integrators were not charged to full scale"
  quit 1
end
if abs(cmdrift - cmstart - 0.1) > 0.02
  echo "refresh: the drift did not lift the outputs by 100 mV"
  quit 1
end

* FULL SCALE
* The reading after the first REFRESH is subtracted, so the offset that every REFRESH leaves
* on the outputs is not counted. The magnitude is printed because the row bounds either sign.
let full = (vfull - vstart)*1e3
let residual = abs(vend - vstart)*1e3
let offset = vstart*1e3
echo "fullscale_mv = $&full"
echo "offset_mv = $&offset"
echo "residual_mv = $&residual"

* OFFSET CANCELLATION
* Difference of the two virtual grounds after each REFRESH, with 5 mV forced between the
* amplifiers
let xworst = abs(xstart)
if abs(xend) > xworst
  let xworst = abs(xend)
end
let xdiff_uv = xworst*1e6
echo "xdiff_uv = $&xdiff_uv"

* DRIFT AND REBUILD
* The cleared state is read after REFRESH falls and before the first window of the rebuild
* opens. vcm is read against its level before the forced refresh, and xref against its level
* just before REFRESH rises and just before it falls.
let tsample = (pu + 58)*tslot
let trise = (pu + 58.95)*tslot
let tfall = (pu + 66)*tslot
let vcmref = -1e3
let vcmmax = -1e3
let vcmmin = -1e3
let xrefbefore = -1e3
let xrefend = -1e3
meas tran vcmref find v(vcm) at=$&tsample
meas tran vcmmax max v(vcm) from=$&tsample to=$&trebuilt
meas tran vcmmin min v(vcm) from=$&tsample to=$&trebuilt
meas tran xrefbefore find v(xref) at=$&trise
meas tran xrefend find v(xref) at=$&tfall
if vcmref < -1e2 or vcmmax < -1e2 or vcmmin < -1e2 or xrefbefore < -1e2 or xrefend < -1e2
  echo "refresh: a reading of vcm or xref failed"
  quit 1
end
let vcmmove = vcmmax - vcmref
if vcmref - vcmmin > vcmmove
  let vcmmove = vcmref - vcmmin
end
let vcm_move_mv = vcmmove*1e3
let xref_error_mv = abs(xrefend - xrefbefore)*1e3
if vrebuilt - vstart > -0.4
  echo "refresh: the rebuild of -8 did not happen"
  quit 1
end
let drift_residual_mv = abs(vcleared - vstart)*1e3
let rebuild_mv = (vrebuilt - vstart)*1e3
echo "drift_residual_mv = $&drift_residual_mv"
echo "rebuild_mv = $&rebuild_mv"
echo "vcm_move_mv = $&vcm_move_mv"
echo "xref_error_mv = $&xref_error_mv"
.endc
.end
