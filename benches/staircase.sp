whole-circuit staircase with the decoder in d_cosim

* TIMING
.param slot = {1/19.6608e6}
.param ts = {32*slot}
.param t0 = {1100*slot}
.param edge = 0.5n
.param tstop = {t0 + 16*ts + 12*slot}
.func tc(n) = {t0 + n*ts - 8*slot}

* SUPPLIES
* Both supplies ramp up in 1 us with rst_n low, and the run starts from zero without an
* operating point. The first sample starts 1100 slots (55.9 us) in. The sink bias is the last
* reference to settle: it comes within 0.1 mV (0.02% of the sink current) of its final value
* 18.8 to 24.1 us after the supply ramp starts (benches/bias_settle.sp), and 46.4 to 49.8 us
* with the trim legs drawn as stacks, which is nearer to their channel charge on silicon
* (Design failures, Drawn core). The run prints how far it moves from t0 to the last sample.
vvdda supa 0 pwl(0 0 1u {vdd})
vvddd supd 0 pwl(0 0 1u {vddd})

* CLOCK, RESET AND CODES
* The clock rises at every slot start while it runs. The decoder starts slot 0 on the third
* rising edge after rst_n rises, which puts the first sample at t0. Each code is applied in
* slot 24 of the sample before the one that registers it, and the first one is present
* through reset.
* A clock held low through the supply ramp left ngspice with a timestep too small near 1.4 V
* of VDDA, so the clock runs for the first 40 slots. From slot 40 to slot 1070 it stays high,
* which keeps every window shut; the decoder's reset is asynchronous and needs no edges then,
* and the idle power-up costs few time points. It runs again 30 slots before t0.
vclka clka 0 pulse(0 {vddd} 0 {edge} {edge} {slot/2 - edge} {slot} 40)
vclkb clkb clka pulse(0 {vddd} {40*slot} {edge} {edge} {1030*slot - edge} {4000*slot})
vclk clksrc clkb pulse(0 {vddd} {1070*slot} {edge} {edge} {slot/2 - edge} {slot})
vrst rstsrc 0 pwl(0 0 {t0 - 2.5*slot} 0 {t0 - 2.5*slot + edge} {vddd})
vcode0 codesrc0 0 pwl(0 {vddd} {tc(1)} {vddd} {tc(1)+edge} 0 {tc(2)} 0 {tc(2)+edge} {vddd}
+ {tc(5)} {vddd} {tc(5)+edge} 0 {tc(10)} 0 {tc(10)+edge} {vddd} {tc(12)} {vddd} {tc(12)+edge} 0
+ {tc(13)} 0 {tc(13)+edge} {vddd} {tc(14)} {vddd} {tc(14)+edge} 0)
vcode1 codesrc1 0 pwl(0 0 {tc(3)} 0 {tc(3)+edge} {vddd} {tc(5)} {vddd} {tc(5)+edge} 0
+ {tc(6)} 0 {tc(6)+edge} {vddd} {tc(8)} {vddd} {tc(8)+edge} 0 {tc(9)} 0 {tc(9)+edge} {vddd}
+ {tc(10)} {vddd} {tc(10)+edge} 0 {tc(12)} 0 {tc(12)+edge} {vddd} {tc(14)} {vddd} {tc(14)+edge} 0)
vcode2 codesrc2 0 pwl(0 {vddd} {tc(1)} {vddd} {tc(1)+edge} 0 {tc(4)} 0 {tc(4)+edge} {vddd}
+ {tc(5)} {vddd} {tc(5)+edge} 0 {tc(6)} 0 {tc(6)+edge} {vddd} {tc(8)} {vddd} {tc(8)+edge} 0
+ {tc(11)} 0 {tc(11)+edge} {vddd} {tc(12)} {vddd} {tc(12)+edge} 0 {tc(13)} 0 {tc(13)+edge} {vddd}
+ {tc(14)} {vddd} {tc(14)+edge} 0)
vcode3 codesrc3 0 pwl(0 {vddd} {tc(7)} {vddd} {tc(7)+edge} 0 {tc(8)} 0 {tc(8)+edge} {vddd}
+ {tc(9)} {vddd} {tc(9)+edge} 0 {tc(10)} 0 {tc(10)+edge} {vddd} {tc(11)} {vddd} {tc(11)+edge} 0
+ {tc(12)} 0 {tc(12)+edge} {vddd} {tc(13)} {vddd} {tc(13)+edge} 0 {tc(14)} 0 {tc(14)+edge} {vddd}
+ {tc(15)} {vddd} {tc(15)+edge} 0)

* BOARD, PADS AND LOAD
.include benches/board.spice

* RUN
* reltol is relaxed to 1e-3 here and trtol of the XSPICE bridges kept at 7 (xtrtol below),
* which cut the run time by three. The 0.5% row is 7.5 mV, far above either error.
* Integration is backward Euler (gear of order 1). Gear of order 2 and trapezoidal integration
* stop with a time step too small on the opening edge of drv's dump-off stages at some corners,
* and trapezoidal integration adds a drift with time that moves with the step settings; backward
* Euler runs through and reads no drift, at about four times the run time (Design failures,
* Whole circuit).
.option reltol=1e-3 method=gear maxord=1
.tran 0.5n {tstop} 0 10n uic
.save v(xdac.vbsnk) v(take) v(xdac.up) v(xdac.dn) v(xdac.refresh) v(outp) v(outn) v(vdda) v(vddd)
+ i(vvdda) i(vvddd)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
if length(time) < 100
  echo "staircase transient did not run"
  quit 1
end
let take = v(take)
let up = v(xdac.up)
let dn = v(xdac.dn)
let refresh = v(xdac.refresh)
let outp = v(outp)
let outn = v(outn)
let vdda = v(vdda)
let vddd = v(vddd)
let idda = -i(vvdda)
let iddd = -i(vvddd)
* SETTLING
* The sink bias at the first sample and at the last reading (slot 8 of the sample after it)
let slot = 1/19.6608e6
let t0 = 1100*slot
let tlast = t0 + 16*32*slot + 8*slot
let sink0 = -1
let sink1 = -1
meas tran sink0 find v(xdac.vbsnk) at=$&t0
meas tran sink1 find v(xdac.vbsnk) at=$&tlast
if sink0 = -1 or sink1 = -1
  echo "staircase: the sink bias was not read"
  quit 1
end
let sink_move = (sink1 - sink0)*1e3
echo "sink_move_mv = $&sink_move"
wrdata staircase.dat take up dn refresh outp outn vdda vddd idda iddd
.endc
.end
