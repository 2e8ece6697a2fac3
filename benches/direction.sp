direction residual over 30 single pulses alternating in direction

* SLOT TIMING
* Slot k starts with the rising clock edge at k*tslot. Bench logic edges follow the clock
* edge by 1 ns, as a decoder output would.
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
* REFRESH in slots 0 to 3 and an idle slot 4. Pulse k (1 to 30) sits in slot 3+2k, UP for
* odd k and DOWN for even k, and the direction flips at 0.75 of the idle slot after each
* pulse, once the virtual grounds have settled from the window. The last flip in slot 64
* restores UP, so the select pair is in the same state at both ends of the run. The UP
* source raises up again in slot 65, but the run stops before that window opens.
vclk clks 0 pulse(0 {vddd} {tslot-tedge/2} {tedge} {tedge} {tslot/2-tedge} {tslot})
rclk clks clk 100
vref refs 0 pwl(0 {vddd} {4*tslot+tlogic} {vddd} {4*tslot+tlogic+tedge} 0)
rref refs refresh 100
vtrk trks 0 {vddd}
rtrk trks track 100
vup ups 0 pulse(0 {vddd} {5*tslot+tlogic} {tedge} {tedge} {tslot-tedge} {4*tslot})
rup ups up 100
vdn dns 0 pulse(0 {vddd} {7*tslot+tlogic} {tedge} {tedge} {tslot-tedge} {4*tslot})
rdn dns dn 100
vdir dirs 0 pulse({vddd} 0 {6.75*tslot} {tedge} {tedge} {2*tslot-tedge} {4*tslot})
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
* The output buffers are replaced by their input capacitance, as in the updown testbench.
xintp vdda 0 vbn vbp vgp vcm intp rst rstb ota_int
xintn vdda 0 vbn vbp vgn vcm intn rst rstb ota_int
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
* wiring charges below chgtol (1e-14 C), so the run time follows chgtol. At 2e-14 and 1e-13
* the residual moved by 0.5 and 1.0 uV. Note that it also moves by up to 0.35 uV when only the
* linear solver or the first time step is changed, which is its numerical spread here.
.option method=trap reltol=1e-5 trtol=20
.tran 1n {65.5*tslot} 0 2n
.save v(intp) v(intn)

.control
set num_threads=1
run
if length(time) < 10
  echo "direction transient did not run"
  quit 1
end
let tlast = time[length(time)-1]
let tslot = 50.86e-9
if tlast < 65.49*tslot
  echo "direction transient stopped early"
  quit 1
end

* READINGS
* Reading k (0 to 29) is taken at 0.7 of the idle slot before pulse k+1, ahead of its flip,
* and reading 30 in slot 65, after the last flip and before the window of that slot opens.
let diff = v(intp) - v(intn)
let readings = vector(31)
let k = 0
while k <= 30
  let at = (4.7 + 2*k)*tslot
  if k = 30
    let at = 65.45*tslot
  end
  let reading = -1e3
  meas tran reading find diff at=$&at
  if reading < -1e2
    echo "direction: reading $&k failed"
    quit 1
  end
  let readings[k] = reading
  let k = k + 1
end

* A pulse that never moved the output would make the residual look small. The mean step
* still carries the tails, so it is only checked.
let steps = readings[1,30] - readings[0,29]
let signs = vector(30)
let k = 0
while k < 30
  let signs[k] = 1 - 2*(k % 2)
  let k = k + 1
end
let unit = mean(steps*signs)
if unit < 0.05
  echo "direction: the pulses did not move the output"
  quit 1
end

* PER CHANGE
* The residual is taken between the settled readings at both ends. The readings in between
* still carry the tail of their pulse (a few tenths of a mV, one sign after UP and the other
* after DOWN), so a single change is judged from readings two pulses apart, which carry the
* same tail and span one UP pulse, one DOWN pulse and two changes.
let residual_signed = (readings[30] - readings[0])/30*1e6
let residual = abs(residual_signed)
let pairs = (readings[3,29] - readings[1,27])/2*1e6
let largest = vecmax(abs(pairs))
echo "residual_signed_uv = $&residual_signed"
echo "residual_uv = $&residual"
echo "change_max_uv = $&largest"
.endc
.end
