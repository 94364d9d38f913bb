* PICTIL top level: leaf cells, coils and the wire loads between them

.subckt pictil ref_in lo_p lo_n fbclk en vco_en band4 band3 band2 band1 band0 array2 array1 array0
+ icp2 icp1 icp0 cp_hold pre vdd vss

* REFERENCE, DETECTOR, PUMP, FILTER
xrefbuf ref_in ref vdd vss refbuf
xpfd ref fb up upb dn dnb hold vdd vss pfd
xcp up upb dn dnb hold ibias_cp icp2 icp1 icp0 cp_hold pre vmid vctrl vdd vss cp
xlpf vctrl vdd vss lpf

* OSCILLATOR AND BUFFERS
xvco vco_p vco_n vctrl band4 band3 band2 band1 band0 ibias_vco vco_en lp ln vdd vss vco
xcoil lp ln vdd vss vco_coil
xvcobuf vco_p vco_n buf_p buf_n ibias_buf vdd vss vcobuf
xout buf_p buf_n lo_p lo_n ibias_out vdd vss outbuf

* DIVIDERS
xilfd buf_p buf_n div_p div_n sec_p sec_n tail array2 array1 array0 ibias_ilfd vdd vss ilfd_core
xxfmr div_p div_n vdd sec_p sec_n tail vss ilfd_xfmr
xpre div_p div_n fb vdd vss prescaler
xdiv2 fb fbclk vdd vss div2

* BIAS
xbias en ibias_cp ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdd vss bias

* WIRE LOADS
* 0.1 fF per um of estimated route, at least 1 fF
xcw_ref ref vss cparasitic c=5f
xcw_fb fb vss cparasitic c=10f
xcw_up up vss cparasitic c=2f
xcw_upb upb vss cparasitic c=2f
xcw_dn dn vss cparasitic c=2f
xcw_dnb dnb vss cparasitic c=2f
xcw_hold hold vss cparasitic c=2f
xcw_vctrl vctrl vss cparasitic c=10f
xcw_vmid vmid vss cparasitic c=10f
xcw_vco_p vco_p vss cparasitic c=5f
xcw_vco_n vco_n vss cparasitic c=5f
xcw_buf_p buf_p vss cparasitic c=8f
xcw_buf_n buf_n vss cparasitic c=8f
xcw_div_p div_p vss cparasitic c=4f
xcw_div_n div_n vss cparasitic c=4f
xcw_sec_p sec_p vss cparasitic c=3f
xcw_sec_n sec_n vss cparasitic c=3f
xcw_tail tail vss cparasitic c=3f
xcw_fbclk fbclk vss cparasitic c=5f
xcw_icp ibias_cp vss cparasitic c=20f
xcw_ivco ibias_vco vss cparasitic c=20f
xcw_ibuf ibias_buf vss cparasitic c=20f
xcw_iilfd ibias_ilfd vss cparasitic c=20f
xcw_iout ibias_out vss cparasitic c=20f
.ends pictil
