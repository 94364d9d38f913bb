PICTIL noise: noise currents of the VCO's devices at points of its cycle
.include header.spice
.include cells.spice
.include stdcells.spice

.param band = 13
.param vctrl = 0.6
.param fstart = 10k
.param fstop = 20g
.param perdecade = 4

.csparam fstart_bench = {fstart}
.csparam fstop_bench = {fstop}
.csparam perdecade_bench = {perdecade}

* SUPPLY
vsup vdd 0 {vdd}

* BIAS
* The bias cell feeds the VCO's mirror as in the loop, and its other outputs
* sink into diodes of their cells' size.
xbias vdd ibias_cp ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdd 0 bias
xlcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=12u l=0.5u ng=2
xlbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlilfd ibias_ilfd ibias_ilfd 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlout ibias_out ibias_out 0 0 sg13_lv_nmos w=8u l=0.5u ng=2

* VCO
* The coil is left out, since its loss is in the tank's admittance. The tank
* nodes and the tail are held at the levels of each point of the cycle, and the
* noise is the current into the tail, where both halves of the pair and the
* tail source meet.
xvco outp outn vctrl band4 band3 band2 band1 band0 ibias_vco vdd lp ln vdd 0 vco
vtank_p outp 0 dc {vdd} ac 1
vtank_n outn 0 dc {vdd}
vtail xvco.tail 0 dc 0.3
hout out 0 vtail 1

* CONTROL VOLTAGE AND BAND
vtune vctrl 0 {vctrl}
vb4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vb3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vb2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb0 band0 0 {vdd*(band - 2*floor(band/2))}

.control
set noaskquit
set filetype=ascii
* KLU gives wrong .noise results, so the runs keep Sparse
option sparse

* CYCLE POINTS
* The bench script puts the levels of the points below this line as vectors
* outp_levels, outn_levels and tail_levels.

let count = length(outp_levels)
let k = 0
while k < count
  let level = outp_levels[k]
  alter vtank_p dc = level
  let level = outn_levels[k]
  alter vtank_n dc = level
  let level = tail_levels[k]
  alter vtail dc = level
  noise v(out) vtank_p dec $&perdecade_bench $&fstart_bench $&fstop_bench 1
  setplot noise1
  write noise_vco_src_{$&k}.raw
  destroy all
  let k = k + 1
end
echo points = $&count
quit 0
.endc
.end
