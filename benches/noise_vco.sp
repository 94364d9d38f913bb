PICTIL noise: VCO impulse sensitivity from kicks against an unkicked copy, and the tank's loss
.include header.spice
.include cells.spice
.include coils.spice
.include stdcells.spice

.param case = 1                ; 1 sensitivity transient, 2 tank admittance with the tail off
.param band = 13
.param vctrl = 0.6
.param array = 3
.param kick = 18m              ; start-up kick, as the vco bench calibrates it
.param charge = 5f             ; charge of one sensitivity kick
.param kicks_tank = 24
.param kicks_tail = 8
.param spacing = 6             ; VCO cycles from one kick to the next
.param push = 50u              ; step of current out of the tail after the kicks
.param push_cycles = 30
.param period = 156.25p        ; estimate of the VCO period
.param lead = 4n
.param tmax = 1.5p
.param fosc = 6.4e9            ; case 2: frequency of the admittance

.csparam case_bench = {case}
.csparam charge_bench = {charge}
.csparam kicks_tank_bench = {kicks_tank}
.csparam kicks_tail_bench = {kicks_tail}
.csparam spacing_bench = {spacing}
.csparam push_bench = {push}
.csparam push_cycles_bench = {push_cycles}
.csparam period_bench = {period}
.csparam lead_bench = {lead}
.csparam tmax_bench = {tmax}
.csparam fosc_bench = {fosc}

* SUPPLIES
vsup vdd 0 {vdd}
vaux aux 0 {vdd}

* CONTROL VOLTAGE, BAND AND ARRAY CODE
vtune tune_source 0 {vctrl}
rtune tune_source vctrl 20
ctune vctrl 0 2p
vb4 bit4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vb3 bit3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vb2 bit2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb1 bit1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb0 bit0 0 {vdd*(band - 2*floor(band/2))}
rb4 bit4 band4 1k
rb3 bit3 band3 1k
rb2 bit2 band2 1k
rb1 bit1 band1 1k
rb0 bit0 band0 1k
va2 array2 0 {vdd*floor(array/4)}
va1 array1 0 {vdd*(floor(array/2) - 2*floor(array/4))}
va0 array0 0 {vdd*(array - 2*floor(array/2))}

* ONE OSCILLATOR
* The VCO with its coil, vcobuf, and vcobuf's loads as the vco bench has them,
* each block fed from the bias output named after it.
.subckt osc outp outn dp dn vctrl band4 band3 band2 band1 band0 array2 array1 array0
+ ibias_vco ibias_buf ibias_ilfd ibias_out vdd aux
xvco outp outn vctrl band4 band3 band2 band1 band0 ibias_vco vdd lp ln vdd 0 vco
xcoil lp ln vdd 0 vco_coil
xbuf outp outn buf_p buf_n ibias_buf aux 0 vcobuf
xilfd buf_p buf_n dp dn sp sn ilfd_tail array2 array1 array0 ibias_ilfd aux 0 ilfd_core
xxfmr dp dn aux sp sn ilfd_tail 0 ilfd_xfmr
xout buf_p buf_n lo_p lo_n ibias_out aux 0 outbuf
xmixer_p lo_p 0 cap_cmim w=11.55u l=11.55u
xmixer_n lo_n 0 cap_cmim w=11.55u l=11.55u
xcpre_p dp pre_in_p cap_cmim w=5.8u l=5.8u
xcpre_n dn pre_in_n cap_cmim w=5.8u l=5.8u
xipre_p pre_out_p pre_in_p aux 0 sg13g2_inv_1
xipre_n pre_out_n pre_in_n aux 0 sg13g2_inv_1
xrpre_p pre_out_p pre_in_p 0 rppd w=0.5u l=40u b=0
xrpre_n pre_out_n pre_in_n 0 rppd w=0.5u l=40u b=0
.ends osc

* BIAS
* One bias cell for each oscillator, on aux as in the vco bench, with its pump
* output in the pump's reference diode.
.subckt feed ibias_vco ibias_buf ibias_ilfd ibias_out aux
ren aux en 1k
xbias en ibias_cp ibias_vco ibias_buf ibias_ilfd ibias_out vmid aux 0 bias
xlcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=12u l=0.5u ng=2
xcvmid vmid 0 cap_cmim w=10u l=10u
xcw_ivco ibias_vco 0 cparasitic c=20f
xcw_ibuf ibias_buf 0 cparasitic c=20f
xcw_iilfd ibias_ilfd 0 cparasitic c=20f
xcw_iout ibias_out 0 cparasitic c=20f
.ends feed

.if (case == 1)
* REFERENCE AND KICKED COPIES
* Both start from the same kick and share every time step, so the phase between
* them moves only by the sensitivity kicks.
xref ref_p ref_n ref_dp ref_dn vctrl band4 band3 band2 band1 band0 array2 array1 array0
+ ref_ivco ref_ibuf ref_iilfd ref_iout vdd aux osc
xref_feed ref_ivco ref_ibuf ref_iilfd ref_iout aux feed
xkck kck_p kck_n kck_dp kck_dn vctrl band4 band3 band2 band1 band0 array2 array1 array0
+ kck_ivco kck_ibuf kck_iilfd kck_iout vdd aux osc
xkck_feed kck_ivco kck_ibuf kck_iilfd kck_iout aux feed
istart_ref ref_p 0 pulse(0 {kick} 20p 20p 20p 40p 1)
istart_kck kck_p 0 pulse(0 {kick} 20p 20p 20p 40p 1)

* The ILFD stays at its balanced point unless it is kicked as well, as in the
* ilfd bench.
iilfd_ref ref_dp 0 pulse(0 1m 20p 20p 20p 100p 1)
iilfd_kck kck_dp 0 pulse(0 1m 20p 20p 20p 100p 1)

* SENSITIVITY KICKS
* Triangles of 4 ps into the tank node and into the tail, placed by the control
* section. Each kick falls 1/kicks of a period later in the cycle than the one
* before it. A step of current out of the tail follows, whose phase ramp gives
* the tail's sensitivity to slow currents better than the few tail kicks can.
ikick_tank kck_p 0 pwl(0 0 1 0)
ikick_tail xkck.xvco.tail 0 pwl(0 0 1 0)
ipush xkck.xvco.tail 0 pwl(0 0 1 0)
.else
* TANK WITH THE TAIL OFF
* With no tail current the pair is off and nothing else carries DC, so the
* tank's loss gives its noise by Nyquist. The varactors then need no .noise,
* whose thermal noise is unreliable for a fully inverted MOS varactor. The VCO's
* bias input is grounded to turn the tail off, and the bias output that would
* feed it sinks into a diode of the VCO's reference size.
xtank tank_p tank_n tank_dp tank_dn vctrl band4 band3 band2 band1 band0 array2 array1 array0
+ 0 tank_ibuf tank_iilfd tank_iout vdd aux osc
xtank_feed tank_ivco tank_ibuf tank_iilfd tank_iout aux feed
xlvco tank_ivco tank_ivco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
iprobe tank_n tank_p dc 0 ac 1
.endif

.control
set noaskquit
set wr_singlescale
option method=trap

* TANK ADMITTANCE
if case_bench = 2
  let f_low = 0.99 * fosc_bench
  let f_high = 1.01 * fosc_bench
  ac lin 3 $&f_low $&f_high
  let y = 1 / (v(tank_p) - v(tank_n))
  let omega = 2 * pi * frequency
  let tank_g_s = real(y[1])
  let tank_c_f = (imag(y[2]) - imag(y[0])) / (omega[2] - omega[0]) / 2
  if tank_g_s <= 0
    echo "error: the tank shows no loss"
    quit 1
  end
  echo tank_g_s = $&tank_g_s
  echo tank_c_f = $&tank_c_f
  quit 0
end

* KICK TIMES
let charge = charge_bench
let peak = charge / 2p
let period = period_bench
let spacing = spacing_bench
let lead = lead_bench
let tank = kicks_tank_bench
let tail = kicks_tail_bench
let step_tank = (spacing + 1 / tank) * period
let step_tail = (spacing + 1 / tail) * period
let tank_pwl = 0 * vector(8 * tank + 2)
let tail_pwl = 0 * vector(8 * tail + 4)
let k = 0
while k < tank
  let at = lead + k * step_tank
  let tank_pwl[8 * k] = at - 2p
  let tank_pwl[8 * k + 2] = at
  let tank_pwl[8 * k + 3] = peak
  let tank_pwl[8 * k + 4] = at + 2p
  let tank_pwl[8 * k + 6] = at + 3p
  let k = k + 1
end
let tail_start = lead + tank * step_tank
let k = 0
while k < tail
  let at = tail_start + k * step_tail
  let tail_pwl[8 * k + 2] = at - 2p
  let tail_pwl[8 * k + 4] = at
  let tail_pwl[8 * k + 5] = peak
  let tail_pwl[8 * k + 6] = at + 2p
  let tail_pwl[8 * k + 8] = at + 3p
  let k = k + 1
end
let push_start = tail_start + tail * step_tail + period
let t_stop = push_start + push_cycles_bench * period
let tank_pwl[8 * tank] = t_stop + 1n
let tail_pwl[8 * tail + 2] = t_stop + 1n
let push_pwl = 0 * vector(6)
let push_pwl[2] = push_start
let push_pwl[4] = push_start + 20p
let push_pwl[5] = push_bench
alter @ikick_tank[pwl] = tank_pwl
alter @ikick_tail[pwl] = tail_pwl
alter @ipush[pwl] = push_pwl

* SENSITIVITY RUN
* KLU, as in the vco deck, for the two bias cells. The tank's AC run above keeps Sparse.
option klu
save v(ref_p) v(ref_n) v(kck_p) v(kck_n) v(xref.xvco.tail) v(ref_dp) v(ref_dn)
tran $&tmax_bench $&t_stop 0 $&tmax_bench
let t_end = time[length(time) - 1]
if t_end < t_stop - 1p
  echo "error: the transient stopped at $&t_end s"
  quit 1
end
let ref_diff = v(ref_p) - v(ref_n)
let kck_diff = v(kck_p) - v(kck_n)
let ilfd_diff = v(ref_dp) - v(ref_dn)
wrdata noise_isf.txt ref_diff kck_diff v(ref_p) v(ref_n) v(xref.xvco.tail) ilfd_diff
echo kick_first_s = $&lead
echo kick_step_tank_s = $&step_tank
echo kick_step_tail_s = $&step_tail
echo kick_tail_first_s = $&tail_start
echo kick_charge_c = $&charge
echo push_start_s = $&push_start
echo push_a = $&push_bench
quit 0
.endc
.end
