* Nominal model values, written by python/pictil/model_deck.py; do not edit.

.param fit_vdd = 1.2
.param fit_ratio = 32
.param fit_r1 = 14200
.param fit_c1 = 1.4e-11
.param fit_c2 = 7e-13
.param fit_leak = 0
.param fit_rpre = 2000
.param fit_pump_edge = 2e-11
.param fit_up_delay = 1e-10
.param fit_dn_delay = 1e-10
.param fit_up_width = 1.5e-10
.param fit_dn_width = 1.5e-10
.param fit_prescaler_delay = 2e-10
.param fit_div2_delay = 1e-10
.param fit_refbuf_delay = 1e-10

.subckt pictil_fit vctrl band array icp fband center half free iup idn

* VCO BANDS (GHz)
bfband fband 0 v = pwl(v(vctrl), -1, 6.83, 0, 6.83, 0.05, 6.84, 0.1, 6.85, 0.15, 6.86, 0.2, 6.87,
+ 0.25, 6.88, 0.3, 6.89, 0.35, 6.9, 0.4, 6.91, 0.45, 6.92, 0.5, 6.93, 0.55, 6.94, 0.6, 6.95, 0.65,
+ 6.96, 0.7, 6.97, 0.75, 6.98, 0.8, 6.99, 0.85, 7, 0.9, 7.01, 0.95, 7.02, 1, 7.03, 1.05, 7.04, 1.1,
+ 7.05, 1.15, 7.06, 1.2, 7.07, 2.2, 7.07) + (v(band) < 15.5 ? (v(band) < 7.5 ? (v(band) < 3.5 ?
+ (v(band) < 1.5 ? (v(band) < 0.5 ? 0 : -0.033871) : (v(band) < 2.5 ? -0.0677419 : -0.101613)) :
+ (v(band) < 5.5 ? (v(band) < 4.5 ? -0.135484 : -0.169355) : (v(band) < 6.5 ? -0.203226 :
+ -0.237097))) : (v(band) < 11.5 ? (v(band) < 9.5 ? (v(band) < 8.5 ? -0.270968 : -0.304839) :
+ (v(band) < 10.5 ? -0.33871 : -0.372581)) : (v(band) < 13.5 ? (v(band) < 12.5 ? -0.406452 :
+ -0.440323) : (v(band) < 14.5 ? -0.474194 : -0.508065)))) : (v(band) < 23.5 ? (v(band) < 19.5 ?
+ (v(band) < 17.5 ? (v(band) < 16.5 ? -0.541935 : -0.575806) : (v(band) < 18.5 ? -0.609677 :
+ -0.643548)) : (v(band) < 21.5 ? (v(band) < 20.5 ? -0.677419 : -0.71129) : (v(band) < 22.5 ?
+ -0.745161 : -0.779032))) : (v(band) < 27.5 ? (v(band) < 25.5 ? (v(band) < 24.5 ? -0.812903 :
+ -0.846774) : (v(band) < 26.5 ? -0.880645 : -0.914516)) : (v(band) < 29.5 ? (v(band) < 28.5 ?
+ -0.948387 : -0.982258) : (v(band) < 30.5 ? -1.01613 : -1.05)))))

* ILFD LOCK RANGE (GHz of VCO)
bcenter center 0 v = pwl(v(array), 0, 6.89919, 1, 6.76371, 2, 6.62823, 3, 6.49274, 4, 6.35726, 5,
+ 6.22177, 6, 6.08629, 7, 5.95081)
bhalf half 0 v = pwl(v(array), 0, 0.125, 1, 0.125, 2, 0.125, 3, 0.125, 4, 0.125, 5, 0.125, 6, 0.125,
+ 7, 0.125)

* ILFD FREE RUNNING (GHz of VCO)
bfree free 0 v = pwl(v(array), 0, 6.93669, 1, 6.80121, 2, 6.66573, 3, 6.53024, 4, 6.39476, 5,
+ 6.25927, 6, 6.12379, 7, 5.98831)

* PUMP (uA)
biup iup 0 v = pwl(v(icp), 0, 75, 1, 150, 2, 225, 3, 300, 4, 375, 5, 450, 6, 525, 7, 600) *
+ pwl(v(vctrl), -1, 1, 0, 1, 1.1, 1, 1.2, 0, 2.2, 0)
bidn idn 0 v = pwl(v(icp), 0, 75, 1, 150, 2, 225, 3, 300, 4, 375, 5, 450, 6, 525, 7, 600) *
+ pwl(v(vctrl), -1, 0, 0, 0, 0.1, 1, 1.2, 1, 2.2, 1)

.ends pictil_fit
