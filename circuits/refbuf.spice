.subckt refbuf ref_in ref_out vdd vss

* INPUT COUPLING
xcin ref_in gate cap_cmim w=18u l=18u                        $ 0.49 pF, 25 times the gate capacitance so a 0.4 Vpp input survives

* SELF-BIASED STAGE
xn1 stage1 gate vss vss sg13_lv_nmos w=2u l=0.2u ng=1       $ gm/ID 8.5, L 0.2: 27 uA/um, 55 uA at the trip point
xp1 stage1 gate vdd vdd sg13_lv_pmos w=7u l=0.2u ng=1       $ gm/ID 8, L 0.2: 11 uA/um, 3.5:1 holds the trip point within 10 mV of vdd/2
xrbias stage1 gate vss rppd w=0.5u l=9.6u b=9                $ 52 kohm, a few uA against the 250 uA through xcin at a crossing

* The second stage feeds back to the gate through four times the bias
* resistance. At DC the positive loop wins, so with no input the gate latches
* just off the trip point and the output rests at a rail. At 200 MHz the
* coupling capacitor swamps it and the duty is left alone.
xrhold stage2 gate vss rppd w=0.5u l=19u b=19                $ 200 kohm rest-level hold

* GAIN STAGE
xn2 stage2 stage1 vss vss sg13_lv_nmos w=1u l=0.2u ng=1     $ same ratio and L as the first stage so the trip points track
xp2 stage2 stage1 vdd vdd sg13_lv_pmos w=3.5u l=0.2u ng=1   $ half the first stage, its load is xp3 and xn3 only

* OUTPUT DRIVER
xn3 ref_out stage2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 10 fF of flop clock and logic, inv table 1/2 FO4 79 ps
xp3 ref_out stage2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2:1 for equal rise and fall

* WIRE LOADS
xcw_gate gate vss cparasitic c=2f
xcw_stage1 stage1 vss cparasitic c=1f
xcw_stage2 stage2 vss cparasitic c=1f
.ends refbuf
