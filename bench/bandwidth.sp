pin to cell bandwidth

.param boost={1.2*vdd}
* shunt every node with 1 Tohm because the held cells float at DC and the operating point otherwise falls back to a transient one
.option method=gear reltol=1e-4 rshunt=1e12 itl1=500

* power channel
Vsupply vdd 0 {vdd}

* bias from the bench's 10 uA reference
Iref vdd iref 10u
Xbias iref ibias icmp iramp vdd 0 bias_gen

* drive pin through 50 ohm
Vpin signal 0 dc {pin} ac 1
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

* probe admittances
Ibus_probe 0 bus dc 0 ac 0
Icell_probe 0 cell1 dc 0 ac 0

* start held cells near mid-span
.nodeset v(cell4)=0.3 v(cell5)=0.3 v(cell6)=0.3 v(cell7)=0.3 v(cell8)=0.3 v(cell9)=0.3 v(cell10)=0.3 v(cell11)=0.3 v(cell12)=0.3 v(cell13)=0.3 v(cell14)=0.3 v(cell15)=0.3
.nodeset v(xarray.dummy_left)=0.3 v(xarray.dummy_right)=0.3 v(bus)=0.3 v(xbuffer.sink_gate)=0.45

.param pin=0.75

.control
* Let a fallback transient operating point run 200 us, because the sink gate settles over about 4 us
optran 1 1 1 100n 200u 0
save v(cell1) v(vin) v(bus)

* sweep pin to cell at three levels
alterparam pin=0.75
reset
ac dec 40 1e6 2e10
let cell_gain = abs(v(cell1) / v(vin))
let edge = cell_gain[0] / sqrt(2)
meas ac bw_bottom_hz when cell_gain=$&edge fall=1
let bw_bottom_mhz = bw_bottom_hz / 1e6
print bw_bottom_mhz

alterparam pin=0.9
reset
ac dec 40 1e6 2e10
let cell_gain = abs(v(cell1) / v(vin))
let edge = cell_gain[0] / sqrt(2)
meas ac bw_middle_hz when cell_gain=$&edge fall=1
let bw_middle_mhz = bw_middle_hz / 1e6
print bw_middle_mhz

* take gain and capacitance at mid-span
let gain = abs(v(bus)[0] / v(vin)[0])
print gain
alter vpin acmag=0
alter ibus_probe acmag=1
ac lin 1 100e6 100e6
let bus_cap_ff = 1e15 * imag(1 / v(bus)) / (2 * pi * 100e6)
print bus_cap_ff
alter ibus_probe acmag=0
alter icell_probe acmag=1
ac lin 1 100e6 100e6
let cell_cap_ff = 1e15 * imag(1 / v(cell1)) / (2 * pi * 100e6)
print cell_cap_ff
alter icell_probe acmag=0
alter vpin acmag=1

alterparam pin=1.05
reset
ac dec 40 1e6 2e10
let cell_gain = abs(v(cell1) / v(vin))
let edge = cell_gain[0] / sqrt(2)
meas ac bw_top_hz when cell_gain=$&edge fall=1
let response = cell_gain / cell_gain[0]
wrdata bandwidth_top response
let bw_top_mhz = bw_top_hz / 1e6
print bw_top_mhz

* report lowest of the three
let lower = ac1.bw_bottom_mhz
let lower = (ac2.bw_middle_mhz lt lower) * ac2.bw_middle_mhz + (ac2.bw_middle_mhz ge lower) * lower
let bw_mhz = (ac5.bw_top_mhz lt lower) * ac5.bw_top_mhz + (ac5.bw_top_mhz ge lower) * lower
print bw_mhz
.endc

.end
