buffer operating points and span

.param boost={1.2*vdd}
* shunt every node with 1 Tohm because the held cells float at DC and the operating point otherwise falls back to a transient one
.option method=gear reltol=1e-4 rshunt=1e12 itl1=500

* power channel
Vsupply vdd 0 {vdd}
Vbuffer_supply vdd_buffer 0 {vdd}

* bias from the bench's 10 uA reference
Iref vdd iref 10u
Xbias iref ibias icmp iramp vdd 0 bias_gen

* drive pin through 50 ohm
Vpin signal step {pin}
Vstep step 0 PWL(0 0 150n 0 150.05n 0.30 300n 0.30 300.05n 0.15 600n 0.15 600.05n -0.75)
Rsource signal vin 50

* drive conversion flag
Vconv conv_source 0 PWL(0 0 300n 0 300.05n {vdd})
Rconv conv_source conv 50

* place buffer
Xbuffer vin bus ibias conv vdd_buffer 0 input_buffer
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

* start near the recording state
.nodeset v(cell4)=0.3 v(cell5)=0.3 v(cell6)=0.3 v(cell7)=0.3 v(cell8)=0.3 v(cell9)=0.3 v(cell10)=0.3 v(cell11)=0.3 v(cell12)=0.3 v(cell13)=0.3 v(cell14)=0.3 v(cell15)=0.3
.nodeset v(xarray.dummy_left)=0.3 v(xarray.dummy_right)=0.3 v(bus)=0.3 v(xbuffer.sink_gate)=0.45

.param pin=0.75

.control
* Let a fallback transient operating point run 200 us, because the sink gate settles over about 4 us
optran 1 1 1 100n 200u 0
set filetype=ascii

* take operating points at both span ends
op
let follower_vgs_bottom_v = v(vin) - v(bus)
let sink_margin_v = v(bus) - v(xbuffer.sink_source) - @n.xbuffer.xmsink.nsg13_lv_nmos[vdss]
let sink_vdsat_v = @n.xbuffer.xmsink.nsg13_lv_nmos[vdss]
let follower_bottom_ma = 1000 * @n.xbuffer.xmfollower.nsg13_lv_nmos[ids]
let switch_overdrive_bottom_v = v(ng1) - v(cell1) - @n.xarray.xmn1.nsg13_lv_nmos[vth]
print follower_vgs_bottom_v sink_vdsat_v sink_margin_v follower_bottom_ma
alterparam pin=1.05
reset
op
let follower_vgs_top_v = v(vin) - v(bus)
let follower_top_ma = 1000 * @n.xbuffer.xmfollower.nsg13_lv_nmos[ids]
let overdrive_top_v = v(ng1) - v(cell1) - @n.xarray.xmn1.nsg13_lv_nmos[vth]
print follower_vgs_top_v follower_top_ma overdrive_top_v
let follower_gm_ms = 1000 * @n.xbuffer.xmfollower.nsg13_lv_nmos[gm]
let sink_gds_ms = 1000 * @n.xbuffer.xmsink.nsg13_lv_nmos[gds]
print follower_gm_ms sink_gds_ms

* step the pin across the span, then convert
alterparam pin=0.75
reset
save v(cell1) v(bus) v(vin) v(vdd) v(conv) vbuffer_supply#branch
tran 0.2n 900n
meas tran bottom_v avg v(cell1) from=120n to=150n
meas tran top_v avg v(cell1) from=270n to=300n
meas tran recording_bottom_ma avg vbuffer_supply#branch from=120n to=150n
meas tran recording_top_ma avg vbuffer_supply#branch from=270n to=300n
meas tran converting_ma avg vbuffer_supply#branch from=500n to=600n
meas tran clamp_v avg v(bus) from=850n to=900n
let gain = (top_v - bottom_v) / 0.30
let supply_v = v(vdd)[0]
let recording_mw = -500 * supply_v * (recording_bottom_ma + recording_top_ma)
let converting_mw = -1000 * supply_v * converting_ma
print bottom_v top_v gain recording_mw converting_mw clamp_v
write buffer_dc.txt v(cell1) v(bus) v(vin) v(conv)
.endc

.end
