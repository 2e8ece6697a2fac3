integrator loop gain of both ota_int with hold and buffer load

* SUPPLY AND REFERENCES
vsup supply 0 {vdd}
rsup supply vdda 1
xbias vdda 0 vbn vbp bias
xvcm vdda 0 vcm vcmgen

* REFRESH OFF
vrst rsts 0 0
rrst rsts rst 1k
vrstb rstbs 0 {vdd}
rrstb rstbs rstb 1k

* POSITIVE INTEGRATOR
* The loop is broken by a series source between the virtual ground and the x pin, which
* reaches the amplifier gate only through the 2 pF storage capacitor. The x pin side is about
* 60 times higher in impedance than the 8.5 pF of the virtual ground, so the injection hardly
* loads the loop.
xintp vdda 0 vbn vbp xpinp vcm intp rst rstb ota_int
vinjp xpinp vgp dc 0 ac 0
xcintp vgp intp cap_cmim w=73u l=73u          ; 8 pF
cbusp vgp 0 0.5p                              ; core bus, select and reset switches
* The operating point comes from 1 GOhm across Cint and across Cs. Both sit on the x pin
* side of the break, so the injection opens them with the capacitors. They must stay far
* below the 1 TOhm that rshunt puts from every node to ground, and low enough that the
* leakage of the amplifier input (about 12 pA) moves the output by little. vlevp sets the
* output level that Cint holds.
rdcp vgp levp 1e9
vlevp levp intp dc 0
rdsp xpinp xintp.inm 1e9

* NEGATIVE INTEGRATOR
xintn vdda 0 vbn vbp xpinn vcm intn rst rstb ota_int
vinjn xpinn vgn dc 0 ac 0
xcintn vgn intn cap_cmim w=73u l=73u
cbusn vgn 0 0.5p
rdcn vgn levn 1e9
vlevn levn intn dc 0
rdsn xpinn xintn.inm 1e9

* HOLD IN TRACK
vtrk trksrc 0 {vdd}
rtrk trksrc trk 1k
vtrkb trkbsrc 0 0
rtrkb trkbsrc trkb 1k
xhold vdda 0 trk trkb intp intn hp hn hold

* BUFFERS AND LOAD
xbufp vdda 0 vbn vbp hp outp outp ota_buf
xbufn vdda 0 vbn vbp hn outn outn ota_buf
rload outp outn 40k
cloadp outp 0 10p
cloadn outn 0 10p

.option method=gear reltol=1e-4
.save v(vgp) v(xpinp) v(vgn) v(xpinn) v(intp) v(intn) v(vcm)

.control
set num_threads=1
let vdd = @vsup[dc]

* OUTPUT LEVELS
* Level 0 is the refreshed state and gives the judged figures. The swing is the output
* excursion that the updown row reaches, 0.9 V from VCM at 3.0 V and 1.1 V at 3.6 V.
let swing = 0.9 + (vdd - 3.0)/3
set worst_gain = 1000
set worst_ugb = 1000
set worst_pm = 1000
foreach level 0 1 -1
  let target = swing * $level
  alter @vlevp[dc] = -1 * target
  alter @vlevn[dc] = -1 * target

  * An output that did not reach its level would leave the swing untested.
  op
  let levelp = v(intp) - v(vcm)
  let leveln = v(intn) - v(vcm)
  if abs(levelp - target) > 0.05 or abs(leveln - target) > 0.05
    echo "integrator at level $level: outputs at $&levelp and $&leveln V from VCM, not $&target V"
    quit 1
  end
  destroy all

  foreach side 1 2
    if $side = 1
      alter @vinjp[acmag] = 1
      alter @vinjn[acmag] = 0
    else
      alter @vinjp[acmag] = 0
      alter @vinjn[acmag] = 1
    end
    ac dec 40 0.1 1g
    if $side = 1
      let loop = -v(vgp)/v(xpinp)
    else
      let loop = -v(vgn)/v(xpinn)
    end
    let loop_db = db(loop)
    let loop_ph = cph(loop)*180/pi

    let gain = -1000
    let ugb = -1
    let phase = -1000
    meas ac gain find loop_db at=1
    meas ac ugb when loop_db=0 cross=1
    if ugb > 0
      meas ac phase find loop_ph at=$&ugb
    end
    if gain < -999 or ugb < 0 or phase < -999
      echo "integrator side $side at level $level: a measurement failed"
      quit 1
    end
    let ugb_mhz = ugb/1e6
    let pm = 180 + phase
    if $level = 0
      echo "gain_db = $&gain"
      echo "ugb_mhz = $&ugb_mhz"
      echo "pm_deg = $&pm"
    else
      echo "integrator side $side at $&target V from VCM: $&gain dB, $&ugb_mhz MHz, $&pm deg"
      if gain < $worst_gain
        set worst_gain = "$&gain"
      end
      if ugb_mhz < $worst_ugb
        set worst_ugb = "$&ugb_mhz"
      end
      if pm < $worst_pm
        set worst_pm = "$&pm"
      end
    end
    destroy all
  end
end
echo "swing_v = $&swing"
echo "swing_gain_db = $worst_gain"
echo "swing_ugb_mhz = $worst_ugb"
echo "swing_pm_deg = $worst_pm"
.endc
.end
