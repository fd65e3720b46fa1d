telzero phase-B guard: thresholds, delays, blank, spikes, supply squares, inn kick and current

* corner: guard.py rewrites these lines for ss_hot, ss_cold and ff_hot
.param mc_mm_switch=0 mc_pr_switch=0
.include $PDK_ROOT/sky130A/libs.tech/ngspice/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/corners/tt/specialized_cells.spice
.temp 27
.param vdd=1.8
.include ../design/bias.spice
.include ../design/guard.spice

* phase B requested 1 to 4 us, its switches closed 40 ns later until 2 ns after it ends
.param tb=1u tsb=1.04u te=4u
.param o0=0.9 i0=0.3

* each guard has a bias block of its own: the IP has one guard on its bias block
vsup vdd 0 dc {vdd}
vphib phi_b 0 pwl(0 0 {tb} 0 {tb+1n} {vdd} {te} {vdd} {te+1n} 0)
vsb sb 0 pwl(0 0 {tsb} 0 {tsb+1n} {vdd} {te+2n} {vdd} {te+3n} 0)
vout0 o0 0 dc {o0}
vinn0 i0 0 dc {i0}

* low thresholds, 0.01 mV/ns from 2 us: out up, then inn up
vo1 o1 0 pwl(0 {o0} 2u {o0} 4.5u {o0+25m})
iref1 vdd iref1 dc 2u
xbias1 vdd 0 iref1 vbn1 vbnc1 vbp1 vbpc1 vref1 bias
xg1 vdd 0 vbn1 vbp1 o1 i0 phi_b f1 guard
vi2 i2 0 pwl(0 {i0} 2u {i0} 4.5u {i0+25m})
iref2 vdd iref2 dc 2u
xbias2 vdd 0 iref2 vbn2 vbnc2 vbp2 vbpc2 vref2 bias
xg2 vdd 0 vbn2 vbp2 o0 i2 phi_b f2 guard
* high thresholds inside the blank, 0.1 mV/ns from sb's rise: out up, then out down
vo3 o3 0 pwl(0 {o0} {tsb} {o0} {tsb+400n} {o0+40m})
iref3 vdd iref3 dc 2u
xbias3 vdd 0 iref3 vbn3 vbnc3 vbp3 vbpc3 vref3 bias
xg3 vdd 0 vbn3 vbp3 o3 i0 phi_b f3 guard
vo4 o4 0 pwl(0 {o0} {tsb} {o0} {tsb+400n} {o0-40m})
iref4 vdd iref4 dc 2u
xbias4 vdd 0 iref4 vbn4 vbnc4 vbp4 vbpc4 vref4 bias
xg4 vdd 0 vbn4 vbp4 o4 i0 phi_b f4 guard
* fast ramps, 3 mV/ns: out up, inn up
vo5 o5 0 pwl(0 {o0} 2u {o0} 2.1u {o0+0.3})
iref5 vdd iref5 dc 2u
xbias5 vdd 0 iref5 vbn5 vbnc5 vbp5 vbpc5 vref5 bias
xg5 vdd 0 vbn5 vbp5 o5 i0 phi_b f5 guard
vi6 i6 0 pwl(0 {i0} 2u {i0} 2.1u {i0+0.3})
iref6 vdd iref6 dc 2u
xbias6 vdd 0 iref6 vbn6 vbnc6 vbp6 vbpc6 vref6 bias
xg6 vdd 0 vbn6 vbp6 o0 i6 phi_b f6 guard
* slow ramps, 0.15 mV/ns: out up, inn up
vo7 o7 0 pwl(0 {o0} 2u {o0} 2.2u {o0+30m})
iref7 vdd iref7 dc 2u
xbias7 vdd 0 iref7 vbn7 vbnc7 vbp7 vbpc7 vref7 bias
xg7 vdd 0 vbn7 vbp7 o7 i0 phi_b f7 guard
vi8 i8 0 pwl(0 {i0} 2u {i0} 2.2u {i0+30m})
iref8 vdd iref8 dc 2u
xbias8 vdd 0 iref8 vbn8 vbnc8 vbp8 vbpc8 vref8 bias
xg8 vdd 0 vbn8 vbp8 o0 i8 phi_b f8 guard
* blank: a 20 mV step, between the two thresholds, after the reference is taken and before sb rises
vo9 o9 0 pwl(0 {o0} 1.02u {o0} 1.025u {o0+20m})
iref9 vdd iref9 dc 2u
xbias9 vdd 0 iref9 vbn9 vbnc9 vbp9 vbpc9 vref9 bias
xg9 vdd 0 vbn9 vbp9 o9 i0 phi_b f9 guard
* spikes of 14 mV for 5 ns on inn, at phi_b's rise and just before sb's; supply current
vi10 i10 0 pwl(0 {i0} {tb} {i0} {tb+1n} {i0+14m} {tb+5n} {i0+14m} {tb+6n} {i0}
+ {tsb-8n} {i0} {tsb-7n} {i0-14m} {tsb-3n} {i0-14m} {tsb-2n} {i0})
vsup10 vdd10 0 dc {vdd}
iref10 vdd iref10 dc 2u
xbias10 vdd 0 iref10 vbn10 vbnc10 vbp10 vbpc10 vref10 bias
xg10 vdd10 0 vbn10 vbp10 o0 i10 phi_b f10 guard
* 20 mV p-p squares, 20 ns edges, on vdd and on vss, each with a bias block of its own
vsq11 vdd11 0 pulse({vdd-10m} {vdd+10m} 0.5u 20n 20n 180n 400n)
iref11 vdd11 iref11 dc 2u
xbias11 vdd11 0 iref11 vbn11 vbnc11 vbp11 vbpc11 vref11 bias
xg11 vdd11 0 vbn11 vbp11 o0 i0 phi_b f11 guard
vsq12 vss12 0 pulse(-10m 10m 0.5u 20n 20n 180n 400n)
vsup12 vdd12 vss12 dc {vdd}
iref12 vdd12 iref12 dc 2u
xbias12 vdd12 vss12 iref12 vbn12 vbnc12 vbp12 vbpc12 vref12 bias
xg12 vdd12 vss12 vbn12 vbp12 o0 i0 phi_b f12 guard
* kick: inn on 0.7 pF and 0.5 MOhm
rnet13 i0 inn13 500k
cnet13 inn13 0 0.7p
iref13 vdd iref13 dc 2u
xbias13 vdd 0 iref13 vbn13 vbnc13 vbp13 vbpc13 vref13 bias
xg13 vdd 0 vbn13 vbp13 o0 inn13 phi_b f13 guard
* inn capacitance, small signal
vi14 i14 0 dc {i0} ac 1
iref14 vdd iref14 dc 2u
xbias14 vdd 0 iref14 vbn14 vbnc14 vbp14 vbpc14 vref14 bias
xg14 vdd 0 vbn14 vbp14 o0 i14 phi_b f14 guard

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let cinn = -imag(i(vi14))/(2*pi*1e6)
print cinn
tran 0.2n 4.2u 0 0.2n
wrdata guard.txt v(phi_b) v(sb) v(o1) v(i2) v(o3) v(o4) v(o5) v(i6) v(o7) v(i8) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(inn13) i(vsup10) v(xg10.a) v(xg10.b) v(xg10.rst) v(xg10.tm) v(xg10.inf)
.endc
.end
