ramp slope bench

* supplies, split to measure power
Vbias supply_bias 0 {vdd}
Vcomparators supply_comparators 0 {vdd}
Vrest supply_rest 0 {vdd}

* drive controls through 50 ohm
* Every copy runs an eight-bit ramp long enough to show the cascode limit. The half-and-half
* copy then runs the ten-bit ramp, while the other copies stay in reset.
Vrst rst_source 0 pwl(0 {vdd} 0.3u {vdd} 0.30005u 0 2.1u 0 2.10005u {vdd} 2.3u {vdd} 2.30005u 0)
Rrst rst_source rst 50
Vrst_once once_source 0 pwl(0 {vdd} 0.3u {vdd} 0.30005u 0 2.1u 0 2.10005u {vdd})
Rrst_once once_source rst_once 50
Vrange range_source 0 pwl(0 0 2.2u 0 2.20005u {vdd})
Rrange range_source range10 50
Ven en_source 0 pwl(0 0 0.1u 0 0.10005u {vdd})
Ren en_source en 50
XCen en 0 cparasitic c=200f

* set cell levels below, inside and above the 0.1 to 0.3 V window
Vcell_below source_below 0 0
Vcell_inside source_inside 0 0.2
Vcell_above source_above 0 0.45

* copy with cells 0 to 7 below the window and 8 to 15 above it, both ranges
Ireference_half supply_bias iref_half 10u
XMbufferload_half ibuf_half ibuf_half 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; stands in for the input buffer diode
Xbias_half iref_half ibuf_half icmp_half iramp_half supply_bias 0 bias_gen
XCicmp_half icmp_half 0 cparasitic c=100f
XCiramp_half iramp_half 0 cparasitic c=20f
Xramp_half iramp_half rst range10 ramp_half supply_bias 0 ramp_gen
XCramp_half ramp_half 0 cparasitic c=100f
Rcell0_half source_below cell0_half 100k
XCcell0_half cell0_half 0 cap_cmim w=10u l=10u
Xcomparator0_half cell0_half ramp_half icmp_half en out0_half supply_comparators 0 comparator
XCout0_half out0_half 0 cparasitic c=10f
Rcell1_half source_below cell1_half 100k
XCcell1_half cell1_half 0 cap_cmim w=10u l=10u
Xcomparator1_half cell1_half ramp_half icmp_half en out1_half supply_comparators 0 comparator
XCout1_half out1_half 0 cparasitic c=10f
Rcell2_half source_below cell2_half 100k
XCcell2_half cell2_half 0 cap_cmim w=10u l=10u
Xcomparator2_half cell2_half ramp_half icmp_half en out2_half supply_comparators 0 comparator
XCout2_half out2_half 0 cparasitic c=10f
Rcell3_half source_below cell3_half 100k
XCcell3_half cell3_half 0 cap_cmim w=10u l=10u
Xcomparator3_half cell3_half ramp_half icmp_half en out3_half supply_comparators 0 comparator
XCout3_half out3_half 0 cparasitic c=10f
Rcell4_half source_below cell4_half 100k
XCcell4_half cell4_half 0 cap_cmim w=10u l=10u
Xcomparator4_half cell4_half ramp_half icmp_half en out4_half supply_comparators 0 comparator
XCout4_half out4_half 0 cparasitic c=10f
Rcell5_half source_below cell5_half 100k
XCcell5_half cell5_half 0 cap_cmim w=10u l=10u
Xcomparator5_half cell5_half ramp_half icmp_half en out5_half supply_comparators 0 comparator
XCout5_half out5_half 0 cparasitic c=10f
Rcell6_half source_below cell6_half 100k
XCcell6_half cell6_half 0 cap_cmim w=10u l=10u
Xcomparator6_half cell6_half ramp_half icmp_half en out6_half supply_comparators 0 comparator
XCout6_half out6_half 0 cparasitic c=10f
Rcell7_half source_below cell7_half 100k
XCcell7_half cell7_half 0 cap_cmim w=10u l=10u
Xcomparator7_half cell7_half ramp_half icmp_half en out7_half supply_comparators 0 comparator
XCout7_half out7_half 0 cparasitic c=10f
Rcell8_half source_above cell8_half 100k
XCcell8_half cell8_half 0 cap_cmim w=10u l=10u
Xcomparator8_half cell8_half ramp_half icmp_half en out8_half supply_comparators 0 comparator
XCout8_half out8_half 0 cparasitic c=10f
Rcell9_half source_above cell9_half 100k
XCcell9_half cell9_half 0 cap_cmim w=10u l=10u
Xcomparator9_half cell9_half ramp_half icmp_half en out9_half supply_comparators 0 comparator
XCout9_half out9_half 0 cparasitic c=10f
Rcell10_half source_above cell10_half 100k
XCcell10_half cell10_half 0 cap_cmim w=10u l=10u
Xcomparator10_half cell10_half ramp_half icmp_half en out10_half supply_comparators 0 comparator
XCout10_half out10_half 0 cparasitic c=10f
Rcell11_half source_above cell11_half 100k
XCcell11_half cell11_half 0 cap_cmim w=10u l=10u
Xcomparator11_half cell11_half ramp_half icmp_half en out11_half supply_comparators 0 comparator
XCout11_half out11_half 0 cparasitic c=10f
Rcell12_half source_above cell12_half 100k
XCcell12_half cell12_half 0 cap_cmim w=10u l=10u
Xcomparator12_half cell12_half ramp_half icmp_half en out12_half supply_comparators 0 comparator
XCout12_half out12_half 0 cparasitic c=10f
Rcell13_half source_above cell13_half 100k
XCcell13_half cell13_half 0 cap_cmim w=10u l=10u
Xcomparator13_half cell13_half ramp_half icmp_half en out13_half supply_comparators 0 comparator
XCout13_half out13_half 0 cparasitic c=10f
Rcell14_half source_above cell14_half 100k
XCcell14_half cell14_half 0 cap_cmim w=10u l=10u
Xcomparator14_half cell14_half ramp_half icmp_half en out14_half supply_comparators 0 comparator
XCout14_half out14_half 0 cparasitic c=10f
Rcell15_half source_above cell15_half 100k
XCcell15_half cell15_half 0 cap_cmim w=10u l=10u
Xcomparator15_half cell15_half ramp_half icmp_half en out15_half supply_comparators 0 comparator
XCout15_half out15_half 0 cparasitic c=10f

* copy with every cell below the window
Ireference_below supply_rest iref_below 10u
XMbufferload_below ibuf_below ibuf_below 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; stands in for the input buffer diode
Xbias_below iref_below ibuf_below icmp_below iramp_below supply_rest 0 bias_gen
XCicmp_below icmp_below 0 cparasitic c=100f
XCiramp_below iramp_below 0 cparasitic c=20f
Xramp_below iramp_below rst_once range10 ramp_below supply_rest 0 ramp_gen
XCramp_below ramp_below 0 cparasitic c=100f
Rcell0_below source_below cell0_below 100k
XCcell0_below cell0_below 0 cap_cmim w=10u l=10u
Xcomparator0_below cell0_below ramp_below icmp_below en out0_below supply_rest 0 comparator
XCout0_below out0_below 0 cparasitic c=10f
Rcell1_below source_below cell1_below 100k
XCcell1_below cell1_below 0 cap_cmim w=10u l=10u
Xcomparator1_below cell1_below ramp_below icmp_below en out1_below supply_rest 0 comparator
XCout1_below out1_below 0 cparasitic c=10f
Rcell2_below source_below cell2_below 100k
XCcell2_below cell2_below 0 cap_cmim w=10u l=10u
Xcomparator2_below cell2_below ramp_below icmp_below en out2_below supply_rest 0 comparator
XCout2_below out2_below 0 cparasitic c=10f
Rcell3_below source_below cell3_below 100k
XCcell3_below cell3_below 0 cap_cmim w=10u l=10u
Xcomparator3_below cell3_below ramp_below icmp_below en out3_below supply_rest 0 comparator
XCout3_below out3_below 0 cparasitic c=10f
Rcell4_below source_below cell4_below 100k
XCcell4_below cell4_below 0 cap_cmim w=10u l=10u
Xcomparator4_below cell4_below ramp_below icmp_below en out4_below supply_rest 0 comparator
XCout4_below out4_below 0 cparasitic c=10f
Rcell5_below source_below cell5_below 100k
XCcell5_below cell5_below 0 cap_cmim w=10u l=10u
Xcomparator5_below cell5_below ramp_below icmp_below en out5_below supply_rest 0 comparator
XCout5_below out5_below 0 cparasitic c=10f
Rcell6_below source_below cell6_below 100k
XCcell6_below cell6_below 0 cap_cmim w=10u l=10u
Xcomparator6_below cell6_below ramp_below icmp_below en out6_below supply_rest 0 comparator
XCout6_below out6_below 0 cparasitic c=10f
Rcell7_below source_below cell7_below 100k
XCcell7_below cell7_below 0 cap_cmim w=10u l=10u
Xcomparator7_below cell7_below ramp_below icmp_below en out7_below supply_rest 0 comparator
XCout7_below out7_below 0 cparasitic c=10f
Rcell8_below source_below cell8_below 100k
XCcell8_below cell8_below 0 cap_cmim w=10u l=10u
Xcomparator8_below cell8_below ramp_below icmp_below en out8_below supply_rest 0 comparator
XCout8_below out8_below 0 cparasitic c=10f
Rcell9_below source_below cell9_below 100k
XCcell9_below cell9_below 0 cap_cmim w=10u l=10u
Xcomparator9_below cell9_below ramp_below icmp_below en out9_below supply_rest 0 comparator
XCout9_below out9_below 0 cparasitic c=10f
Rcell10_below source_below cell10_below 100k
XCcell10_below cell10_below 0 cap_cmim w=10u l=10u
Xcomparator10_below cell10_below ramp_below icmp_below en out10_below supply_rest 0 comparator
XCout10_below out10_below 0 cparasitic c=10f
Rcell11_below source_below cell11_below 100k
XCcell11_below cell11_below 0 cap_cmim w=10u l=10u
Xcomparator11_below cell11_below ramp_below icmp_below en out11_below supply_rest 0 comparator
XCout11_below out11_below 0 cparasitic c=10f
Rcell12_below source_below cell12_below 100k
XCcell12_below cell12_below 0 cap_cmim w=10u l=10u
Xcomparator12_below cell12_below ramp_below icmp_below en out12_below supply_rest 0 comparator
XCout12_below out12_below 0 cparasitic c=10f
Rcell13_below source_below cell13_below 100k
XCcell13_below cell13_below 0 cap_cmim w=10u l=10u
Xcomparator13_below cell13_below ramp_below icmp_below en out13_below supply_rest 0 comparator
XCout13_below out13_below 0 cparasitic c=10f
Rcell14_below source_below cell14_below 100k
XCcell14_below cell14_below 0 cap_cmim w=10u l=10u
Xcomparator14_below cell14_below ramp_below icmp_below en out14_below supply_rest 0 comparator
XCout14_below out14_below 0 cparasitic c=10f
Rcell15_below source_below cell15_below 100k
XCcell15_below cell15_below 0 cap_cmim w=10u l=10u
Xcomparator15_below cell15_below ramp_below icmp_below en out15_below supply_rest 0 comparator
XCout15_below out15_below 0 cparasitic c=10f

* copy with every cell crossing mid-window
Ireference_inside supply_rest iref_inside 10u
XMbufferload_inside ibuf_inside ibuf_inside 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; stands in for the input buffer diode
Xbias_inside iref_inside ibuf_inside icmp_inside iramp_inside supply_rest 0 bias_gen
XCicmp_inside icmp_inside 0 cparasitic c=100f
XCiramp_inside iramp_inside 0 cparasitic c=20f
Xramp_inside iramp_inside rst_once range10 ramp_inside supply_rest 0 ramp_gen
XCramp_inside ramp_inside 0 cparasitic c=100f
Rcell0_inside source_inside cell0_inside 100k
XCcell0_inside cell0_inside 0 cap_cmim w=10u l=10u
Xcomparator0_inside cell0_inside ramp_inside icmp_inside en out0_inside supply_rest 0 comparator
XCout0_inside out0_inside 0 cparasitic c=10f
Rcell1_inside source_inside cell1_inside 100k
XCcell1_inside cell1_inside 0 cap_cmim w=10u l=10u
Xcomparator1_inside cell1_inside ramp_inside icmp_inside en out1_inside supply_rest 0 comparator
XCout1_inside out1_inside 0 cparasitic c=10f
Rcell2_inside source_inside cell2_inside 100k
XCcell2_inside cell2_inside 0 cap_cmim w=10u l=10u
Xcomparator2_inside cell2_inside ramp_inside icmp_inside en out2_inside supply_rest 0 comparator
XCout2_inside out2_inside 0 cparasitic c=10f
Rcell3_inside source_inside cell3_inside 100k
XCcell3_inside cell3_inside 0 cap_cmim w=10u l=10u
Xcomparator3_inside cell3_inside ramp_inside icmp_inside en out3_inside supply_rest 0 comparator
XCout3_inside out3_inside 0 cparasitic c=10f
Rcell4_inside source_inside cell4_inside 100k
XCcell4_inside cell4_inside 0 cap_cmim w=10u l=10u
Xcomparator4_inside cell4_inside ramp_inside icmp_inside en out4_inside supply_rest 0 comparator
XCout4_inside out4_inside 0 cparasitic c=10f
Rcell5_inside source_inside cell5_inside 100k
XCcell5_inside cell5_inside 0 cap_cmim w=10u l=10u
Xcomparator5_inside cell5_inside ramp_inside icmp_inside en out5_inside supply_rest 0 comparator
XCout5_inside out5_inside 0 cparasitic c=10f
Rcell6_inside source_inside cell6_inside 100k
XCcell6_inside cell6_inside 0 cap_cmim w=10u l=10u
Xcomparator6_inside cell6_inside ramp_inside icmp_inside en out6_inside supply_rest 0 comparator
XCout6_inside out6_inside 0 cparasitic c=10f
Rcell7_inside source_inside cell7_inside 100k
XCcell7_inside cell7_inside 0 cap_cmim w=10u l=10u
Xcomparator7_inside cell7_inside ramp_inside icmp_inside en out7_inside supply_rest 0 comparator
XCout7_inside out7_inside 0 cparasitic c=10f
Rcell8_inside source_inside cell8_inside 100k
XCcell8_inside cell8_inside 0 cap_cmim w=10u l=10u
Xcomparator8_inside cell8_inside ramp_inside icmp_inside en out8_inside supply_rest 0 comparator
XCout8_inside out8_inside 0 cparasitic c=10f
Rcell9_inside source_inside cell9_inside 100k
XCcell9_inside cell9_inside 0 cap_cmim w=10u l=10u
Xcomparator9_inside cell9_inside ramp_inside icmp_inside en out9_inside supply_rest 0 comparator
XCout9_inside out9_inside 0 cparasitic c=10f
Rcell10_inside source_inside cell10_inside 100k
XCcell10_inside cell10_inside 0 cap_cmim w=10u l=10u
Xcomparator10_inside cell10_inside ramp_inside icmp_inside en out10_inside supply_rest 0 comparator
XCout10_inside out10_inside 0 cparasitic c=10f
Rcell11_inside source_inside cell11_inside 100k
XCcell11_inside cell11_inside 0 cap_cmim w=10u l=10u
Xcomparator11_inside cell11_inside ramp_inside icmp_inside en out11_inside supply_rest 0 comparator
XCout11_inside out11_inside 0 cparasitic c=10f
Rcell12_inside source_inside cell12_inside 100k
XCcell12_inside cell12_inside 0 cap_cmim w=10u l=10u
Xcomparator12_inside cell12_inside ramp_inside icmp_inside en out12_inside supply_rest 0 comparator
XCout12_inside out12_inside 0 cparasitic c=10f
Rcell13_inside source_inside cell13_inside 100k
XCcell13_inside cell13_inside 0 cap_cmim w=10u l=10u
Xcomparator13_inside cell13_inside ramp_inside icmp_inside en out13_inside supply_rest 0 comparator
XCout13_inside out13_inside 0 cparasitic c=10f
Rcell14_inside source_inside cell14_inside 100k
XCcell14_inside cell14_inside 0 cap_cmim w=10u l=10u
Xcomparator14_inside cell14_inside ramp_inside icmp_inside en out14_inside supply_rest 0 comparator
XCout14_inside out14_inside 0 cparasitic c=10f
Rcell15_inside source_inside cell15_inside 100k
XCcell15_inside cell15_inside 0 cap_cmim w=10u l=10u
Xcomparator15_inside cell15_inside ramp_inside icmp_inside en out15_inside supply_rest 0 comparator
XCout15_inside out15_inside 0 cparasitic c=10f

* copy with every cell above the window
Ireference_above supply_rest iref_above 10u
XMbufferload_above ibuf_above ibuf_above 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; stands in for the input buffer diode
Xbias_above iref_above ibuf_above icmp_above iramp_above supply_rest 0 bias_gen
XCicmp_above icmp_above 0 cparasitic c=100f
XCiramp_above iramp_above 0 cparasitic c=20f
Xramp_above iramp_above rst_once range10 ramp_above supply_rest 0 ramp_gen
XCramp_above ramp_above 0 cparasitic c=100f
Rcell0_above source_above cell0_above 100k
XCcell0_above cell0_above 0 cap_cmim w=10u l=10u
Xcomparator0_above cell0_above ramp_above icmp_above en out0_above supply_rest 0 comparator
XCout0_above out0_above 0 cparasitic c=10f
Rcell1_above source_above cell1_above 100k
XCcell1_above cell1_above 0 cap_cmim w=10u l=10u
Xcomparator1_above cell1_above ramp_above icmp_above en out1_above supply_rest 0 comparator
XCout1_above out1_above 0 cparasitic c=10f
Rcell2_above source_above cell2_above 100k
XCcell2_above cell2_above 0 cap_cmim w=10u l=10u
Xcomparator2_above cell2_above ramp_above icmp_above en out2_above supply_rest 0 comparator
XCout2_above out2_above 0 cparasitic c=10f
Rcell3_above source_above cell3_above 100k
XCcell3_above cell3_above 0 cap_cmim w=10u l=10u
Xcomparator3_above cell3_above ramp_above icmp_above en out3_above supply_rest 0 comparator
XCout3_above out3_above 0 cparasitic c=10f
Rcell4_above source_above cell4_above 100k
XCcell4_above cell4_above 0 cap_cmim w=10u l=10u
Xcomparator4_above cell4_above ramp_above icmp_above en out4_above supply_rest 0 comparator
XCout4_above out4_above 0 cparasitic c=10f
Rcell5_above source_above cell5_above 100k
XCcell5_above cell5_above 0 cap_cmim w=10u l=10u
Xcomparator5_above cell5_above ramp_above icmp_above en out5_above supply_rest 0 comparator
XCout5_above out5_above 0 cparasitic c=10f
Rcell6_above source_above cell6_above 100k
XCcell6_above cell6_above 0 cap_cmim w=10u l=10u
Xcomparator6_above cell6_above ramp_above icmp_above en out6_above supply_rest 0 comparator
XCout6_above out6_above 0 cparasitic c=10f
Rcell7_above source_above cell7_above 100k
XCcell7_above cell7_above 0 cap_cmim w=10u l=10u
Xcomparator7_above cell7_above ramp_above icmp_above en out7_above supply_rest 0 comparator
XCout7_above out7_above 0 cparasitic c=10f
Rcell8_above source_above cell8_above 100k
XCcell8_above cell8_above 0 cap_cmim w=10u l=10u
Xcomparator8_above cell8_above ramp_above icmp_above en out8_above supply_rest 0 comparator
XCout8_above out8_above 0 cparasitic c=10f
Rcell9_above source_above cell9_above 100k
XCcell9_above cell9_above 0 cap_cmim w=10u l=10u
Xcomparator9_above cell9_above ramp_above icmp_above en out9_above supply_rest 0 comparator
XCout9_above out9_above 0 cparasitic c=10f
Rcell10_above source_above cell10_above 100k
XCcell10_above cell10_above 0 cap_cmim w=10u l=10u
Xcomparator10_above cell10_above ramp_above icmp_above en out10_above supply_rest 0 comparator
XCout10_above out10_above 0 cparasitic c=10f
Rcell11_above source_above cell11_above 100k
XCcell11_above cell11_above 0 cap_cmim w=10u l=10u
Xcomparator11_above cell11_above ramp_above icmp_above en out11_above supply_rest 0 comparator
XCout11_above out11_above 0 cparasitic c=10f
Rcell12_above source_above cell12_above 100k
XCcell12_above cell12_above 0 cap_cmim w=10u l=10u
Xcomparator12_above cell12_above ramp_above icmp_above en out12_above supply_rest 0 comparator
XCout12_above out12_above 0 cparasitic c=10f
Rcell13_above source_above cell13_above 100k
XCcell13_above cell13_above 0 cap_cmim w=10u l=10u
Xcomparator13_above cell13_above ramp_above icmp_above en out13_above supply_rest 0 comparator
XCout13_above out13_above 0 cparasitic c=10f
Rcell14_above source_above cell14_above 100k
XCcell14_above cell14_above 0 cap_cmim w=10u l=10u
Xcomparator14_above cell14_above ramp_above icmp_above en out14_above supply_rest 0 comparator
XCout14_above out14_above 0 cparasitic c=10f
Rcell15_above source_above cell15_above 100k
XCcell15_above cell15_above 0 cap_cmim w=10u l=10u
Xcomparator15_above cell15_above ramp_above icmp_above en out15_above supply_rest 0 comparator
XCout15_above out15_above 0 cparasitic c=10f

.option method=gear reltol=1e-4
.save v(ramp_half) v(ramp_below) v(ramp_inside) v(ramp_above) v(out15_half) v(out15_above) i(Vbias) i(Vcomparators) v(xramp_half.eight1_middle) v(xramp_half.eight1_steer)
.save @n.xramp_half.xmeight1cascode.nsg13_lv_pmos[ids] @n.xramp_half.xmeight1cascode.nsg13_lv_pmos[vdss]
.tran 2n 5.6u

* measure eight-bit slopes at the comparator inputs in every load state
.meas tran start_half when v(ramp_half)=0.1 rise=1 td=0.3u
.meas tran stop_half when v(ramp_half)=0.3 rise=1 td=0.3u
.meas tran slope_half_v_per_us param='0.2/(stop_half-start_half)*1e-6'
.meas tran start_below when v(ramp_below)=0.1 rise=1 td=0.3u
.meas tran stop_below when v(ramp_below)=0.3 rise=1 td=0.3u
.meas tran slope_below_v_per_us param='0.2/(stop_below-start_below)*1e-6'
.meas tran start_inside when v(ramp_inside)=0.1 rise=1 td=0.3u
.meas tran stop_inside when v(ramp_inside)=0.3 rise=1 td=0.3u
.meas tran slope_inside_v_per_us param='0.2/(stop_inside-start_inside)*1e-6'
.meas tran start_above when v(ramp_above)=0.1 rise=1 td=0.3u
.meas tran stop_above when v(ramp_above)=0.3 rise=1 td=0.3u
.meas tran slope_above_v_per_us param='0.2/(stop_above-start_above)*1e-6'
.meas tran slope_load_change_pct param='(max(max(slope_half_v_per_us,slope_below_v_per_us),max(slope_inside_v_per_us,slope_above_v_per_us))/min(min(slope_half_v_per_us,slope_below_v_per_us),min(slope_inside_v_per_us,slope_above_v_per_us))-1)*100'

* measure the top cells' shift between the half-and-half and all-above records
.meas tran edge_top_half when v(out15_half)='vdd/2' rise=1 td=0.3u
.meas tran edge_top_above when v(out15_above)='vdd/2' rise=1 td=0.3u
.meas tran top_code_shift_counts param='(edge_top_above-edge_top_half)/2n'

* measure both slopes over the same window
.meas tran start10 when v(ramp_half)=0.1 rise=1 td=2.3u
.meas tran stop10 when v(ramp_half)=0.3 rise=1 td=2.3u
.meas tran slope8_v_per_us param='slope_half_v_per_us'
.meas tran slope10_v_per_us param='0.2/(stop10-start10)*1e-6'
.meas tran slope_ratio param='slope8_v_per_us/slope10_v_per_us'

* measure cascode compliance at 0.65 V
.meas tran unit_low find @n.xramp_half.xmeight1cascode.nsg13_lv_pmos[ids] when v(ramp_half)=0.20 rise=1 td=0.3u
.meas tran unit_high find @n.xramp_half.xmeight1cascode.nsg13_lv_pmos[ids] when v(ramp_half)=0.65 rise=1 td=0.3u
.meas tran unit_current_change_pct param='(unit_high/unit_low-1)*100'
.meas tran cascode_source find v(xramp_half.eight1_middle) when v(ramp_half)=0.65 rise=1 td=0.3u
.meas tran cascode_drain find v(xramp_half.eight1_steer) when v(ramp_half)=0.65 rise=1 td=0.3u
.meas tran cascode_vdss find @n.xramp_half.xmeight1cascode.nsg13_lv_pmos[vdss] when v(ramp_half)=0.65 rise=1 td=0.3u
.meas tran cascode_margin_v param='cascode_source-cascode_drain-abs(cascode_vdss)'

* measure supply currents
.meas tran idle_comparator_current avg i(Vcomparators) from=0.05u to=0.1u
.meas tran converting_comparator_current avg i(Vcomparators) from=0.3u to=2.1u
.meas tran idle_per_comparator_na param='-idle_comparator_current/16*1e9'
.meas tran comparators_mw param='-converting_comparator_current*vdd*1e3'
.meas tran bias_ramp_current avg i(Vbias) from=0.3u to=2.1u
.meas tran bias_ramp_mw param='-bias_ramp_current*vdd*1e3'

* Write the ramp and leave, because batch mode would otherwise run the .meas analysis again
.control
run
wrdata ramp_waves v(ramp_half)
quit
.endc
.end
