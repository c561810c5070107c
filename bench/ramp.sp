ramp slope bench

* supplies, split to measure power
Vbias supply_bias 0 {vdd}
Vcomparators supply_comparators 0 {vdd}

* reference current and buffer load
Ireference supply_bias iref 10u
XMbufferload ibuf ibuf 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; stands in for the input buffer diode

* bias generator
Xbias iref ibuf icmp iramp supply_bias 0 bias_gen
XCicmp icmp 0 cparasitic c=100f
XCiramp iramp 0 cparasitic c=20f

* drive controls through 50 ohm
* The first ramp is eight-bit and long enough to show the cascode limit, the second is ten-bit.
Vrst rst_source 0 pwl(0 {vdd} 0.3u {vdd} 0.30005u 0 2.1u 0 2.10005u {vdd} 2.3u {vdd} 2.30005u 0)
Rrst rst_source rst 50
Vrange range_source 0 pwl(0 0 2.2u 0 2.20005u {vdd})
Rrange range_source range10 50
Ven en_source 0 pwl(0 0 0.1u 0 0.10005u {vdd})
Ren en_source en 50
XCen en 0 cparasitic c=50f

* ramp generator
Xramp iramp rst range10 ramp supply_bias 0 ramp_gen
XCramp ramp 0 cparasitic c=50f

* hold every cell at mid-span
Vcell cell_source 0 0.3
Rcell0 cell_source cell0 100k
XCcell0 cell0 0 cap_cmim w=10u l=10u
Xcomparator0 cell0 ramp icmp en out0 supply_comparators 0 comparator
XCout0 out0 0 cparasitic c=10f
Rcell1 cell_source cell1 100k
XCcell1 cell1 0 cap_cmim w=10u l=10u
Xcomparator1 cell1 ramp icmp en out1 supply_comparators 0 comparator
XCout1 out1 0 cparasitic c=10f
Rcell2 cell_source cell2 100k
XCcell2 cell2 0 cap_cmim w=10u l=10u
Xcomparator2 cell2 ramp icmp en out2 supply_comparators 0 comparator
XCout2 out2 0 cparasitic c=10f
Rcell3 cell_source cell3 100k
XCcell3 cell3 0 cap_cmim w=10u l=10u
Xcomparator3 cell3 ramp icmp en out3 supply_comparators 0 comparator
XCout3 out3 0 cparasitic c=10f
Rcell4 cell_source cell4 100k
XCcell4 cell4 0 cap_cmim w=10u l=10u
Xcomparator4 cell4 ramp icmp en out4 supply_comparators 0 comparator
XCout4 out4 0 cparasitic c=10f
Rcell5 cell_source cell5 100k
XCcell5 cell5 0 cap_cmim w=10u l=10u
Xcomparator5 cell5 ramp icmp en out5 supply_comparators 0 comparator
XCout5 out5 0 cparasitic c=10f
Rcell6 cell_source cell6 100k
XCcell6 cell6 0 cap_cmim w=10u l=10u
Xcomparator6 cell6 ramp icmp en out6 supply_comparators 0 comparator
XCout6 out6 0 cparasitic c=10f
Rcell7 cell_source cell7 100k
XCcell7 cell7 0 cap_cmim w=10u l=10u
Xcomparator7 cell7 ramp icmp en out7 supply_comparators 0 comparator
XCout7 out7 0 cparasitic c=10f
Rcell8 cell_source cell8 100k
XCcell8 cell8 0 cap_cmim w=10u l=10u
Xcomparator8 cell8 ramp icmp en out8 supply_comparators 0 comparator
XCout8 out8 0 cparasitic c=10f
Rcell9 cell_source cell9 100k
XCcell9 cell9 0 cap_cmim w=10u l=10u
Xcomparator9 cell9 ramp icmp en out9 supply_comparators 0 comparator
XCout9 out9 0 cparasitic c=10f
Rcell10 cell_source cell10 100k
XCcell10 cell10 0 cap_cmim w=10u l=10u
Xcomparator10 cell10 ramp icmp en out10 supply_comparators 0 comparator
XCout10 out10 0 cparasitic c=10f
Rcell11 cell_source cell11 100k
XCcell11 cell11 0 cap_cmim w=10u l=10u
Xcomparator11 cell11 ramp icmp en out11 supply_comparators 0 comparator
XCout11 out11 0 cparasitic c=10f
Rcell12 cell_source cell12 100k
XCcell12 cell12 0 cap_cmim w=10u l=10u
Xcomparator12 cell12 ramp icmp en out12 supply_comparators 0 comparator
XCout12 out12 0 cparasitic c=10f
Rcell13 cell_source cell13 100k
XCcell13 cell13 0 cap_cmim w=10u l=10u
Xcomparator13 cell13 ramp icmp en out13 supply_comparators 0 comparator
XCout13 out13 0 cparasitic c=10f
Rcell14 cell_source cell14 100k
XCcell14 cell14 0 cap_cmim w=10u l=10u
Xcomparator14 cell14 ramp icmp en out14 supply_comparators 0 comparator
XCout14 out14 0 cparasitic c=10f
Rcell15 cell_source cell15 100k
XCcell15 cell15 0 cap_cmim w=10u l=10u
Xcomparator15 cell15 ramp icmp en out15 supply_comparators 0 comparator
XCout15 out15 0 cparasitic c=10f

.option method=gear reltol=1e-4
.save v(ramp) v(out0) v(out15) i(Vbias) i(Vcomparators) v(xramp.eight1_middle) v(xramp.eight1_steer)
.save @n.xramp.xmeight1cascode.nsg13_lv_pmos[ids] @n.xramp.xmeight1cascode.nsg13_lv_pmos[vdss]
.tran 2n 5.6u

* measure slopes over the same window
.meas tran start8 when v(ramp)=0.15 rise=1
.meas tran stop8 when v(ramp)=0.28 rise=1
.meas tran start10 when v(ramp)=0.15 rise=2
.meas tran stop10 when v(ramp)=0.28 rise=2
.meas tran slope8_v_per_us param='0.13/(stop8-start8)*1e-6'
.meas tran slope10_v_per_us param='0.13/(stop10-start10)*1e-6'
.meas tran slope_ratio param='slope8_v_per_us/slope10_v_per_us'

* measure cascode compliance at 0.65 V
.meas tran unit_low find @n.xramp.xmeight1cascode.nsg13_lv_pmos[ids] when v(ramp)=0.20 rise=1
.meas tran unit_high find @n.xramp.xmeight1cascode.nsg13_lv_pmos[ids] when v(ramp)=0.65 rise=1
.meas tran unit_current_change_pct param='(unit_high/unit_low-1)*100'
.meas tran cascode_source find v(xramp.eight1_middle) when v(ramp)=0.65 rise=1
.meas tran cascode_drain find v(xramp.eight1_steer) when v(ramp)=0.65 rise=1
.meas tran cascode_vdss find @n.xramp.xmeight1cascode.nsg13_lv_pmos[vdss] when v(ramp)=0.65 rise=1
.meas tran cascode_margin_v param='cascode_source-cascode_drain-abs(cascode_vdss)'

* measure supply currents
.meas tran idle_comparator_current avg i(Vcomparators) from=0.05u to=0.1u
.meas tran converting_comparator_current avg i(Vcomparators) from=0.3u to=2.1u
.meas tran idle_per_comparator_na param='-idle_comparator_current/16*1e9'
.meas tran comparators_mw param='-converting_comparator_current*vdd*1e3'
.meas tran bias_ramp_current avg i(Vbias) from=0.3u to=2.1u
.meas tran bias_ramp_mw param='-bias_ramp_current*vdd*1e3'
.end
