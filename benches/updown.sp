updown residual after four cycles of 15 UP and 15 DOWN pulses

* SLOT TIMING
* Slot k of the pattern starts with the rising clock edge at k*tslot. Bench logic edges follow
* the clock edge by 1 ns, as a decoder output would.
.param tslot=50.86n
.param tedge=0.5n
.param tlogic=1n

* SUPPLIES
* The run starts from a DC point with REFRESH high, so the offset of each ota_int is already
* stored when REFRESH ends in slot 4.
vsup supa 0 {vdd}
vsupd supd 0 {vddd}
.include benches/supply.spice

* BENCH PATTERN
* REFRESH in slots 0 to 3 and an idle slot 4, then eight trains of 15 pulses, UP and DOWN in
* turn, from slot 5 and every 17 slots. After each train the decoder's schedule follows in
* short: TRACK high for one slot (the decoder holds it for 16), then a slot with TRACK low and
* the new DIR, as in slot 0 of a sample. The last DIR edge restores UP, so the first and last
* readings see the same select state, and slot 141 is left idle for the last reading.
* TRACK starts high, as the decoder holds it in reset, so the hold nodes are defined at the DC
* point, and falls 1 ns in.
vclk clks 0 pulse(0 {vddd} {tslot-tedge/2} {tedge} {tedge} {tslot/2-tedge} {tslot})
rclk clks clk 100
vref refs 0 pwl(0 {vddd} {4*tslot+tlogic} {vddd} {4*tslot+tlogic+tedge} 0)
rref refs refresh 100
vtrk trkp 0 pulse(0 {vddd} {20*tslot+tlogic} {tedge} {tedge} {tslot-tedge} {17*tslot})
vtrkrst trks trkp pwl(0 {vddd} {tlogic} {vddd} {tlogic+tedge} 0)
rtrk trks track 100
vup ups 0 pwl(0 0
+ {5*tslot+tlogic} 0 {5*tslot+tlogic+tedge} {vddd} {20*tslot+tlogic} {vddd} {20*tslot+tlogic+tedge} 0
+ {39*tslot+tlogic} 0 {39*tslot+tlogic+tedge} {vddd} {54*tslot+tlogic} {vddd} {54*tslot+tlogic+tedge} 0
+ {73*tslot+tlogic} 0 {73*tslot+tlogic+tedge} {vddd} {88*tslot+tlogic} {vddd} {88*tslot+tlogic+tedge} 0
+ {107*tslot+tlogic} 0 {107*tslot+tlogic+tedge} {vddd} {122*tslot+tlogic} {vddd} {122*tslot+tlogic+tedge} 0)
rup ups up 100
vdn dns 0 pulse(0 {vddd} {22*tslot+tlogic} {tedge} {tedge} {15*tslot-tedge} {34*tslot})
rdn dns dn 100
vdir dirs 0 pulse({vddd} 0 {21*tslot+tlogic} {tedge} {tedge} {17*tslot-tedge} {34*tslot})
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
* The output buffers are replaced by their input capacitance (5 to 17 fF from 0.1 to 10 MHz
* by AC, as a follower with the 40 kOhm and 10 pF load), which is all the integrators see.
* vos forces an input offset on the negative side's amplifier, for the offset sweep
.param vos=0
vosn inpn vcm {vos}
xintp vdda 0 vbn vbp vgp vcm intp rst rstb ota_int
xintn vdda 0 vbn vbp vgn inpn intn rst rstb ota_int
xhold vdda 0 trk trkb intp intn hp hn hold
xcbufp hp 0 cap_cmim w=3.2u l=3.2u            ; 15 fF
xcbufn hn 0 cap_cmim w=3.2u l=3.2u

* DECOUPLING
* Instantiated last, so every other device keeps the mismatch draw it had without it.
xdecap vdda 0 vddd 0 decap

* OPERATING POINT GUESSES
* Newton needs them on some mismatch samples, which otherwise fall back to a transient op.
.nodeset v(vcm)={vdd/2} v(xref)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(intp)={vdd/2}
+ v(intn)={vdd/2} v(irefres)={vdd/2} v(refp)={0.68*vdd} v(refn)={0.32*vdd} v(vdp)={0.68*vdd}
+ v(vdn)={0.32*vdd} v(vbsrc)={vdd-1.56} v(vbsrcf)={vdd-1.56} v(vbsnk)=1.54 v(vbsnkf)=1.54
+ v(vcasp)={0.68*vdd-1.30} v(vcasn)={0.32*vdd+1.03}
+ v(xdrv.clkl)={vdd} v(xdrv.clkh)=0 v(xdrv.upl)={vdd} v(xdrv.uph)=0 v(xdrv.dnl)={vdd}
+ v(xdrv.dnh)=0 v(xdrv.dirl)=0 v(xdrv.dirh)={vdd} v(xdrv.refl)=0 v(xdrv.refh)={vdd}
+ v(xdrv.trkl)=0 v(xdrv.trkh)={vdd}

* SIMULATION
* Trapezoidal integration with reltol*trtol at 2e-4 keeps the charge that the residual is made
* of (Design failures, Benches). KLU is not used, because with the decap leaf its DC point fell
* back to a transient op on mismatch sample 9, which left the gate filters unsettled.
.option method=trap reltol=1e-5 trtol=20
.tran 1n {142*tslot} 0 2n
.save v(intp) v(intn) v(vdp) v(vdn) v(xcore.cp) v(xcore.cn) v(xcore.wp) v(xcore.wn)
+ v(vbsrc) v(vbsnk)

.control
set num_threads=1
run
if length(time) < 10
  echo "updown transient did not run"
  quit 1
end
let tlast = time[length(time)-1]
let tslot = 50.86e-9
if tlast < 141.95*tslot
  echo "updown transient stopped early"
  quit 1
end

* OPERATING POINT
* When Newton, gmin and source stepping all fail, ngspice starts from a transient op that need
* not be DC. On one mismatch sample under KLU that start left the sink gate reference 29 mV
* short, and its recovery through the run grew the unit current and read -14.7 mV. From a DC
* point both gate references move by a few uV over the run, so more than 0.1 mV fails it.
let tfirst = 0.5*tslot
let tlate = 141.9*tslot
let drift = 0
foreach node vbsrc vbsnk
  let early = -1e3
  let late = -1e3
  meas tran early find v($node) at=$&tfirst
  meas tran late find v($node) at=$&tlate
  if early < -1e2 or late < -1e2
    echo "updown: $node was not read"
    quit 1
  end
  if abs(late - early) > drift
    let drift = abs(late - early)
  end
end
let reference_drift = drift*1e6
echo "reference_drift_uv = $&reference_drift"
if reference_drift > 100
  echo "updown: a gate reference drifted, so the run did not start from a DC point"
  quit 1
end

* SETTLED READINGS
* Each is taken late in a slot with TRACK low. When TRACK rises after a train, the hold's charge
* moves the outputs by tens of mV, and at slow_cold they still settle by about 13 uV in the
* slot after, so the last reading waits one more slot.
let diff = v(intp) - v(intn)
let tstart = 4.9*tslot
let ttrain = 21.9*tslot
let tend = 141.9*tslot
let vstart = -1e3
let vtrain = -1e3
let vend = -1e3
meas tran vstart find diff at=$&tstart
meas tran vtrain find diff at=$&ttrain
meas tran vend find diff at=$&tend
if vstart < -1e2 or vtrain < -1e2 or vend < -1e2
  echo "updown: a reading failed"
  quit 1
end

* A train that never moved the output would make the residual look small.
if vtrain - vstart < 0.9
  echo "updown: the first train did not reach full scale"
  quit 1
end

* CELL NODES
* Each node is read in every slot from 5 to 141 at 0.45 of the slot, while the clock is high
* and every window has been closed for about 20 ns, and its lowest and highest reading is
* printed in V. A node that collapsed between pulses would spread by hundreds of mV.
foreach node vdp xcore.cp xcore.wp vdn xcore.cn xcore.wn
  let lowest = 1e3
  let highest = -1e3
  let slot = 5
  while slot <= 141
    let at = (slot + 0.45)*tslot
    let level = -1e3
    meas tran level find v($node) at=$&at
    if level < -1e2
      echo "updown: $node was not read in slot $&slot"
      quit 1
    end
    if level < lowest
      let lowest = level
    end
    if level > highest
      let highest = level
    end
    let slot = slot + 1
  end
  echo "node $node between pulses from $&lowest to $&highest V"
end

let unit = (vtrain - vstart)/15*1e3
* The magnitude is judged, because the row bounds either sign.
let residual_signed = (vend - vstart)*1e3
let residual = abs(residual_signed)
echo "unit_step_mv = $&unit"
echo "residual_signed_mv = $&residual_signed"
echo "residual_mv = $&residual"
.endc
.end
