* SUPPLY FEEDS
.include benches/supply.spice

* LOGIC INPUTS
* Each pin has its driver's source resistance and 1 pF of pad and ESD.
rclk clksrc clk 50
rrst rstsrc rst_n 1k
rcode0 codesrc0 code0 1k
rcode1 codesrc1 code1 1k
rcode2 codesrc2 code2 1k
rcode3 codesrc3 code3 1k
cpadclk clk 0 1p
cpadrst rst_n 0 1p
cpadcode0 code0 0 1p
cpadcode1 code1 0 1p
cpadcode2 code2 0 1p
cpadcode3 code3 0 1p

* TRIM AT MID CODE
* Static pins strapped on the board
rtrim3 supa trim3 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
cpadtrim3 trim3 0 1p
cpadtrim2 trim2 0 1p
cpadtrim1 trim1 0 1p
cpadtrim0 trim0 0 1p

* DAC AND ITS LOAD
xdac vdda 0 vddd 0 clk rst_n code0 code1 code2 code3 trim0 trim1 trim2 trim3 take outp outn vcm
+ ishcidac
rload outp outn 40k
cloadp outp 0 10p
cloadn outn 0 10p
cpadoutp outp 0 1p
cpadoutn outn 0 1p
cpadvcm vcm 0 1p
cpadtake take 0 1p
ctake take 0 20f

.include circuits/ishcidac.spice
.include circuits/decoder_cosim.spice
