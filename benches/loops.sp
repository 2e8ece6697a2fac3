loop stability of the feedback loops

* SUPPLY AND REFERENCES
vsup supply 0 {vdd}
rsup supply vdda 1
xbias vdda 0 vbn vbp bias
vmid mid 0 {vdd/2}

* OUTPUT BUFFERS
* Each follower ties its output to its inverting input inside, so the loop cannot be broken.
* The loop gain is taken from the closed-loop gain H as T = H/(1-H). This holds while the two
* input paths match, which they do up to the mirror pole, far above the crossover.
vsp srcp mid dc 0 ac 0
rsp srcp intp 1k
vsn srcn mid dc 0 ac 0
rsn srcn intn 1k
vtrk trksrc 0 {vdd}
rtrk trksrc trk 1k
vtrkb trkbsrc 0 0
rtrkb trkbsrc trkb 1k
xhold vdda 0 trk trkb intp intn hp hn hold
xbufp vdda 0 vbn vbp hp outp ota_buf
xbufn vdda 0 vbn vbp hn outn ota_buf
rload outp outn 40k
cloadp outp 0 10p
cloadn outn 0 10p

.option method=gear reltol=1e-4
.save v(hp) v(outp) v(hn) v(outn)

.control
set num_threads=1

* OUTPUT BUFFER LOOPS
* Differential levels of 0 and +/-0.55 V, each side driven alone.
foreach offset 0 -0.55 0.55
  alter @vsp[dc] = $offset
  alter @vsn[dc] = -$offset
  foreach side 1 2
    if $side = 1
      alter @vsp[acmag] = 1
      alter @vsn[acmag] = 0
    else
      alter @vsp[acmag] = 0
      alter @vsn[acmag] = 1
    end
    ac dec 40 10 1g
    if $side = 1
      let closed = v(outp)/v(hp)
    else
      let closed = v(outn)/v(hn)
    end
    let loop = closed/(1 - closed)
    let loop_db = db(loop)
    let loop_ph = cph(loop)*180/pi

    let ugb = -1
    let phase = -1000
    meas ac ugb when loop_db=0 cross=1
    if ugb > 0
      meas ac phase find loop_ph at=$&ugb
    end
    if ugb < 0 or phase < -999
      echo "buffer side $side at offset $offset: a measurement failed"
      quit 1
    end
    let pm = 180 + phase
    echo "pm_deg = $&pm"
    destroy all
  end
end
.endc
.end
