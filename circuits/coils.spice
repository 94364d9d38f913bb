* PICTIL coils: coupled pi models, instantiated at the top level only
*
* The kit has no inductor model, so each coil is two coupled halves with series
* loss and shunt oxide capacitance at every terminal. Q is set at the coil's own
* operating frequency from the series resistance alone.

* VCO COIL
* 1.0 nH differential, centre tap at vdd. Halves of 0.333 nH with k = 0.5 give
* 2 x 0.333 x 1.5 = 1.0 nH. Q = 11 at 6.4 GHz: wL = 40.2 ohm, so 3.66 ohm in all.
.subckt vco_coil lp ln tap vss
l_a lp na 0.3333n
r_a na tap 1.83
l_b tap nb 0.3333n
r_b nb ln 1.83
k_ab l_a l_b 0.5
c_lp lp vss 15f
c_ln ln vss 15f
c_tap tap vss 10f
.ends vco_coil

* ILFD TRANSFORMER
* Primary 5.0 nH differential (halves 1.667 nH, k = 0.5), tap at vdd.
* Secondary 1.25 nH differential (halves 0.4167 nH, k = 0.5), tap at the tail
* source, so N = sqrt(Ld/Ls) = 2. Primary to secondary k = 0.7 on the same half
* and 0.35 across halves; the matrix is the product of two 2x2 couplings, so it
* stays positive definite. Same-dot windings: dp and sp swing in phase.
* Q = 11 at 3.2 GHz: primary wL = 100.5 ohm (9.14 ohm), secondary 25.1 ohm (2.28 ohm).
.subckt ilfd_xfmr dp dn ptap sp sn stap vss
l_pa dp npa 1.6667n
r_pa npa ptap 4.57
l_pb ptap npb 1.6667n
r_pb npb dn 4.57
l_sa sp nsa 0.41667n
r_sa nsa stap 1.14
l_sb stap nsb 0.41667n
r_sb nsb sn 1.14
k_p l_pa l_pb 0.5
k_s l_sa l_sb 0.5
k_aa l_pa l_sa 0.7
k_bb l_pb l_sb 0.7
k_ab l_pa l_sb 0.35
k_ba l_pb l_sa 0.35
c_dp dp vss 25f
c_dn dn vss 25f
c_sp sp vss 10f
c_sn sn vss 10f
c_pt ptap vss 10f
c_st stap vss 5f
.ends ilfd_xfmr
