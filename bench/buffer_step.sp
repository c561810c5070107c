buffer step and ramp

.param boost={1.2*vdd}
* shunt every node with 1 Tohm because the held cells float at DC and the operating point otherwise falls back to a transient one
* Allow 10000 Newton iterations, because a transient operating point leaves the slow sink gate unsettled.
.option method=gear reltol=1e-4 rshunt=1e12 itl1=10000

* power channel
Vsupply vdd 0 {vdd}

* bias from the bench's 10 uA reference
Iref vdd iref 10u
Xbias iref ibias icmp iramp vdd 0 bias_gen

* drive pin through 50 ohm
Vpin signal move {pin}
Vmove move 0 PWL(0 0 1n 0 {1n + edge} {swing} 1u {swing})
Rsource signal vin 50

* hold conversion flag low
Vconv conv_source 0 0
Rconv conv_source conv 50

* place buffer
Xbuffer vin bus ibias conv vdd 0 input_buffer
XCw_bus bus 0 cparasitic c=20f

* hold strobe gates, cells 0 to 3 tracking
Vtrack_n track_n 0 {boost}
Vtrack_p track_p 0 0
Vhold_n hold_n 0 0
Vhold_p hold_p 0 {vdd}
Rng0 track_n ng0 1k
Rng1 track_n ng1 1k
Rng2 track_n ng2 1k
Rng3 track_n ng3 1k
Rng4 hold_n ng4 1k
Rng5 hold_n ng5 1k
Rng6 hold_n ng6 1k
Rng7 hold_n ng7 1k
Rng8 hold_n ng8 1k
Rng9 hold_n ng9 1k
Rng10 hold_n ng10 1k
Rng11 hold_n ng11 1k
Rng12 hold_n ng12 1k
Rng13 hold_n ng13 1k
Rng14 hold_n ng14 1k
Rng15 hold_n ng15 1k
Rpg0 track_p pg0 1k
Rpg1 track_p pg1 1k
Rpg2 track_p pg2 1k
Rpg3 track_p pg3 1k
Rpg4 hold_p pg4 1k
Rpg5 hold_p pg5 1k
Rpg6 hold_p pg6 1k
Rpg7 hold_p pg7 1k
Rpg8 hold_p pg8 1k
Rpg9 hold_p pg9 1k
Rpg10 hold_p pg10 1k
Rpg11 hold_p pg11 1k
Rpg12 hold_p pg12 1k
Rpg13 hold_p pg13 1k
Rpg14 hold_p pg14 1k
Rpg15 hold_p pg15 1k

* load cells with comparator inputs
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

* place array
Xarray bus ng0 ng1 ng2 ng3 ng4 ng5 ng6 ng7 ng8 ng9 ng10 ng11 ng12 ng13 ng14 ng15 pg0 pg1 pg2 pg3 pg4 pg5 pg6 pg7 pg8 pg9 pg10 pg11 pg12 pg13 pg14 pg15 cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15 vdd 0 sca_array

* start held cells near mid-span
.nodeset v(cell4)=0.3 v(cell5)=0.3 v(cell6)=0.3 v(cell7)=0.3 v(cell8)=0.3 v(cell9)=0.3 v(cell10)=0.3 v(cell11)=0.3 v(cell12)=0.3 v(cell13)=0.3 v(cell14)=0.3 v(cell15)=0.3
.nodeset v(xarray.dummy_left)=0.3 v(xarray.dummy_right)=0.3 v(bus)=0.3 v(xbuffer.sink_gate)=0.45

.param pin=0.75 swing=0 edge=0.1n

.control
* Let a fallback transient operating point run 200 us, because the sink gate settles over about 4 us
optran 1 1 1 100n 200u 0
let errors = vector(6)
let settled = vector(6)
let start_offsets = vector(3)

* settle bus at both span ends
alterparam pin=0.75
reset
op
let settled[0] = v(bus)
alterparam pin=1.05
reset
op
let settled[1] = v(bus)
let bottom_settled_v = settled[0]
let top_settled_v = settled[1]
print bottom_settled_v top_settled_v

* Each step starts from its own operating point, so the gate of a slow sink filter
* carries no charge from an earlier step.

* step pin up across the span
alterparam pin=0.75
alterparam swing=0.30
alterparam edge=0.1n
reset
save v(vin) v(bus) v(xbuffer.sink_gate)
tran 5p 12n 0 10p
let start_offsets[0] = v(bus)[0] - settled[0]
meas tran up_1ns_v find v(bus) at=2n
meas tran up_2ns_v find v(bus) at=3n
meas tran up_4ns_v find v(bus) at=5n
let errors[0] = 1000 * (up_1ns_v - settled[1])
let errors[1] = 1000 * (up_2ns_v - settled[1])
let errors[2] = 1000 * (up_4ns_v - settled[1])
let up_1ns_mv = errors[0]
let up_2ns_mv = errors[1]
let up_4ns_mv = errors[2]
print up_1ns_mv up_2ns_mv up_4ns_mv
wrdata buffer_step_up.txt v(vin) v(bus) v(xbuffer.sink_gate)

* step pin down across the span
alterparam pin=1.05
alterparam swing=-0.30
reset
save v(vin) v(bus) v(xbuffer.sink_gate)
tran 5p 12n 0 10p
let start_offsets[1] = v(bus)[0] - settled[1]
meas tran down_1ns_v find v(bus) at=2n
meas tran down_2ns_v find v(bus) at=3n
meas tran down_4ns_v find v(bus) at=5n
let errors[3] = 1000 * (down_1ns_v - settled[0])
let errors[4] = 1000 * (down_2ns_v - settled[0])
let errors[5] = 1000 * (down_4ns_v - settled[0])
let down_1ns_mv = errors[3]
let down_2ns_mv = errors[4]
let down_4ns_mv = errors[5]
print down_1ns_mv down_2ns_mv down_4ns_mv
wrdata buffer_step_down.txt v(vin) v(bus) v(xbuffer.sink_gate)

* report worst step error
let step_error_mv = vecmax(abs(errors))
print step_error_mv

* settle bus at the ramp's start and three levels
alterparam swing=0
alterparam pin=0.76
reset
op
let settled[5] = v(bus)
alterparam pin=0.82
reset
op
let settled[2] = v(bus)
alterparam pin=0.93
reset
op
let settled[3] = v(bus)
alterparam pin=1.04
reset
op
let settled[4] = v(bus)

* ramp pin 0.76 to 1.04 V over 4 ns
* The pin passes 0.82, 0.93 and 1.04 V at 1.857, 3.429 and 5 ns. The early level is
* taken 0.86 ns into the ramp, once the follower's own lag has built up.
alterparam pin=0.76
alterparam swing=0.28
alterparam edge=4n
reset
save v(vin) v(bus) v(xbuffer.sink_gate)
tran 5p 12n 0 10p
let start_offsets[2] = v(bus)[0] - settled[5]
meas tran early_v find v(bus) at=1.857143n
meas tran middle_v find v(bus) at=3.428571n
meas tran late_v find v(bus) at=5n
let lag_early_mv = 1000 * (settled[2] - early_v)
let lag_middle_mv = 1000 * (settled[3] - middle_v)
let lag_late_mv = 1000 * (settled[4] - late_v)
let ramp_lag_change_mv = lag_late_mv - lag_early_mv
let bus_slope_mv_per_ps = 1000 * (settled[4] - settled[2]) / 3143
let ramp_lag_change_ps = ramp_lag_change_mv / bus_slope_mv_per_ps
print lag_early_mv lag_middle_mv lag_late_mv ramp_lag_change_mv ramp_lag_change_ps
wrdata buffer_step_ramp.txt v(vin) v(bus) v(xbuffer.sink_gate)

* check that every run started settled
let start_offset_uv = 1e6 * vecmax(abs(start_offsets))
print start_offset_uv
if start_offset_uv > 10
echo "Error: a transient started away from its operating point"
end
.endc

.end
