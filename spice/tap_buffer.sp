* tap buffer
.subckt tap_buffer in out vdd vss

* small input, so the compared taps are loaded as every other tap
* L 0.26 um keeps the threshold's mismatch near 4 mV, about 0.5 ps on a tap edge at tt.
XMn1 mid in vss vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive the detector and the arbiter, about 30 fF
XMn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends tap_buffer
