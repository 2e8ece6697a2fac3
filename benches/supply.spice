* Regulator and board trace into the pin's 100 nF bypass, then the bond wire and the chip's
* routing to the IP, and the pad. The bond wire is its resistance alone.
rboarda supa boarda 0.1
cbypassa boarda 0 100n
rbonda boarda vdda 1
cpadvdda vdda 0 1p
rboardd supd boardd 0.1
cbypassd boardd 0 100n
rbondd boardd vddd 1
cpadvddd vddd 0 1p
