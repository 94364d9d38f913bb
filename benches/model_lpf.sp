PICTIL vctrl node: loop filter with the varactor pair and the idle pump
.include header.spice
.include cells.spice
.include stdcells.spice

.param vc = 0.6

* SUPPLY
vsup vdd 0 {vdd}

* LOOP FILTER
xlpf vctrl vdd 0 lpf

* VARACTOR PAIR
* The VCO's varactors with their gates at the tank's DC level, vdd.
xvar_p vctrl vdd vctrl 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=36 rfmode=1
xvar_n vctrl vdd vctrl 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=36 rfmode=1

* BIAS
xbias vdd ibias ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdd 0 bias
xlvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlilfd ibias_ilfd ibias_ilfd 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlout ibias_out ibias_out 0 0 sg13_lv_nmos w=8u l=0.5u ng=2

* IDLE PUMP
rup up 0 1k
rupb upb vdd 1k
rdn dn 0 1k
rdnb dnb vdd 1k
rhold hold 0 1k
ri2 icp2 0 1k
ri1 icp1 vdd 1k
ri0 icp0 vdd 1k
rcph cp_hold 0 1k
rpre pre 0 1k
xcp up upb dn dnb hold ibias icp2 icp1 icp0 cp_hold pre vmid vctrl vdd 0 cp

* DC LEVEL AND PROBE
* 10 Gohm sets the DC level and is under 0.1 % of the impedance at 10 kHz.
vlevel level 0 {vc}
rlevel level vctrl 10G
iprobe 0 vctrl dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
ac dec 10 10k 1g
let zre = real(v(vctrl))
let zim = imag(v(vctrl))
wrdata model_lpf.txt zre zim
quit 0
.endc
.end
