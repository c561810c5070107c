held-sample droop

* shunt every node with 1 Tohm because the held cells float at DC
.option method=gear reltol=1e-4 rshunt=1e12 itl1=500
.param pin=0

* power channel
Vsupply vdd 0 {vdd}

* bias from the bench's 10 uA reference
Iref vdd iref 10u
Xbias iref ibias icmp iramp vdd 0 bias_gen

* drive pin out of the span through 50 ohm
Vpin signal 0 {pin}
Rsource signal vin 50

* convert, so the follower holds and the clamp is on
Vconv conv 0 {vdd}
Xbuffer vin bus ibias conv vdd 0 input_buffer
XCw_bus bus 0 cparasitic c=20f

* hold every cell
Vhold_n hold_n 0 0
Vhold_p hold_p 0 {vdd}
Rng0 hold_n ng0 1k
Rpg0 hold_p pg0 1k
Rng1 hold_n ng1 1k
Rpg1 hold_p pg1 1k
Rng2 hold_n ng2 1k
Rpg2 hold_p pg2 1k
Rng3 hold_n ng3 1k
Rpg3 hold_p pg3 1k
Rng4 hold_n ng4 1k
Rpg4 hold_p pg4 1k
Rng5 hold_n ng5 1k
Rpg5 hold_p pg5 1k
Rng6 hold_n ng6 1k
Rpg6 hold_p pg6 1k
Rng7 hold_n ng7 1k
Rpg7 hold_p pg7 1k
Rng8 hold_n ng8 1k
Rpg8 hold_p pg8 1k
Rng9 hold_n ng9 1k
Rpg9 hold_p pg9 1k
Rng10 hold_n ng10 1k
Rpg10 hold_p pg10 1k
Rng11 hold_n ng11 1k
Rpg11 hold_p pg11 1k
Rng12 hold_n ng12 1k
Rpg12 hold_p pg12 1k
Rng13 hold_n ng13 1k
Rpg13 hold_p pg13 1k
Rng14 hold_n ng14 1k
Rpg14 hold_p pg14 1k
Rng15 hold_n ng15 1k
Rpg15 hold_p pg15 1k
Xarray bus ng0 ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 ng9 ng10 ng11 ng12 ng13 ng14 ng15 pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 pg9 pg10 pg11 pg12 pg13 pg14 pg15 cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 vdd 0 sca_array
XCcomparator0 cell0 0 cparasitic c=5f
XCcomparator1 cell1 0 cparasitic c=5f
XCcomparator2 cell2 0 cparasitic c=5f
XCcomparator3 cell3 0 cparasitic c=5f
XCcomparator4 cell4 0 cparasitic c=5f
XCcomparator5 cell5 0 cparasitic c=5f
XCcomparator6 cell6 0 cparasitic c=5f
XCcomparator7 cell7 0 cparasitic c=5f
XCcomparator8 cell8 0 cparasitic c=5f
XCcomparator9 cell9 0 cparasitic c=5f
XCcomparator10 cell10 0 cparasitic c=5f
XCcomparator11 cell11 0 cparasitic c=5f
XCcomparator12 cell12 0 cparasitic c=5f
XCcomparator13 cell13 0 cparasitic c=5f
XCcomparator14 cell14 0 cparasitic c=5f
XCcomparator15 cell15 0 cparasitic c=5f

* store the span's top in cell 0 and its bottom in cell 1
.ic v(cell0)=0.60 v(cell1)=0.17

.save v(cell0) v(cell1) v(bus)
.control
foreach level 0 1.32
alterparam pin=$level
reset
tran 20n 8.2u
meas tran top_start find v(cell0) at=0.1u
meas tran top_end find v(cell0) at=8.2u
meas tran bottom_start find v(cell1) at=0.1u
meas tran bottom_end find v(cell1) at=8.2u
meas tran bus_end find v(bus) at=8.2u
let droop_top_mv = 1000 * (top_end - top_start)
let droop_bottom_mv = 1000 * (bottom_end - bottom_start)
if $level = 0
echo "droop_top_low_mv = $&droop_top_mv"
echo "droop_bottom_low_mv = $&droop_bottom_mv"
echo "bus_low_v = $&bus_end"
else
echo "droop_top_high_mv = $&droop_top_mv"
echo "droop_bottom_high_mv = $&droop_bottom_mv"
echo "bus_high_v = $&bus_end"
end
end
.endc
.end
