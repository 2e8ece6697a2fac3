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
vsup supply 0 {vdd}
rsup supply vdda 1
vsupd supplyd 0 {vddd}
rsupd supplyd vddd 1

* BENCH PATTERN
* REFRESH in slots 0 to 3, an idle slot 4, then each cycle is 15 UP pulses, an idle slot,
* 15 DOWN pulses and an idle slot. The direction flips at 0.75 of the idle slot, once the
* virtual grounds have settled from the last window (at 0.25 they still ring by 3 mV).
vclk clks 0 pulse(0 {vddd} {tslot-tedge/2} {tedge} {tedge} {tslot/2-tedge} {tslot})
rclk clks clk 100
vref refs 0 pwl(0 {vddd} {4*tslot+tlogic} {vddd} {4*tslot+tlogic+tedge} 0)
rref refs refresh 100
vtrk trks 0 {vddd}
rtrk trks track 100
vup ups 0 pwl(0 0
+ {5*tslot+tlogic} 0 {5*tslot+tlogic+tedge} {vddd} {20*tslot+tlogic} {vddd} {20*tslot+tlogic+tedge} 0
+ {37*tslot+tlogic} 0 {37*tslot+tlogic+tedge} {vddd} {52*tslot+tlogic} {vddd} {52*tslot+tlogic+tedge} 0
+ {69*tslot+tlogic} 0 {69*tslot+tlogic+tedge} {vddd} {84*tslot+tlogic} {vddd} {84*tslot+tlogic+tedge} 0
+ {101*tslot+tlogic} 0 {101*tslot+tlogic+tedge} {vddd} {116*tslot+tlogic} {vddd} {116*tslot+tlogic+tedge} 0)
rup ups up 100
vdn dns 0 pwl(0 0
+ {21*tslot+tlogic} 0 {21*tslot+tlogic+tedge} {vddd} {36*tslot+tlogic} {vddd} {36*tslot+tlogic+tedge} 0
+ {53*tslot+tlogic} 0 {53*tslot+tlogic+tedge} {vddd} {68*tslot+tlogic} {vddd} {68*tslot+tlogic+tedge} 0
+ {85*tslot+tlogic} 0 {85*tslot+tlogic+tedge} {vddd} {100*tslot+tlogic} {vddd} {100*tslot+tlogic+tedge} 0
+ {117*tslot+tlogic} 0 {117*tslot+tlogic+tedge} {vddd} {132*tslot+tlogic} {vddd} {132*tslot+tlogic+tedge} 0)
rdn dns dn 100
vdir dirs 0 pwl(0 {vddd}
+ {20.75*tslot} {vddd} {20.75*tslot+tedge} 0 {36.75*tslot} 0 {36.75*tslot+tedge} {vddd}
+ {52.75*tslot} {vddd} {52.75*tslot+tedge} 0 {68.75*tslot} 0 {68.75*tslot+tedge} {vddd}
+ {84.75*tslot} {vddd} {84.75*tslot+tedge} 0 {100.75*tslot} 0 {100.75*tslot+tedge} {vddd}
+ {116.75*tslot} {vddd} {116.75*tslot+tedge} 0)
rdir dirs dir 100
vtrim trims 0 {vdd}
rtrim trims trim3 1k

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
* The residual is a difference of charges about 1e-5 of those moved. Trapezoidal integration
* keeps the charge that the cell currents carry, where gear's variable-step coefficients
* drifted by about 20 uV a change in the direction testbench. The time step follows
* reltol*trtol, and that product must stay at 2e-4 or below. At 2e-3 (reltol=1e-5, trtol=200)
* one updown cycle at slow_cold read -0.59 mV and the direction residual at typical 7.4 uV,
* against -0.05 mV and under 1 uV at 2e-4 and at 2e-5. A tighter Newton tolerance at the
* same product (reltol=1e-6, trtol=2000) still read -0.30 mV.
* Nearly every time point lies on a clock or window edge, where the step is set by device and
* wiring charges below chgtol (1e-14 C), so the run time follows chgtol. At 2e-14 a run takes
* a fifth fewer points and the residual moves by about 0.05 mV, at 1e-13 it takes less than
* half the points and the unit step moves by 0.065 mV. Note that the residual also moves by up
* to 0.05 mV when only the linear solver or the first time step is changed, which is its
* numerical spread here.
.option method=trap reltol=1e-5 trtol=20
.tran 1n {134*tslot} 0 2n
.save v(intp) v(intn) v(vdp) v(vdn) v(xcore.cp) v(xcore.cn) v(xcore.wp) v(xcore.wn)

.control
set num_threads=1
run
if length(time) < 10
  echo "updown transient did not run"
  quit 1
end
let tlast = time[length(time)-1]
let tslot = 50.86e-9
if tlast < 133.95*tslot
  echo "updown transient stopped early"
  quit 1
end

* SETTLED READINGS
* Each is taken in an idle slot, well after the last window closed.
let diff = v(intp) - v(intn)
let tstart = 4.95*tslot
let ttrain = 20.7*tslot
let tend = 133.9*tslot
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
* Each node is read in every slot from 5 to 133 at 0.45 of the slot, while the clock is high
* and every window has been closed for about 20 ns, and its lowest and highest reading is
* printed in V. A node that collapsed between pulses would spread by hundreds of mV.
foreach node vdp xcore.cp xcore.wp vdn xcore.cn xcore.wn
  let lowest = 1e3
  let highest = -1e3
  let slot = 5
  while slot <= 133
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
