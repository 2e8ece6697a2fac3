core charge moved into the virtual grounds per change of direction

* SLOT TIMING
* Single pulses alternate in direction, each in its own slot, and the select flips in the idle
* slot between them. The window opens in the clock-low half of its slot, dump turns off
* shortly after it opens and returns with the edge that closes it, and the selects break
* 2 ns before they make.
.param tslot=50.86n
.param tedge=0.5n
.param t0={2*tslot}
.param topen=27n
.param twin=21n
.param toverlap=0.3n
.param pulses=16
.param tflip={t0+1.5*tslot}

* SUPPLY AND BIAS
* The bias lines are held where iref and the drain-regulating loops put them at typical
* (an operating point of the whole cell bias), about 20 uA in each cell with vdp at 0.68 and
* vdn at 0.32 of VDDA. Their corner shifts move the unit charge by about 10%.
vsup supply 0 {vdd}
rsup supply vdda 1
vbsrc vbsrcs 0 {vdd-1.56}
rbsrc vbsrcs vbsrc 10k
vbsnk vbsnks 0 1.54
rbsnk vbsnks vbsnk 10k
vcasp vcasps 0 {0.68*vdd-1.30}
rcasp vcasps vcasp 10k
vcasn vcasns 0 {0.32*vdd+1.03}
rcasn vcasns vcasn 10k
vtrim trims 0 {vdd}
rtrim trims trim3 1k
vxref xrefs 0 {vdd/2}
rxref xrefs xref 100
rdump xrefs dump 100

* VIRTUAL GROUNDS
* Held 5 mV apart around mid-supply, as two integrator amplifiers with unequal offsets would.
vhp hp 0 {vdd/2+2.5m}
rhp hp vgp 10
vhn hn 0 {vdd/2-2.5m}
rhn hn vgn 10
vip ip 0 {vdd/2}
rip ip intp 10
vin in 0 {vdd/2}
rin in intn 10

* WINDOW AND DUMP GATES
* As drv drives them: dump turns off 0.15 to 0.35 ns after the window opens and returns
* with the edge that closes it.
vwsn wsns 0 pulse(0 {vdd} {t0+topen} {tedge} {tedge} {twin-tedge} {2*tslot} {pulses})
rwsn wsns wsn 200
vwsp wsps 0 pulse({vdd} 0 {t0+topen} {tedge} {tedge} {twin-tedge} {2*tslot} {pulses})
rwsp wsps wsp 200
vdsp dsps 0 pulse(0 {vdd} {t0+topen+toverlap} {tedge} {tedge} {twin-toverlap-tedge} {2*tslot} {pulses})
rdsp dsps dsp 200
vdsn dsns 0 pulse({vdd} 0 {t0+topen+toverlap} {tedge} {tedge} {twin-toverlap-tedge} {2*tslot} {pulses})
rdsn dsns dsn 200

* DIRECTION SELECT
* UP and DOWN pulses alternate, so the run holds as many of each, and the select is back at
* UP after the last change.
vselu selus 0 pulse({vdd} 0 {tflip} {tedge} {tedge} {2*tslot-tedge} {4*tslot} {pulses/2})
rselu selus selu 200
vselub selubs 0 pulse(0 {vdd} {tflip} {tedge} {tedge} {2*tslot-tedge} {4*tslot} {pulses/2})
rselub selubs selub 200
vseld selds 0 pulse(0 {vdd} {tflip+2n} {tedge} {tedge} {2*tslot-4n-tedge} {4*tslot} {pulses/2})
rseld selds seld 200
vseldb seldbs 0 pulse({vdd} 0 {tflip+2n} {tedge} {tedge} {2*tslot-4n-tedge} {4*tslot} {pulses/2})
rseldb seldbs seldb 200
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 200

xcore vdda 0 dump xref vbsrc vbsnk vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb 0 rstb
+ 0 0 0 trim3 vgp vgn intp intn core

* SIMULATION
* The 0.02 ns maximum step holds the numerical floor, read with the two virtual grounds equal,
* near 0.002 fC a change on the extracted core. A 0.1 ns step left 0.017 fC.
.tran 0.02n {t0+35.6*tslot} 0 0.02n
.save i(vhp) i(vhn)

.control
set num_threads=1
run
if length(time) < 10
  echo "core_direction transient did not run"
  quit 1
end
let tslot = 50.86e-9
let t0 = 2*tslot
let changes = 16
if time[length(time)-1] < t0 + 35.55*tslot
  echo "core_direction transient stopped early"
  quit 1
end

* CHARGE INTO EACH VIRTUAL GROUND
* From an idle point before the first pulse to an idle point after the last change, less the
* steady leakage read in idle time before and after. The UP and DOWN pulse charges cancel in
* the difference, which leaves what the changes of direction moved, with any part of a pulse
* that follows the level of its virtual ground.
let ta = t0
let tb = t0 + 34*tslot
let tc = t0 + 35.5*tslot
let tz = 0.5*tslot
let tw = t0 - 0.05*tslot
let tu = t0 + tslot
let qp = -1
let qn = -1
let lp0 = -1
let ln0 = -1
let lp1 = -1
let ln1 = -1
let qunit = -1
meas tran qp integ i(vhp) from=$&ta to=$&tb
meas tran qn integ i(vhn) from=$&ta to=$&tb
meas tran lp0 avg i(vhp) from=$&tz to=$&tw
meas tran ln0 avg i(vhn) from=$&tz to=$&tw
meas tran lp1 avg i(vhp) from=$&tb to=$&tc
meas tran ln1 avg i(vhn) from=$&tb to=$&tc
meas tran qunit integ i(vhn) from=$&ta to=$&tu
if qp = -1 or qn = -1 or lp0 = -1 or ln0 = -1 or lp1 = -1 or ln1 = -1 or qunit = -1
  echo "core_direction: a measurement failed"
  quit 1
end

* A run whose first pulse moved no charge would look clean.
let unit = (qunit - ln0*tslot)*1e12
if unit < 0.2
  echo "core_direction: the first pulse moved no unit charge"
  quit 1
end

let leak = ((lp0 + lp1) - (ln0 + ln1))/2
let moved = (qp - qn) - leak*(tb - ta)
let signed = moved/(2*changes)*1e15
let charge = abs(signed)
echo "unit_charge_pc = $&unit"
echo "charge_per_change_signed_fc = $&signed"
echo "charge_per_change_fc = $&charge"
.endc
.end
