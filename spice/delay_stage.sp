* delay stage
.subckt delay_stage in out vcn vdd vss

* first inverter, starved pull-down sets the rising tap edge
XMp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn1 mid in n1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1 n1 vcn vss vss sg13_lv_nmos w=2.2u l=0.5u as=0.75p ad=0.75p ps=5.08u pd=5.08u  ; 125 ps at vcn 0.63 V (tt), 1.1 um2 for about 3 ps of stage mismatch

* second inverter, starved pull-down sets the falling tap edge
* Starving both pull-downs alike keeps the tap duty cycle, so no PMOS bias line is needed.
XMp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives three strobe_gate inputs and the next stage
XMn2 out mid n2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2 n2 vcn vss vss sg13_lv_nmos w=4.4u l=0.5u as=1.5p ad=1.5p ps=9.48u pd=9.48u

.ends delay_stage
