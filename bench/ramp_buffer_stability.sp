ramp buffer stability

* power and bias
Vsupply vdd 0 {vdd}
Vbuffer supply_buffer 0 {vdd}
Ireference vdd iref 10u
XMbufferload ibuf ibuf 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; stands in for the input buffer diode
Xbias iref ibuf icmp iramp vdd 0 bias_gen
XCicmp icmp 0 cparasitic c=100f
XMrampload iramp iramp vdd vdd sg13_lv_pmos w=3u l=15u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; stands in for the ramp_gen diode

* hold the conversion enable high
Ven en 0 {vdd}

* set ramp levels near the span bottom and at the stored top plus 50 mV
* The top follows the supply, 0.47 V at slow to 0.64 V at fast, as the stored span does.
.param bottom=0.15
.param top={0.47+0.7*(vdd-1.08)}

* load the bottom level with 16 comparators whose cells sit below it
Vin_bottom_below in_bottom_below 0 dc {bottom} ac 1 pwl(0 {bottom} 0.4u {bottom} 0.401u {bottom+0.01})
Vcell_bottom_below cell_bottom_below 0 {max(bottom-0.15,0)}
Xbuffer_bottom_below in_bottom_below out_bottom_below icmp en supply_buffer 0 ramp_buffer
XCwire_bottom_below out_bottom_below 0 cparasitic c=100f
Xcomparator0_bottom_below cell_bottom_below out_bottom_below icmp en compare0_bottom_below vdd 0 comparator
XCcompare0_bottom_below compare0_bottom_below 0 cparasitic c=10f
Xcomparator1_bottom_below cell_bottom_below out_bottom_below icmp en compare1_bottom_below vdd 0 comparator
XCcompare1_bottom_below compare1_bottom_below 0 cparasitic c=10f
Xcomparator2_bottom_below cell_bottom_below out_bottom_below icmp en compare2_bottom_below vdd 0 comparator
XCcompare2_bottom_below compare2_bottom_below 0 cparasitic c=10f
Xcomparator3_bottom_below cell_bottom_below out_bottom_below icmp en compare3_bottom_below vdd 0 comparator
XCcompare3_bottom_below compare3_bottom_below 0 cparasitic c=10f
Xcomparator4_bottom_below cell_bottom_below out_bottom_below icmp en compare4_bottom_below vdd 0 comparator
XCcompare4_bottom_below compare4_bottom_below 0 cparasitic c=10f
Xcomparator5_bottom_below cell_bottom_below out_bottom_below icmp en compare5_bottom_below vdd 0 comparator
XCcompare5_bottom_below compare5_bottom_below 0 cparasitic c=10f
Xcomparator6_bottom_below cell_bottom_below out_bottom_below icmp en compare6_bottom_below vdd 0 comparator
XCcompare6_bottom_below compare6_bottom_below 0 cparasitic c=10f
Xcomparator7_bottom_below cell_bottom_below out_bottom_below icmp en compare7_bottom_below vdd 0 comparator
XCcompare7_bottom_below compare7_bottom_below 0 cparasitic c=10f
Xcomparator8_bottom_below cell_bottom_below out_bottom_below icmp en compare8_bottom_below vdd 0 comparator
XCcompare8_bottom_below compare8_bottom_below 0 cparasitic c=10f
Xcomparator9_bottom_below cell_bottom_below out_bottom_below icmp en compare9_bottom_below vdd 0 comparator
XCcompare9_bottom_below compare9_bottom_below 0 cparasitic c=10f
Xcomparator10_bottom_below cell_bottom_below out_bottom_below icmp en compare10_bottom_below vdd 0 comparator
XCcompare10_bottom_below compare10_bottom_below 0 cparasitic c=10f
Xcomparator11_bottom_below cell_bottom_below out_bottom_below icmp en compare11_bottom_below vdd 0 comparator
XCcompare11_bottom_below compare11_bottom_below 0 cparasitic c=10f
Xcomparator12_bottom_below cell_bottom_below out_bottom_below icmp en compare12_bottom_below vdd 0 comparator
XCcompare12_bottom_below compare12_bottom_below 0 cparasitic c=10f
Xcomparator13_bottom_below cell_bottom_below out_bottom_below icmp en compare13_bottom_below vdd 0 comparator
XCcompare13_bottom_below compare13_bottom_below 0 cparasitic c=10f
Xcomparator14_bottom_below cell_bottom_below out_bottom_below icmp en compare14_bottom_below vdd 0 comparator
XCcompare14_bottom_below compare14_bottom_below 0 cparasitic c=10f
Xcomparator15_bottom_below cell_bottom_below out_bottom_below icmp en compare15_bottom_below vdd 0 comparator
XCcompare15_bottom_below compare15_bottom_below 0 cparasitic c=10f

* load the bottom level with 16 comparators whose cells sit above it
Vin_bottom_above in_bottom_above 0 dc {bottom} ac 1 pwl(0 {bottom} 0.4u {bottom} 0.401u {bottom+0.01})
Vcell_bottom_above cell_bottom_above 0 {bottom+0.15}
Xbuffer_bottom_above in_bottom_above out_bottom_above icmp en supply_buffer 0 ramp_buffer
XCwire_bottom_above out_bottom_above 0 cparasitic c=100f
Xcomparator0_bottom_above cell_bottom_above out_bottom_above icmp en compare0_bottom_above vdd 0 comparator
XCcompare0_bottom_above compare0_bottom_above 0 cparasitic c=10f
Xcomparator1_bottom_above cell_bottom_above out_bottom_above icmp en compare1_bottom_above vdd 0 comparator
XCcompare1_bottom_above compare1_bottom_above 0 cparasitic c=10f
Xcomparator2_bottom_above cell_bottom_above out_bottom_above icmp en compare2_bottom_above vdd 0 comparator
XCcompare2_bottom_above compare2_bottom_above 0 cparasitic c=10f
Xcomparator3_bottom_above cell_bottom_above out_bottom_above icmp en compare3_bottom_above vdd 0 comparator
XCcompare3_bottom_above compare3_bottom_above 0 cparasitic c=10f
Xcomparator4_bottom_above cell_bottom_above out_bottom_above icmp en compare4_bottom_above vdd 0 comparator
XCcompare4_bottom_above compare4_bottom_above 0 cparasitic c=10f
Xcomparator5_bottom_above cell_bottom_above out_bottom_above icmp en compare5_bottom_above vdd 0 comparator
XCcompare5_bottom_above compare5_bottom_above 0 cparasitic c=10f
Xcomparator6_bottom_above cell_bottom_above out_bottom_above icmp en compare6_bottom_above vdd 0 comparator
XCcompare6_bottom_above compare6_bottom_above 0 cparasitic c=10f
Xcomparator7_bottom_above cell_bottom_above out_bottom_above icmp en compare7_bottom_above vdd 0 comparator
XCcompare7_bottom_above compare7_bottom_above 0 cparasitic c=10f
Xcomparator8_bottom_above cell_bottom_above out_bottom_above icmp en compare8_bottom_above vdd 0 comparator
XCcompare8_bottom_above compare8_bottom_above 0 cparasitic c=10f
Xcomparator9_bottom_above cell_bottom_above out_bottom_above icmp en compare9_bottom_above vdd 0 comparator
XCcompare9_bottom_above compare9_bottom_above 0 cparasitic c=10f
Xcomparator10_bottom_above cell_bottom_above out_bottom_above icmp en compare10_bottom_above vdd 0 comparator
XCcompare10_bottom_above compare10_bottom_above 0 cparasitic c=10f
Xcomparator11_bottom_above cell_bottom_above out_bottom_above icmp en compare11_bottom_above vdd 0 comparator
XCcompare11_bottom_above compare11_bottom_above 0 cparasitic c=10f
Xcomparator12_bottom_above cell_bottom_above out_bottom_above icmp en compare12_bottom_above vdd 0 comparator
XCcompare12_bottom_above compare12_bottom_above 0 cparasitic c=10f
Xcomparator13_bottom_above cell_bottom_above out_bottom_above icmp en compare13_bottom_above vdd 0 comparator
XCcompare13_bottom_above compare13_bottom_above 0 cparasitic c=10f
Xcomparator14_bottom_above cell_bottom_above out_bottom_above icmp en compare14_bottom_above vdd 0 comparator
XCcompare14_bottom_above compare14_bottom_above 0 cparasitic c=10f
Xcomparator15_bottom_above cell_bottom_above out_bottom_above icmp en compare15_bottom_above vdd 0 comparator
XCcompare15_bottom_above compare15_bottom_above 0 cparasitic c=10f

* load the top level with 16 comparators whose cells sit below it
Vin_top_below in_top_below 0 dc {top} ac 1 pwl(0 {top} 0.4u {top} 0.401u {top+0.01})
Vcell_top_below cell_top_below 0 {top-0.15}
Xbuffer_top_below in_top_below out_top_below icmp en supply_buffer 0 ramp_buffer
XCwire_top_below out_top_below 0 cparasitic c=100f
Xcomparator0_top_below cell_top_below out_top_below icmp en compare0_top_below vdd 0 comparator
XCcompare0_top_below compare0_top_below 0 cparasitic c=10f
Xcomparator1_top_below cell_top_below out_top_below icmp en compare1_top_below vdd 0 comparator
XCcompare1_top_below compare1_top_below 0 cparasitic c=10f
Xcomparator2_top_below cell_top_below out_top_below icmp en compare2_top_below vdd 0 comparator
XCcompare2_top_below compare2_top_below 0 cparasitic c=10f
Xcomparator3_top_below cell_top_below out_top_below icmp en compare3_top_below vdd 0 comparator
XCcompare3_top_below compare3_top_below 0 cparasitic c=10f
Xcomparator4_top_below cell_top_below out_top_below icmp en compare4_top_below vdd 0 comparator
XCcompare4_top_below compare4_top_below 0 cparasitic c=10f
Xcomparator5_top_below cell_top_below out_top_below icmp en compare5_top_below vdd 0 comparator
XCcompare5_top_below compare5_top_below 0 cparasitic c=10f
Xcomparator6_top_below cell_top_below out_top_below icmp en compare6_top_below vdd 0 comparator
XCcompare6_top_below compare6_top_below 0 cparasitic c=10f
Xcomparator7_top_below cell_top_below out_top_below icmp en compare7_top_below vdd 0 comparator
XCcompare7_top_below compare7_top_below 0 cparasitic c=10f
Xcomparator8_top_below cell_top_below out_top_below icmp en compare8_top_below vdd 0 comparator
XCcompare8_top_below compare8_top_below 0 cparasitic c=10f
Xcomparator9_top_below cell_top_below out_top_below icmp en compare9_top_below vdd 0 comparator
XCcompare9_top_below compare9_top_below 0 cparasitic c=10f
Xcomparator10_top_below cell_top_below out_top_below icmp en compare10_top_below vdd 0 comparator
XCcompare10_top_below compare10_top_below 0 cparasitic c=10f
Xcomparator11_top_below cell_top_below out_top_below icmp en compare11_top_below vdd 0 comparator
XCcompare11_top_below compare11_top_below 0 cparasitic c=10f
Xcomparator12_top_below cell_top_below out_top_below icmp en compare12_top_below vdd 0 comparator
XCcompare12_top_below compare12_top_below 0 cparasitic c=10f
Xcomparator13_top_below cell_top_below out_top_below icmp en compare13_top_below vdd 0 comparator
XCcompare13_top_below compare13_top_below 0 cparasitic c=10f
Xcomparator14_top_below cell_top_below out_top_below icmp en compare14_top_below vdd 0 comparator
XCcompare14_top_below compare14_top_below 0 cparasitic c=10f
Xcomparator15_top_below cell_top_below out_top_below icmp en compare15_top_below vdd 0 comparator
XCcompare15_top_below compare15_top_below 0 cparasitic c=10f

* load the top level with 16 comparators whose cells sit above it
Vin_top_above in_top_above 0 dc {top} ac 1 pwl(0 {top} 0.4u {top} 0.401u {top+0.01})
Vcell_top_above cell_top_above 0 {top+0.15}
Xbuffer_top_above in_top_above out_top_above icmp en supply_buffer 0 ramp_buffer
XCwire_top_above out_top_above 0 cparasitic c=100f
Xcomparator0_top_above cell_top_above out_top_above icmp en compare0_top_above vdd 0 comparator
XCcompare0_top_above compare0_top_above 0 cparasitic c=10f
Xcomparator1_top_above cell_top_above out_top_above icmp en compare1_top_above vdd 0 comparator
XCcompare1_top_above compare1_top_above 0 cparasitic c=10f
Xcomparator2_top_above cell_top_above out_top_above icmp en compare2_top_above vdd 0 comparator
XCcompare2_top_above compare2_top_above 0 cparasitic c=10f
Xcomparator3_top_above cell_top_above out_top_above icmp en compare3_top_above vdd 0 comparator
XCcompare3_top_above compare3_top_above 0 cparasitic c=10f
Xcomparator4_top_above cell_top_above out_top_above icmp en compare4_top_above vdd 0 comparator
XCcompare4_top_above compare4_top_above 0 cparasitic c=10f
Xcomparator5_top_above cell_top_above out_top_above icmp en compare5_top_above vdd 0 comparator
XCcompare5_top_above compare5_top_above 0 cparasitic c=10f
Xcomparator6_top_above cell_top_above out_top_above icmp en compare6_top_above vdd 0 comparator
XCcompare6_top_above compare6_top_above 0 cparasitic c=10f
Xcomparator7_top_above cell_top_above out_top_above icmp en compare7_top_above vdd 0 comparator
XCcompare7_top_above compare7_top_above 0 cparasitic c=10f
Xcomparator8_top_above cell_top_above out_top_above icmp en compare8_top_above vdd 0 comparator
XCcompare8_top_above compare8_top_above 0 cparasitic c=10f
Xcomparator9_top_above cell_top_above out_top_above icmp en compare9_top_above vdd 0 comparator
XCcompare9_top_above compare9_top_above 0 cparasitic c=10f
Xcomparator10_top_above cell_top_above out_top_above icmp en compare10_top_above vdd 0 comparator
XCcompare10_top_above compare10_top_above 0 cparasitic c=10f
Xcomparator11_top_above cell_top_above out_top_above icmp en compare11_top_above vdd 0 comparator
XCcompare11_top_above compare11_top_above 0 cparasitic c=10f
Xcomparator12_top_above cell_top_above out_top_above icmp en compare12_top_above vdd 0 comparator
XCcompare12_top_above compare12_top_above 0 cparasitic c=10f
Xcomparator13_top_above cell_top_above out_top_above icmp en compare13_top_above vdd 0 comparator
XCcompare13_top_above compare13_top_above 0 cparasitic c=10f
Xcomparator14_top_above cell_top_above out_top_above icmp en compare14_top_above vdd 0 comparator
XCcompare14_top_above compare14_top_above 0 cparasitic c=10f
Xcomparator15_top_above cell_top_above out_top_above icmp en compare15_top_above vdd 0 comparator
XCcompare15_top_above compare15_top_above 0 cparasitic c=10f

.option method=gear reltol=1e-4
.save v(in_bottom_below) v(out_bottom_below) v(in_bottom_above) v(out_bottom_above) v(in_top_below) v(out_top_below) v(in_top_above) v(out_top_above) i(Vbuffer)

.control
* measure the current of one buffer
op
let buffer_ua = -i(vbuffer)/4*1e6
print buffer_ua

* find loop gain from the follower's closed-loop response
* The output drives the inverting gate directly, so the loop gain is out/(in-out).
ac dec 40 1e3 1e10
let loop_bottom_below = v(out_bottom_below)/(v(in_bottom_below)-v(out_bottom_below))
let loop_db_bottom_below = db(loop_bottom_below)
let loop_phase_bottom_below = 180/pi*cph(loop_bottom_below)
meas ac ugf_bottom_below when loop_db_bottom_below=0 fall=1
meas ac phase_bottom_below find loop_phase_bottom_below at=ugf_bottom_below
let unity_gain_mhz_bottom_below = ugf_bottom_below/1e6
let phase_margin_deg_bottom_below = 180+phase_bottom_below
meas ac dc_gain_db_bottom_below find loop_db_bottom_below at=1e3
let loop_bottom_above = v(out_bottom_above)/(v(in_bottom_above)-v(out_bottom_above))
let loop_db_bottom_above = db(loop_bottom_above)
let loop_phase_bottom_above = 180/pi*cph(loop_bottom_above)
meas ac ugf_bottom_above when loop_db_bottom_above=0 fall=1
meas ac phase_bottom_above find loop_phase_bottom_above at=ugf_bottom_above
let unity_gain_mhz_bottom_above = ugf_bottom_above/1e6
let phase_margin_deg_bottom_above = 180+phase_bottom_above
meas ac dc_gain_db_bottom_above find loop_db_bottom_above at=1e3
let loop_top_below = v(out_top_below)/(v(in_top_below)-v(out_top_below))
let loop_db_top_below = db(loop_top_below)
let loop_phase_top_below = 180/pi*cph(loop_top_below)
meas ac ugf_top_below when loop_db_top_below=0 fall=1
meas ac phase_top_below find loop_phase_top_below at=ugf_top_below
let unity_gain_mhz_top_below = ugf_top_below/1e6
let phase_margin_deg_top_below = 180+phase_top_below
meas ac dc_gain_db_top_below find loop_db_top_below at=1e3
let loop_top_above = v(out_top_above)/(v(in_top_above)-v(out_top_above))
let loop_db_top_above = db(loop_top_above)
let loop_phase_top_above = 180/pi*cph(loop_top_above)
meas ac ugf_top_above when loop_db_top_above=0 fall=1
meas ac phase_top_above find loop_phase_top_above at=ugf_top_above
let unity_gain_mhz_top_above = ugf_top_above/1e6
let phase_margin_deg_top_above = 180+phase_top_above
meas ac dc_gain_db_top_above find loop_db_top_above at=1e3

* print each case and the worst
print unity_gain_mhz_bottom_below phase_margin_deg_bottom_below
print unity_gain_mhz_bottom_above phase_margin_deg_bottom_above
print unity_gain_mhz_top_below phase_margin_deg_top_below
print unity_gain_mhz_top_above phase_margin_deg_top_above
let cases = vector(4)
let cases[0] = phase_margin_deg_bottom_below
let cases[1] = phase_margin_deg_bottom_above
let cases[2] = phase_margin_deg_top_below
let cases[3] = phase_margin_deg_top_above
let phase_margin_deg = vecmin(cases)
let cases = vector(4)
let cases[0] = unity_gain_mhz_bottom_below
let cases[1] = unity_gain_mhz_bottom_above
let cases[2] = unity_gain_mhz_top_below
let cases[3] = unity_gain_mhz_top_above
let unity_gain_min_mhz = vecmin(cases)
let cases = vector(4)
let cases[0] = unity_gain_mhz_bottom_below
let cases[1] = unity_gain_mhz_bottom_above
let cases[2] = unity_gain_mhz_top_below
let cases[3] = unity_gain_mhz_top_above
let unity_gain_max_mhz = vecmax(cases)
print phase_margin_deg unity_gain_min_mhz unity_gain_max_mhz

* step every input by 10 mV
tran 1n 1.2u
meas tran before_bottom_below avg v(out_bottom_below) from=0.3u to=0.4u
meas tran peak_bottom_below max v(out_bottom_below) from=0.4u to=0.8u
meas tran after_bottom_below avg v(out_bottom_below) from=1.0u to=1.2u
let overshoot_pct_bottom_below = ((peak_bottom_below-after_bottom_below)+abs(peak_bottom_below-after_bottom_below))/2/(after_bottom_below-before_bottom_below)*100
meas tran settle_bottom_below when v(out_bottom_below)='after_bottom_below-0.0001' rise=1 from=0.4u
let settle_ns_bottom_below = (settle_bottom_below-0.401e-6)*1e9
print overshoot_pct_bottom_below settle_ns_bottom_below
meas tran before_bottom_above avg v(out_bottom_above) from=0.3u to=0.4u
meas tran peak_bottom_above max v(out_bottom_above) from=0.4u to=0.8u
meas tran after_bottom_above avg v(out_bottom_above) from=1.0u to=1.2u
let overshoot_pct_bottom_above = ((peak_bottom_above-after_bottom_above)+abs(peak_bottom_above-after_bottom_above))/2/(after_bottom_above-before_bottom_above)*100
meas tran settle_bottom_above when v(out_bottom_above)='after_bottom_above-0.0001' rise=1 from=0.4u
let settle_ns_bottom_above = (settle_bottom_above-0.401e-6)*1e9
print overshoot_pct_bottom_above settle_ns_bottom_above
meas tran before_top_below avg v(out_top_below) from=0.3u to=0.4u
meas tran peak_top_below max v(out_top_below) from=0.4u to=0.8u
meas tran after_top_below avg v(out_top_below) from=1.0u to=1.2u
let overshoot_pct_top_below = ((peak_top_below-after_top_below)+abs(peak_top_below-after_top_below))/2/(after_top_below-before_top_below)*100
meas tran settle_top_below when v(out_top_below)='after_top_below-0.0001' rise=1 from=0.4u
let settle_ns_top_below = (settle_top_below-0.401e-6)*1e9
print overshoot_pct_top_below settle_ns_top_below
meas tran before_top_above avg v(out_top_above) from=0.3u to=0.4u
meas tran peak_top_above max v(out_top_above) from=0.4u to=0.8u
meas tran after_top_above avg v(out_top_above) from=1.0u to=1.2u
let overshoot_pct_top_above = ((peak_top_above-after_top_above)+abs(peak_top_above-after_top_above))/2/(after_top_above-before_top_above)*100
meas tran settle_top_above when v(out_top_above)='after_top_above-0.0001' rise=1 from=0.4u
let settle_ns_top_above = (settle_top_above-0.401e-6)*1e9
print overshoot_pct_top_above settle_ns_top_above
let cases = vector(4)
let cases[0] = overshoot_pct_bottom_below
let cases[1] = overshoot_pct_bottom_above
let cases[2] = overshoot_pct_top_below
let cases[3] = overshoot_pct_top_above
let overshoot_pct = vecmax(cases)
let cases = vector(4)
let cases[0] = settle_ns_bottom_below
let cases[1] = settle_ns_bottom_above
let cases[2] = settle_ns_top_below
let cases[3] = settle_ns_top_above
let settle_ns = vecmax(cases)
print overshoot_pct settle_ns
.endc

.end
