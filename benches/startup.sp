startup of the references and the unit current on a VDDA ramp

* SUPPLY RAMPS
* Both regulators ramp together into the board, bond wire and pad feed of the whole-circuit
* decks, and the IP's decoupling leaf sits on its supply pins, as on the chip.
vramp supa 0 pwl(0 0 {ramp} {vdd})
vrampd supd 0 pwl(0 0 {ramp} {vddd})
.include benches/supply.spice

* RESET AND REFRESH
* rst_n is released trst after VDDA passes 90%, the shortest low time that the pin table
* allows. The decoder holds REFRESH while rst_n is low and ends it two clock cycles for the
* synchroniser plus up to 16 slots later, in the forced refresh of the first sample, so the
* bench lowers REFRESH 18 slots after the release. The clock is held high, which keeps every
* window closed as it is between slots; with UP and DN low it moves nothing that the bench
* measures, and running it would cost about 800 slots of edges.
.param trst=15u
.param tslot=50.86n
.param tend={0.9*ramp + trst + 18*tslot}
vclk clks 0 pwl(0 0 {ramp} {vddd})
rclk clks clk 100
vref refs 0 pwl(0 0 {ramp} {vddd} {tend} {vddd} {tend + 0.5n} 0)
rref refs refresh 100
vtrk trks 0 pwl(0 0 {ramp} {vddd})
rtrk trks track 100
vup pulseup 0 0
vdn pulsedn 0 0
vdir pulsedir 0 0

* BLOCKS
vprobe_cm vdda vdda_cm 0
xbias vdda 0 vbn vbp bias
xvcm vdda_cm 0 vcm vcmgen
xdrv vdda 0 vddd clk pulseup pulsedn pulsedir refresh track wsp dsp wsn dsn selu selub seld seldb rst rstb trk trkb drv

* UNIT CURRENT
* Both cells sit on DUMP, as between pulses, and the core's supply pins carry the source and
* sink currents through the gate filters, whose bypass follows REFRESH from drv.
xiref vdda 0 vbp vcm irefres irefres vbsrc vbsnk refp refn iref
xfilt vdda 0 rst rstb vbsrc vbsnk vbsrcf vbsnkf gatefilt
xxref vdda 0 vbn vbp vcm xref xref ota_buf
xregp vdda 0 vbp refp vdp vcasp regamp_src
xregn vdda 0 vbn refn vdn vcasn regamp_snk
vprobe_src vdda vdda_core 0
vprobe_snk vssa_core 0 0
xcore vdda_core vssa_core xref xref vbsrcf vbsnkf vdp vdn vcasp vcasn wsp dsp wsn dsn
+ selu selub seld seldb rst rstb 0 0 0 vdda vgp vgn intp intn core
rintp intp mid 1meg
rintn intn mid 1meg

* DECOUPLING
* Instantiated last, so every other device keeps the mismatch draw it had without it.
xdecap vdda 0 vddd 0 decap

* MIRROR COPIES
* One unit copy on each bias line, drains at mid-rail so they see the Vds of a real mirror.
vmid midsrc 0 {vdd/2}
rmid midsrc mid 1
vprobe_n mid dn 0
xcopy_n dn vbn 0 0 sg13_hv_nmos w=2u l=1u ng=1
vprobe_p dp mid 0
xcopy_p dp vbp vdda vdda sg13_hv_pmos w=6u l=1u ng=1

.option method=gear reltol=1e-4
.tran 50n {ramp + trst + 40u} 0 5n
.save i(vprobe_cm) i(vprobe_n) i(vprobe_p) i(vprobe_src) i(vprobe_snk) v(vdda)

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
let ifin_src = i(vprobe_src)[n-1]
let ifin_snk = i(vprobe_snk)[n-1]
let err_src = abs(i(vprobe_src)/ifin_src - 1)
let err_snk = abs(i(vprobe_snk)/ifin_snk - 1)
let k = n - 1
let tlast = 0
while k > 0
  if err_n[k] > 0.02 or err_p[k] > 0.02 or err_cm[k] > 0.02 or err_src[k] > 0.02 or err_snk[k] > 0.02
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
let isrc = ifin_src*1e6
let isnk = ifin_snk*1e6
echo "isrc_ua = $&isrc"
echo "isnk_ua = $&isnk"
echo "settle_us = $&settle"
.endc
.end
