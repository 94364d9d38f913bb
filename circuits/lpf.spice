.subckt lpf vctrl vdd vss

* ZERO
xr1 vctrl zero vss rppd w=1u l=55u b=0                    $ 14.2 kohm, same width as the Icp reference resistor
xc1a zero vss cap_cmim w=34.1u l=34.1u                    $ eight plates of 1.75 pF make C1 = 14 pF
xc1b zero vss cap_cmim w=34.1u l=34.1u
xc1c zero vss cap_cmim w=34.1u l=34.1u
xc1d zero vss cap_cmim w=34.1u l=34.1u
xc1e zero vss cap_cmim w=34.1u l=34.1u
xc1f zero vss cap_cmim w=34.1u l=34.1u
xc1g zero vss cap_cmim w=34.1u l=34.1u
xc1h zero vss cap_cmim w=34.1u l=34.1u

* POLE
* C2 is 0.45 pF because the varactor (0.2 pF) and the pump (0.05 pF) load vctrl too.
xc2 vctrl vss cap_cmim w=17.25u l=17.25u

* WIRE LOADS
xcw_zero zero vss cparasitic c=10f
.ends lpf
