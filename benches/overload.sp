telzero overload detector: out swept slowly through both edges and back, then fast steps; a second detector with iref removed

.param top={vdd} rate=9e3

vsup vdd 0 dc {vdd}
vdet vdddet 0 dc {vdd}
vrefsup isup 0 dc {vdd}
iref isup iref dc 2u
riref isup iref 100meg
rnoref irefoff 0 1g

* mid, top, bottom, mid at 9 mV/us, then steps at 1.8 V/us
vsweep sweep 0 pwl(0 {top/2} 20u {top/2} {20u+top/2/rate} {top} {20u+1.5*top/rate} 0 {20u+2*top/rate} {top/2}
+ 440u {top/2} 440.5u {top} 450u {top} 450.5u {top/2} 460u {top/2} 460.5u 0 470u 0 470.5u {top/2})
rsweep sweep out 1k
cout out 0 1p
rsweepoff sweep outoff 1k

xbias vdd 0 iref vbn vbnc vbp vbpc vref_aux bias
xdetect vdddet 0 vbn vbp out flag overload
cflag flag 0 5f

xbiasoff vdd 0 irefoff vbnoff vbncoff vbpoff vbpcoff vrefoff bias
xdetectoff vdd 0 vbnoff vbpoff outoff flagoff overload
cflagoff flagoff 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(out) v(flag) v(flagoff) i(vdet)
tran 10n 480u 0 20n
wrdata overload.txt v(out) v(flag) v(flagoff) i(vdet)
.endc
