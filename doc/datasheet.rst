ishcidac datasheet
==================

ishcidac is the audio DAC back end of a hearing and wearable chip on IHP SG13G2. It takes the
4-bit output of a second-order noise-shaping coder at OSR 32 (614.4 kHz samples) and turns
each code change into unit current pulses, which two integrators accumulate as a
differential staircase. A unit moves the differential output by 100 mV at typical, 1.5 V for
the 15-unit span, and the in-band SNDR over 9.6 kHz is at least 60 dB at every corner.

Block diagram
-------------

::

   code[3:0] -> pulse_decoder -> drv ----------> core (drawn) ----------> ota_int x2 ---> hold -> ota_buf x2 -> outp/outn
   clk, rst_n   (SV, VDDD)      level shift,    source, sink, trim,      2 pF Cs, offset   2 pF     followers
                                RZ window,      cascode, window/dump     cancelled in      TG on
                                direction       pair, P/N select,        REFRESH           TRACK
                                select          reset to xref, 2 x 8 pF
     decap, bias, vcmgen, iref (unit current, VCM/R), gatefilt, regamp_src, regamp_snk, xref

The pulse decoder issues k UP or DOWN pulses for a code change of k, right-aligned so that
they end in slot 15 of the 32-slot sample, REFRESH on code 0 and in every 256th sample without
one, and OUT in slot 16. The hold tracks from slot 16 to 31, so the output changes at a fixed
time in every sample.

Pins
----

========== ========= ========== ==========================================================
pin        direction domain     meaning
========== ========= ========== ==========================================================
vdda, vssa supply    3.0-3.6 V  analog supply
vddd, vssd supply    1.08-1.32 V decoder and level shifter inputs
clk        input     VDDD       19.6608 MHz slot clock, running while rst_n is high
rst_n      input     VDDD       asynchronous reset, active low
code[3:0]  input     VDDD       two's complement code, registered at the start of slot 0
take       output    VDDD       high in slot 31, next code wanted
trim[3:0]  input     VDDA       sink trim, static, 8 is the middle
outp, outn output    analog     held differential output around VCM
vcm        output    analog     common-mode reference, for gates only
========== ========= ========== ==========================================================

Operating conditions
--------------------

=============================== ==========================================================
condition                       value
=============================== ==========================================================
VDDA                            3.0 to 3.6 V
VDDD                            1.08 to 1.32 V
temperature                     0 to 85 C
clk                             19.6608 MHz, duty cycle 48 to 52% (the unit step follows
                                the low-phase width), jitter of the low-phase width at most
                                2 ps rms
rst_n at power-up               low for at least 15 us after VDDA passes 90% of its value
trim                            set before rst_n is released, static afterwards
load                            40 kOhm between outp and outn, 10 pF on each side
supply decoupling               on chip, 506 pF on VDDA and 101 pF on VDDD
=============================== ==========================================================

ROWS_PLACEHOLDER
