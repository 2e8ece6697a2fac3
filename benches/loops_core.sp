drain-regulating and unit-current loops

* SUPPLY AND STATIC GATES
* Both cells dump, so the loops see the dump cascodes. Every loop is opened at an amplifier
* input gate, where a 1 GH choke keeps the DC path and a 1 F capacitor brings in the AC.
.option method=gear reltol=1e-4
vdd vdda 0 {vdd}
vwsp wsp 0 {vdd}
vdsp dsp 0 0
vwsn wsn 0 0
vdsn dsn 0 {vdd}
vselu selu 0 {vdd}
vselub selub 0 0
vseld seld 0 0
vseldb seldb 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0
vtrim3 trim3 0 {vdd}
rvgp vgp vcm 1meg
rvgn vgn vcm 1meg

* BLOCKS
xvcm vdda 0 vcm vcmgen
xbias vdda 0 vbn vbp bias
xiref vdda 0 vbp vcm irefsense irefres vbsrc vbsnk refp refn iref
xregp vdda 0 vbp refp vdpsense vcasp regamp_src
xregn vdda 0 vbn refn vdnsense vcasn regamp_snk
xcore vdda 0 vcm vbsrc vbsnk vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb rst rstb
+ 0 0 0 trim3 vgp vgn intp intn core

* LOOP BREAKS
lsrc vdp vdpsense 1g
csrc vdpsense injsrc 1
vinjsrc injsrc 0 dc 0 ac 1 0
lsnk vdn vdnsense 1g
csnk vdnsense injsnk 1
vinjsnk injsnk 0 dc 0 ac 0 0
lref irefres irefsense 1g
cref irefsense injref 1
vinjref injref 0 dc 0 ac 0 0

.nodeset v(vcm)={vdd/2} v(vbsrc)={vdd-1.04} v(vbsnk)=1.0 v(vcasp)={0.6*vdd-0.92} v(vcasn)={0.4*vdd+1.1}

.control
set num_threads=1
save vdp vdpsense vdn vdnsense irefres irefsense

* SOURCE LOOP
ac dec 40 1k 1g
let gain = -v(vdp)/v(vdpsense)
meas ac fc when vdb(gain)=0 fall=1
if length(fc) > 0
  meas ac phase find vp(gain) at=fc
  let pm = 180 + phase*180/pi
  echo "source loop: pm_deg = $&pm at $&fc Hz"
  echo "pm_deg = $&pm"
else
  echo "source loop: no unity-gain crossing"
end

* SINK LOOP
alter vinjsrc acmag = 0
alter vinjsnk acmag = 1
ac dec 40 1k 1g
let gain = -v(vdn)/v(vdnsense)
meas ac fc when vdb(gain)=0 fall=1
if length(fc) > 0
  meas ac phase find vp(gain) at=fc
  let pm = 180 + phase*180/pi
  echo "sink loop: pm_deg = $&pm at $&fc Hz"
  echo "pm_deg = $&pm"
else
  echo "sink loop: no unity-gain crossing"
end

* UNIT-CURRENT LOOP
alter vinjsnk acmag = 0
alter vinjref acmag = 1
ac dec 40 1k 1g
let gain = -v(irefres)/v(irefsense)
meas ac fc when vdb(gain)=0 fall=1
if length(fc) > 0
  meas ac phase find vp(gain) at=fc
  let pm = 180 + phase*180/pi
  echo "unit-current loop: pm_deg = $&pm at $&fc Hz"
  echo "pm_deg = $&pm"
else
  echo "unit-current loop: no unity-gain crossing"
end
.endc
.end
