startup of bias and vcmgen on a VDDA ramp

* SUPPLY RAMP
vramp src 0 pwl(0 0 {ramp} {vdd})
rsrc src vdda 1

* BLOCKS
vprobe_cm vdda vdda_cm 0
xbias vdda 0 vbn vbp bias
xvcm vdda_cm 0 vcm vcmgen

* MIRROR COPIES
* One unit copy on each bias line, drains at mid-rail so they see the Vds of a real mirror.
vmid mid 0 {vdd/2}
vprobe_n mid dn 0
xcopy_n dn vbn 0 0 sg13_hv_nmos w=2u l=1u ng=1
vprobe_p dp mid 0
xcopy_p dp vbp vdda vdda sg13_hv_pmos w=6u l=1u ng=1

.option method=gear reltol=1e-4
.tran 50n {ramp + 40u}
.save i(vprobe_cm) i(vprobe_n) i(vprobe_p) v(vdda)

.control
set num_threads=1
run
if length(time) < 10
  echo "startup transient did not run"
  quit 1
end

* SUPPLY AT 90 PERCENT
let vfinal = v(vdda)[length(time)-1]
meas tran t90 when v(vdda)=$&vfinal*0.9 rise=1
if t90 < 0
  echo "supply never reached 90 percent"
  quit 1
end

* LAST TIME OUTSIDE 2 PERCENT
let n = length(time)
let tstop = time[n-1]
let ifin_n = i(vprobe_n)[n-1]
let ifin_p = i(vprobe_p)[n-1]
let ibias_n = ifin_n*1e6
let ibias_p = ifin_p*1e6
let ifin_cm = i(vprobe_cm)[n-1]
let err_n = abs(i(vprobe_n)/ifin_n - 1)
let err_p = abs(i(vprobe_p)/ifin_p - 1)
let err_cm = abs(i(vprobe_cm)/ifin_cm - 1)
let k = n - 1
let tlast = 0
while k > 0
  if err_n[k] > 0.02 or err_p[k] > 0.02 or err_cm[k] > 0.02
    let tlast = time[k]
    break
  end
  let k = k - 1
end
if tlast > tstop - 10u
  echo "bias currents still moving at the end of the run"
  quit 1
end
let settle = (tlast - t90)*1e6
if settle < 0
  let settle = 0
end
echo "ibias_n_ua = $&ibias_n"
echo "ibias_p_ua = $&ibias_p"
echo "settle_us = $&settle"
.endc
.end
