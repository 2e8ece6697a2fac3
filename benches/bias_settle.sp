settling of the references after power-up, with the core and both integrators held in REFRESH

* SUPPLY AND STATIC GATES
* VDDA ramps up in 1 us through the board feed and the decap leaf, as in the whole-circuit
* decks. drv is replaced by static gate levels through 1 kOhm that ramp with the supply: both
* windows shut, dump on, reset and follower switches closed, hold open, which is the state
* that the decoder keeps through reset. With REFRESH high the gate-filter bypass is closed, so
* the sink gate line settles through the iref diode alone.
vvdda supa 0 pwl(0 0 1u {vdd})
rboarda supa boarda 0.1
cbypassa boarda 0 100n
rbonda boarda vdda 1
cpadvdda vdda 0 1p
xdecap vdda 0 vdda 0 decap
vtrim trim_source 0 pwl(0 0 1u {vdd})
rtrim trim_source trim3 10k
vwsp wsp_s 0 pwl(0 0 1u {vdd})
rwsp wsp_s wsp 1k
vdsp dsp_s 0 0
rdsp dsp_s dsp 1k
vwsn wsn_s 0 0
rwsn wsn_s wsn 1k
vdsn dsn_s 0 pwl(0 0 1u {vdd})
rdsn dsn_s dsn 1k
vselu selu_s 0 pwl(0 0 1u {vdd})
rselu selu_s selu 1k
vselub selub_s 0 0
rselub selub_s selub 1k
vseld seld_s 0 0
rseld seld_s seld 1k
vseldb seldb_s 0 pwl(0 0 1u {vdd})
rseldb seldb_s seldb 1k
vrst rst_s 0 pwl(0 0 1u {vdd})
rrst rst_s rst 1k
vrstb rstb_s 0 0
rrstb rstb_s rstb 1k

* REFERENCES, CORE AND INTEGRATORS
xvcm vdda 0 vcm vcmgen
xbias vdda 0 vbn vbp bias
xiref vdda 0 vbp vcm irefres irefres vbsrc vbsnk refp refn iref
xfilt vdda 0 rst rstb vbsrc vbsnk vbsrcf vbsnkf gatefilt
xxref vdda 0 vbn vbp vcm xref xref ota_buf
xregp vdda 0 vbp refp vdp vcasp regamp_src
xregn vdda 0 vbn refn vdn vcasn regamp_snk
xcore vdda 0 xref xref vbsrcf vbsnkf vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb rst rstb
+ 0 0 0 trim3 vgp vgn intp intn core
xintp vdda 0 vbn vbp vgp vcm intp rst rstb ota_int
xintn vdda 0 vbn vbp vgn vcm intn rst rstb ota_int

* SIMULATION
* 100 us, where the sink gate has settled within a few uV at every corner
.tran 10n 100u 0 50n uic
.save v(vbsnk) v(vbsrc)

.control
set num_threads=1
run
if length(time) < 10
  echo "bias_settle transient did not run"
  quit 1
end
if time[length(time)-1] < 99.9e-6
  echo "bias_settle transient stopped early"
  quit 1
end
* READINGS
* The last time at which each gate is more than 0.1 mV from its value at 100 us, counted from
* the start of the supply ramp
let final_snk = v(vbsnk)[length(time)-1]
let final_src = v(vbsrc)[length(time)-1]
let off_snk = abs(v(vbsnk) - final_snk) - 1e-4
let off_src = abs(v(vbsrc) - final_src) - 1e-4
let sink_settle = -1
let source_settle = -1
meas tran sink_settle when off_snk=0 fall=last
meas tran source_settle when off_src=0 fall=last
if sink_settle < 0 or source_settle < 0
  echo "bias_settle: a gate never came within 0.1 mV"
  quit 1
end
let sink_us = sink_settle*1e6
let source_us = source_settle*1e6
echo "sink_settle_us = $&sink_us"
echo "source_settle_us = $&source_us"
.endc
.end
