* PICTIL whole loop on transistors, pump held until the phase step

.include header.spice
.include stdcells.spice
.include cells.spice
.include coils.spice
.include pictil.spice

.param band = 16
.param array = 3
.param icp = 3
.param vc0 = 0.6
.param vz0 = {vc0}
.param refdelay = 0
.param refphase = 0
.param refamp = 0.4
.param hold = 10n
.param tstop = 62n
.param tmax = 3p

* SUPPLIES
* The IP alone is on vdd, so that power_mw leaves out the bench's own inverters.
vsup vdd 0 {vdd}
vaux aux 0 {vdd}

* REFERENCE
* 0.8 Vpp open-circuit sine behind 50 ohm. It is placed by a delay and holds its
* start level until then, so it never jumps. The start phase is chosen so that
* refbuf's coupling capacitor starts where it settles; at phase 0 the edges drift
* by about 50 ps with a 14 ns time constant.
vref ref_src 0 sin(0 {refamp} 200e6 {refdelay} 0 {refphase})
rref ref_src ref_in 50

* CODES
* static register levels, each behind 1 kohm
.param b4 = {floor(band/16) - 2*floor(band/32)}
.param b3 = {floor(band/8) - 2*floor(band/16)}
.param b2 = {floor(band/4) - 2*floor(band/8)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b0 = {band - 2*floor(band/2)}
.param a2 = {floor(array/4) - 2*floor(array/8)}
.param a1 = {floor(array/2) - 2*floor(array/4)}
.param a0 = {array - 2*floor(array/2)}
.param i2 = {floor(icp/4) - 2*floor(icp/8)}
.param i1 = {floor(icp/2) - 2*floor(icp/4)}
.param i0 = {icp - 2*floor(icp/2)}
vb4 sb4 0 {vdd*b4}
vb3 sb3 0 {vdd*b3}
vb2 sb2 0 {vdd*b2}
vb1 sb1 0 {vdd*b1}
vb0 sb0 0 {vdd*b0}
va2 sa2 0 {vdd*a2}
va1 sa1 0 {vdd*a1}
va0 sa0 0 {vdd*a0}
vi2 si2 0 {vdd*i2}
vi1 si1 0 {vdd*i1}
vi0 si0 0 {vdd*i0}
ven sen 0 {vdd}
vpre spre 0 0
rb4 sb4 band4 1k
rb3 sb3 band3 1k
rb2 sb2 band2 1k
rb1 sb1 band1 1k
rb0 sb0 band0 1k
ra2 sa2 array2 1k
ra1 sa1 array1 1k
ra0 sa0 array0 1k
ri2 si2 icp2 1k
ri1 si1 icp1 1k
ri0 si0 icp0 1k
ren sen en 1k
rpre spre pre 1k

* PUMP HOLD
* cp_hold comes through a kit inverter, as the register of the logic would drive it
vholdn sholdn 0 pwl(0 0 {hold} 0 {hold+50p} {vdd})
xhold cp_hold sholdn aux 0 sg13g2_inv_1

* PICTIL
xdut ref_in lo_p lo_n fbclk en vdd band4 band3 band2 band1 band0 array2 array1 array0
+ icp2 icp1 icp0 cp_hold pre vdd 0 pictil

* LOADS
* mixer input, 200 fF a side; logic clock pin
xclp lo_p 0 cap_cmim w=11.5u l=11.5u
xcln lo_n 0 cap_cmim w=11.5u l=11.5u
xlogic fbclk_b fbclk aux 0 sg13g2_inv_1
xcw_fbclk_b fbclk_b 0 cparasitic c=2f

* START
* The VCO's swing pulls vctrl up by a few millivolts as it starts (5.6 mV at tt).
* The zero node is preset that much higher, so the filter is at rest once the VCO
* runs. refbuf's rest latch is preset with ref low, because the operating point
* can land on either side and the two sides settle differently.
.ic v(xdut.vctrl)={vc0} v(xdut.xlpf.zero)={vz0} v(xdut.lp)={vdd+0.02} v(xdut.ln)={vdd-0.02}
+ v(xdut.div_p)={vdd+0.02} v(xdut.div_n)={vdd-0.02} v(xdut.xrefbuf.stage2)={vdd}

.csparam pstart = {min(hold, tstop/2)}
.csparam tstop = {tstop}

.save v(xdut.vco_p) v(xdut.vco_n) v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.xlpf.zero)
+ v(vdd) i(vsup)
* The whole loop's operating point is marginal, and whether gmin or source stepping finishes
* turns on small changes. 1 Gohm from every node to ground lets it finish at tt, ss and ff with
* the matched pump, and draws at most 1.3 nA a node.
.options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 rshunt=1e9
.tran 2p {tstop} 0 {tmax}

.control
run
let vco = v(xdut.vco_p) - v(xdut.vco_n)
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=$&pstart to=$&tstop
let power_mw = pavg * 1000
print power_mw
wrdata loop.txt vco v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.xlpf.zero)
.endc
.end
