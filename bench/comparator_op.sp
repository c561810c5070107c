comparator operating point and delay bench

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
Vrst rst_source 0 pwl(0 {vdd} 0.3u {vdd} 0.30005u 0)
Rrst rst_source rst 50
Vrange range_source 0 0
Rrange range_source range10 50
Ven en_source 0 pwl(0 0 0.1u 0 0.10005u {vdd})
Ren en_source en 50
XCen en 0 cparasitic c=50f

* run an eight-bit ramp
Xramp iramp rst range10 ramp supply_bias 0 ramp_gen
XCramp ramp 0 cparasitic c=50f

* hold cells across the stored span
Vcell_bottom source_bottom 0 0.15
Rcell_bottom source_bottom cell_bottom 100k
XCcell_bottom cell_bottom 0 cap_cmim w=10u l=10u
Xbottom cell_bottom ramp icmp en out_bottom supply_comparators 0 comparator
XCout_bottom out_bottom 0 cparasitic c=10f
Vcell_middle source_middle 0 0.30
Rcell_middle source_middle cell_middle 100k
XCcell_middle cell_middle 0 cap_cmim w=10u l=10u
Xmiddle cell_middle ramp icmp en out_middle supply_comparators 0 comparator
XCout_middle out_middle 0 cparasitic c=10f
Vcell_top source_top 0 0.45
Rcell_top source_top cell_top 100k
XCcell_top cell_top 0 cap_cmim w=10u l=10u
Xtop cell_top ramp icmp en out_top supply_comparators 0 comparator
XCout_top out_top 0 cparasitic c=10f
Vcell_load0 source_load0 0 0.17
Rcell_load0 source_load0 cell_load0 100k
XCcell_load0 cell_load0 0 cap_cmim w=10u l=10u
Xload0 cell_load0 ramp icmp en out_load0 supply_comparators 0 comparator
XCout_load0 out_load0 0 cparasitic c=10f
Vcell_load1 source_load1 0 0.19
Rcell_load1 source_load1 cell_load1 100k
XCcell_load1 cell_load1 0 cap_cmim w=10u l=10u
Xload1 cell_load1 ramp icmp en out_load1 supply_comparators 0 comparator
XCout_load1 out_load1 0 cparasitic c=10f
Vcell_load2 source_load2 0 0.21
Rcell_load2 source_load2 cell_load2 100k
XCcell_load2 cell_load2 0 cap_cmim w=10u l=10u
Xload2 cell_load2 ramp icmp en out_load2 supply_comparators 0 comparator
XCout_load2 out_load2 0 cparasitic c=10f
Vcell_load3 source_load3 0 0.23
Rcell_load3 source_load3 cell_load3 100k
XCcell_load3 cell_load3 0 cap_cmim w=10u l=10u
Xload3 cell_load3 ramp icmp en out_load3 supply_comparators 0 comparator
XCout_load3 out_load3 0 cparasitic c=10f
Vcell_load4 source_load4 0 0.25
Rcell_load4 source_load4 cell_load4 100k
XCcell_load4 cell_load4 0 cap_cmim w=10u l=10u
Xload4 cell_load4 ramp icmp en out_load4 supply_comparators 0 comparator
XCout_load4 out_load4 0 cparasitic c=10f
Vcell_load5 source_load5 0 0.27
Rcell_load5 source_load5 cell_load5 100k
XCcell_load5 cell_load5 0 cap_cmim w=10u l=10u
Xload5 cell_load5 ramp icmp en out_load5 supply_comparators 0 comparator
XCout_load5 out_load5 0 cparasitic c=10f
Vcell_load6 source_load6 0 0.29
Rcell_load6 source_load6 cell_load6 100k
XCcell_load6 cell_load6 0 cap_cmim w=10u l=10u
Xload6 cell_load6 ramp icmp en out_load6 supply_comparators 0 comparator
XCout_load6 out_load6 0 cparasitic c=10f
Vcell_load7 source_load7 0 0.33
Rcell_load7 source_load7 cell_load7 100k
XCcell_load7 cell_load7 0 cap_cmim w=10u l=10u
Xload7 cell_load7 ramp icmp en out_load7 supply_comparators 0 comparator
XCout_load7 out_load7 0 cparasitic c=10f
Vcell_load8 source_load8 0 0.35
Rcell_load8 source_load8 cell_load8 100k
XCcell_load8 cell_load8 0 cap_cmim w=10u l=10u
Xload8 cell_load8 ramp icmp en out_load8 supply_comparators 0 comparator
XCout_load8 out_load8 0 cparasitic c=10f
Vcell_load9 source_load9 0 0.37
Rcell_load9 source_load9 cell_load9 100k
XCcell_load9 cell_load9 0 cap_cmim w=10u l=10u
Xload9 cell_load9 ramp icmp en out_load9 supply_comparators 0 comparator
XCout_load9 out_load9 0 cparasitic c=10f
Vcell_load10 source_load10 0 0.39
Rcell_load10 source_load10 cell_load10 100k
XCcell_load10 cell_load10 0 cap_cmim w=10u l=10u
Xload10 cell_load10 ramp icmp en out_load10 supply_comparators 0 comparator
XCout_load10 out_load10 0 cparasitic c=10f
Vcell_load11 source_load11 0 0.41
Rcell_load11 source_load11 cell_load11 100k
XCcell_load11 cell_load11 0 cap_cmim w=10u l=10u
Xload11 cell_load11 ramp icmp en out_load11 supply_comparators 0 comparator
XCout_load11 out_load11 0 cparasitic c=10f

* hold the sixteenth cell on its capacitor alone
* The 1000 Meg path only sets the starting voltage, so the cell keeps the charge that
* the comparator's enable couples onto it.
Vcell_held source_held 0 0.30
Rcell_held source_held cell_held 1000Meg
XCcell_held cell_held 0 cap_cmim w=10u l=10u
Xheld cell_held ramp icmp en out_held supply_comparators 0 comparator
XCout_held out_held 0 cparasitic c=10f

* balance one comparator off the ramp at the stored top plus 50 mV
Vcell_balanced source_balanced 0 0.52
Rcell_balanced source_balanced cell_balanced 100k
XCcell_balanced cell_balanced 0 cap_cmim w=10u l=10u
Rramp_balanced source_balanced ramp_balanced 100k
Xbalanced cell_balanced ramp_balanced icmp en out_balanced supply_comparators 0 comparator
XCout_balanced out_balanced 0 cparasitic c=10f

.option method=gear reltol=1e-4
.save v(ramp) v(cell_bottom) v(cell_middle) v(cell_top) v(out_bottom) v(out_middle) v(out_top)
.save v(xbalanced.common) v(xbalanced.first) v(xbalanced.second) v(cell_held)
.save @n.xbalanced.xmtail.nsg13_lv_pmos[vdss] @n.xbalanced.xmcell.nsg13_lv_pmos[vdss] @n.xbalanced.xmramp.nsg13_lv_pmos[vdss]
.tran 1n 1.6u

* measure the balanced operating point
.meas tran common_node find v(xbalanced.common) at=1.5u
.meas tran first_node find v(xbalanced.first) at=1.5u
.meas tran second_node find v(xbalanced.second) at=1.5u
.meas tran tail_vdss find @n.xbalanced.xmtail.nsg13_lv_pmos[vdss] at=1.5u
.meas tran cell_vdss find @n.xbalanced.xmcell.nsg13_lv_pmos[vdss] at=1.5u
.meas tran ramp_vdss find @n.xbalanced.xmramp.nsg13_lv_pmos[vdss] at=1.5u
.meas tran tail_vsd_v param='vdd-common_node'
.meas tran tail_margin_v param='tail_vsd_v-abs(tail_vdss)'
.meas tran pair_margin_v param='min(common_node-first_node-abs(cell_vdss), common_node-second_node-abs(ramp_vdss))'

* measure enable kick on the held cell
.meas tran held_before find v(cell_held) at=0.09u
.meas tran held_after find v(cell_held) at=0.29u
.meas tran enable_kick_mv param='(held_after-held_before)*1e3'

* measure delay from crossing to output
.meas tran cross_bottom when v(ramp)=v(cell_bottom) rise=1
.meas tran edge_bottom when v(out_bottom)='vdd/2' rise=1
.meas tran delay_bottom_ns param='(edge_bottom-cross_bottom)*1e9'
.meas tran cross_middle when v(ramp)=v(cell_middle) rise=1
.meas tran edge_middle when v(out_middle)='vdd/2' rise=1
.meas tran delay_middle_ns param='(edge_middle-cross_middle)*1e9'
.meas tran cross_top when v(ramp)=v(cell_top) rise=1
.meas tran edge_top when v(out_top)='vdd/2' rise=1
.meas tran delay_top_ns param='(edge_top-cross_top)*1e9'
.meas tran delay_spread_ns param='max(max(delay_bottom_ns,delay_middle_ns),delay_top_ns)-min(min(delay_bottom_ns,delay_middle_ns),delay_top_ns)'
.end
