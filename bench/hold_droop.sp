held-sample droop

* shunt every node with 1 Tohm because the held cells float at DC
.option method=gear reltol=1e-4 rshunt=1e12 itl1=500
* pin -1 puts the pin at mid-span, 0 at 0 V and 1 at vdd
.param pin=-1

* power channel
Vsupply vdd 0 {vdd}

* bias from the bench's 10 uA reference
Iref vdd iref 10u
Xbias iref ibias icmp iramp vdd 0 bias_gen

* drive pin through 50 ohm
Vpin signal 0 {pin < 0 ? 0.9 : pin * vdd}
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

* store values across the span, bottom in cell 0
.ic v(cell0)=0.15 v(cell1)=0.17 v(cell2)=0.19 v(cell3)=0.21 v(cell4)=0.23 v(cell5)=0.25 v(cell6)=0.27 v(cell7)=0.29
.ic v(cell8)=0.31 v(cell9)=0.33 v(cell10)=0.35 v(cell11)=0.37 v(cell12)=0.39 v(cell13)=0.41 v(cell14)=0.43 v(cell15)=0.45

.save v(cell0) v(cell1) v(cell2) v(cell3) v(cell4) v(cell5) v(cell6) v(cell7) v(cell8) v(cell9) v(cell10) v(cell11) v(cell12) v(cell13) v(cell14) v(cell15) v(bus)
.control
* Let a fallback transient operating point run 200 us, because the sink gate settles over about 4 us
optran 1 1 1 100n 200u 0
* hold for the longest ten-bit conversion with the pin at mid-span, at 0 V and at vdd
let cells = 16
let change = vector(48)
let run = 0
foreach level -1 0 1
alterparam pin=$level
reset
tran 20n 8.2u
meas tran bus_end find v(bus) at=8.2u
let bus_v = bus_end
let index = 0
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
meas tran held_start find v(cell$cell) at=0.1u
meas tran held_end find v(cell$cell) at=8.2u
let change[run * cells + index] = held_end - held_start
let index = index + 1
end
if run = 0
echo "bus_mid_v = $&bus_v"
end
if run = 1
echo "bus_low_v = $&bus_v"
end
if run = 2
echo "bus_high_v = $&bus_v"
end
let run = run + 1
end

* compare every held cell with its own change at mid-span
let worst_low = 0
let worst_high = 0
let worst_mid = 0
let index = 0
while index < cells
let low = abs(change[cells + index] - change[index])
let high = abs(change[2 * cells + index] - change[index])
let mid = abs(change[index])
if low > worst_low
let worst_low = low
end
if high > worst_high
let worst_high = high
end
if mid > worst_mid
let worst_mid = mid
end
let index = index + 1
end
let extra_low_mv = 1000 * worst_low
let extra_high_mv = 1000 * worst_high
let change_mid_mv = 1000 * worst_mid
let extra_mv = extra_low_mv
if extra_high_mv > extra_mv
let extra_mv = extra_high_mv
end
echo "extra_low_mv = $&extra_low_mv"
echo "extra_high_mv = $&extra_high_mv"
echo "change_mid_mv = $&change_mid_mv"
echo "extra_mv = $&extra_mv"
.endc
.end
