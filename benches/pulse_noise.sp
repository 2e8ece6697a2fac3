pulse charge noise of the current cells from .noise

* SUPPLY
vsup supply 0 {vdd}
rsup supply vdda 1

* STATE OF AN UP PULSE
* The window is held open with the select on UP, so the source drives vgn and the sink vgp.
* Static gate levels come through 1 kOhm, as from a driver.
vwsp wsps 0 0
rwsp wsps wsp 1k
vdsp dsps 0 {vdd}
rdsp dsps dsp 1k
vwsn wsns 0 {vdd}
rwsn wsns wsn 1k
vdsn dsns 0 0
rdsn dsns dsn 1k
vselu selus 0 {vdd}
rselu selus selu 1k
vselub selubs 0 0
rselub selubs selub 1k
vseld selds 0 0
rseld selds seld 1k
vseldb seldbs 0 {vdd}
rseldb seldbs seldb 1k
vrst rsts 0 0
rrst rsts rst 1k
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 1k
vtrim trims 0 {vdd}
rtrim trims trim3 1k

* REFERENCES
xvcm vdda 0 vcm vcmgen
xbias vdda 0 vbn vbp bias
xiref vdda 0 vbp vcm irefres irefres vbsrc vbsnk refp refn iref
xfilt vdda 0 rst rstb vbsrc vbsnk vbsrcf vbsnkf gatefilt
xxref vdda 0 vbn vbp vcm xref xref ota_buf

* CELLS
xregp vdda 0 vbp refp vdp vcasp regamp_src
xregn vdda 0 vbn refn vdn vcasn regamp_snk
xcore vdda 0 xref xref vbsrcf vbsnkf vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb rst rstb
+ 0 0 0 trim3 vgp vgn intp intn core

* VIRTUAL GROUNDS
* Ideal virtual grounds at VDDA/2, each with an ammeter (vnin only gives .noise its input).
* Each Cint is shorted on its own virtual ground, so the noise of its plate resistance stays
* in that loop and out of the ammeter. The sensing source turns the
* difference of the two cell currents into a voltage of 1 V per A, so the correlated noise
* of the two cells (iref feeds both) adds as it does on the differential output.
vgref vgref 0 {vdd/2}
vprobep vgp vgref 0
vproben vgn vgref 0
vintp intp vgp 0
vintn intn vgn 0
hsensen sensea 0 vproben 1
hsensep sense sensea vprobep -1
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
.option sparse

.control
set num_threads=1
noise v(sense) vnin dec 20 100 10g
setplot noise1
let frequency = real(frequency)
let density = onoise_spectrum

* WINDOW WEIGHT
* The charge of one pulse is the cell current integrated over the window, so the current
* noise is weighted by |sin(pi f T)/(pi f)|^2.
let window = 21e-9
let weight = (sin(pi*frequency*window)/(pi*frequency))^2
let integrand = density^2*weight
let total = integ(integrand)
let lowmask = frequency lt 614.4e3
let lowpart = integ(integrand*lowmask)
let last = length(total) - 1
if last < 10 or total[last] <= 0 or lowpart[last] <= 0
  echo "pulse_noise: the noise integral failed"
  quit 1
end
let charge = sqrt(total[last])
let chargelow = sqrt(lowpart[last])
let chargehigh = sqrt(total[last] - lowpart[last])
let noise = charge/8e-12*1e6
let noiselow = chargelow/8e-12*1e6
let noisehigh = chargehigh/8e-12*1e6
echo "Estimate from .noise at the operating point of an open window, not a periodic noise analysis."
echo "Charge noise of one UP pulse, 100 Hz to 10 GHz, differential on 8 pF. The part below the"
echo "sample rate is common to the pulses of one sample."
echo "charge_noise_uv = $&noise"
echo "charge_noise_common_uv = $&noiselow"
echo "charge_noise_own_uv = $&noisehigh"
.endc
.end
