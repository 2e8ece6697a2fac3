loop stability of the buffers, the drain-regulating loops, the unit-current reference and xref

* SUPPLIES
* The current cells and the output buffers have their own supply and bias, and one group is
* powered at a time. ngspice finds no DC point for both together (every stepping method fails
* and the transient fallback leaves vcm near 0 V), while each group alone converges.
vsupcells supplycells 0 {vdd}
rsupcells supplycells vddcells 1
vsup supply 0 0
rsup supply vdda 1

* OUTPUT BUFFERS
* Each follower is opened at its inverting input. The 1 GH choke closes the loop at DC and
* the 1 F capacitor brings in the test signal, so the gate sees the injection alone above a
* few uHz.
xbias vdda 0 vbn vbp bias
vmid mid 0 0
vsp srcp mid dc 0
rsp srcp intp 1k
vsn srcn mid dc 0
rsn srcn intn 1k
vtrk trksrc 0 0
rtrk trksrc trk 1k
vtrkb trkbsrc 0 0
rtrkb trkbsrc trkb 1k
xhold vdda 0 trk trkb intp intn hp hn hold
xbufp vdda 0 vbn vbp hp inmp outp ota_buf
xbufn vdda 0 vbn vbp hn inmn outn ota_buf
rload outp outn 40k
cloadp outp 0 10p
cloadn outn 0 10p
lbufp outp inmp 1g
cbufp inmp injbufp 1
vinjbufp injbufp 0 dc 0 ac 0
lbufn outn inmn 1g
cbufn inmn injbufn 1
vinjbufn injbufn 0 dc 0 ac 0

* CURRENT CELLS AND XREF
* Both cells dump into xref, so the drain loops see the dump cascodes. REFRESH is on, which
* loads xref with both virtual grounds and the integrators as followers. That is its heavier
* load, since xref on DUMP alone kept 89 degrees at typical. Trim code 8.
xbiascells vddcells 0 vbncells vbpcells bias
xvcm vddcells 0 vcm vcmgen
vwsp wsp 0 {vdd}
vdsp dsp 0 0
vwsn wsn 0 0
vdsn dsn 0 {vdd}
vselu selu 0 {vdd}
vselub selub 0 0
vseld seld 0 0
vseldb seldb 0 {vdd}
vrst rsts 0 {vdd}
rrst rsts rst 1k
vrstb rstbs 0 0
rrstb rstbs rstb 1k
vtrim3 trim3 0 {vdd}
xiref vddcells 0 vbpcells vcm irefsense irefres vbsrc vbsnk refp refn iref
* The gate filters keep their bypass open, as between refreshes. With the bypass closed the
* iref loop sees the filter capacitors directly and has more margin (96 to 109 degrees).
xfilt vddcells 0 0 vddcells vbsrc vbsnk vbsrcf vbsnkf gatefilt
xxref vddcells 0 vbncells vbpcells vcm xrefsense xref ota_buf
xregp vddcells 0 vbpcells refp vdpsense vcasp regamp_src
xregn vddcells 0 vbncells refn vdnsense vcasn regamp_snk
xcore vddcells 0 xref xref vbsrcf vbsnkf vdp vdn vcasp vcasn wsp dsp wsn dsn selu selub seld seldb
+ rst rstb 0 0 0 trim3 vgp vgn cellp celln core
xintp vddcells 0 vbncells vbpcells vgp vcm cellp rst rstb ota_int
xintn vddcells 0 vbncells vbpcells vgn vcm celln rst rstb ota_int
vtrkc trkcsrc 0 {vdd}
rtrkc trkcsrc trkc 1k
vtrkbc trkbcsrc 0 0
rtrkbc trkbcsrc trkbc 1k
xholdc vddcells 0 trkc trkbc cellp celln heldp heldn hold

* LOOP BREAKS
* Each loop is opened at an amplifier input gate, as the output buffers above.
lsrc vdp vdpsense 1g
csrc vdpsense injsrc 1
vinjsrc injsrc 0 dc 0 ac 0
lsnk vdn vdnsense 1g
csnk vdnsense injsnk 1
vinjsnk injsnk 0 dc 0 ac 0
lref irefres irefsense 1g
cref irefsense injref 1
vinjref injref 0 dc 0 ac 0
lxref xref xrefsense 1g
cxref xrefsense injxref 1
vinjxref injxref 0 dc 0 ac 0

.option method=gear reltol=1e-4
.save v(outp) v(inmp) v(outn) v(inmn) v(vdp) v(vdpsense) v(vdn) v(vdnsense) v(irefres) v(irefsense)
+ v(xref) v(xrefsense) v(vcm) v(cellp) v(celln)

.control
set num_threads=1

* OPERATING POINT OF THE CELLS
* A stepping method that fails can leave a point far from the working one, so xref and the
* integrators as followers must sit at VCM.
op
let xreferr = abs(v(xref) - v(vcm))
let interr = abs(v(cellp) - v(vcm)) + abs(v(celln) - v(vcm))
if xreferr > 0.02 or interr > 0.1
  echo "loops: the operating point of the cells is off, xref $&xreferr V and integrators $&interr V from VCM"
  quit 1
end
destroy all

* DRAIN-REGULATING, UNIT-CURRENT AND XREF LOOPS
foreach loop 1 2 3 4
  alter @vinjsrc[acmag] = 0
  alter @vinjsnk[acmag] = 0
  alter @vinjref[acmag] = 0
  alter @vinjxref[acmag] = 0
  if $loop = 1
    alter @vinjsrc[acmag] = 1
    set name = "source drain loop"
    set figure = "pm_source_drain_deg"
  end
  if $loop = 2
    alter @vinjsnk[acmag] = 1
    set name = "sink drain loop"
    set figure = "pm_sink_drain_deg"
  end
  if $loop = 3
    alter @vinjref[acmag] = 1
    set name = "unit-current loop of iref"
    set figure = "pm_iref_deg"
  end
  if $loop = 4
    alter @vinjxref[acmag] = 1
    set name = "xref follower in REFRESH"
    set figure = "pm_xref_deg"
  end
  ac dec 40 1k 1g
  if $loop = 1
    let gain = -v(vdp)/v(vdpsense)
  end
  if $loop = 2
    let gain = -v(vdn)/v(vdnsense)
  end
  if $loop = 3
    let gain = -v(irefres)/v(irefsense)
  end
  if $loop = 4
    let gain = -v(xref)/v(xrefsense)
  end
  let gain_db = db(gain)
  let gain_ph = cph(gain)*180/pi

  let low = -1000
  let lowphase = -1000
  let crossover = -1
  let phase = -1000
  meas ac low find gain_db at=1k
  meas ac lowphase find gain_ph at=1k
  meas ac crossover when gain_db=0 fall=1
  if crossover > 0
    meas ac phase find gain_ph at=$&crossover
  end
  if low < -999 or lowphase < -999
    echo "$name: the loop gain at 1 kHz was not read"
    quit 1
  end

  * A loop whose gain is below unity at 1 kHz does not regulate, as when the amplifier has
  * latched against a rail, so it counts as no margin at all.
  if crossover < 0 and low < 0
    echo "$name: no unity-gain crossing, $&low dB at 1 kHz, counted as 0 deg"
    echo "$figure = 0"
    echo "pm_deg = 0"
    destroy all
    continue
  end
  if crossover < 0 or phase < -999
    echo "$name: no unity-gain crossing, $&low dB at 1 kHz"
    quit 1
  end

  * The margin is taken modulo 360 degrees. The unit-current loop also closes a positive loop
  * through vcm (the dump current moves vcm, which is the reference of iref), so its phase
  * rises at first, and a loop that starts near 180 degrees is positive feedback.
  let pm = 180 + phase
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
  echo "$name: $&low dB and $&lowphase deg at 1 kHz, crossover $&crossover Hz, margin $&pm deg"
  echo "$figure = $&pm"
  echo "pm_deg = $&pm"
  destroy all
end
alter @vinjxref[acmag] = 0

* OUTPUT BUFFER LOOPS
let vdd = @vsupcells[dc]
alter @vsupcells[dc] = 0
alter @vsup[dc] = $&vdd
alter @vmid[dc] = $&vdd/2
alter @vtrk[dc] = $&vdd
set worstp = 1000
set worstn = 1000
* Differential levels of 0 and +/-0.55 V, each side opened alone.
foreach offset 0 -0.55 0.55
  alter @vsp[dc] = $offset
  alter @vsn[dc] = -$offset
  foreach side 1 2
    if $side = 1
      alter @vinjbufp[acmag] = 1
      alter @vinjbufn[acmag] = 0
    else
      alter @vinjbufp[acmag] = 0
      alter @vinjbufn[acmag] = 1
    end
    ac dec 40 10 1g
    if $side = 1
      let loop = -v(outp)/v(inmp)
    else
      let loop = -v(outn)/v(inmn)
    end
    let loop_db = db(loop)
    let loop_ph = cph(loop)*180/pi

    let ugb = -1
    let phase = -1000
    meas ac ugb when loop_db=0 fall=1
    if ugb > 0
      meas ac phase find loop_ph at=$&ugb
    end
    if ugb < 0 or phase < -999
      echo "buffer side $side at offset $offset: a measurement failed"
      quit 1
    end
    let pm = 180 + phase
    echo "buffer side $side at $offset V: crossover $&ugb Hz, margin $&pm deg"
    echo "pm_deg = $&pm"
    if $side = 1
      if pm < $worstp
        set worstp = "$&pm"
      end
    else
      if pm < $worstn
        set worstn = "$&pm"
      end
    end
    destroy all
  end
end
echo "pm_buffer_p_deg = $worstp"
echo "pm_buffer_n_deg = $worstn"
.endc
.end
