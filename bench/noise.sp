stored sample noise

* shunt every node with 1 Tohm because the held cells float at DC and the operating point otherwise falls back to a transient one
.option method=gear reltol=1e-4 rshunt=1e12 itl1=500
.param boost={1.2*vdd}

* power channel
Vsupply vdd 0 {vdd}

* bias from the bench's 10 uA reference
Iref vdd iref 10u
Xbias iref ibias icmp iramp vdd 0 bias_gen

* drive pin through a quiet 50 ohm
Vpin signal 0 dc {pin} ac 1
Rsource signal vin 50 noisy=0

* hold conversion flag low
Vconv conv_source 0 0
Rconv conv_source conv 50 noisy=0

* place buffer
Xbuffer vin bus ibias conv vdd 0 input_buffer
XCw_bus bus 0 cparasitic c=20f

* hold strobe gates quietly, cells 0 to 3 tracking
Vtrack_n track_n 0 {boost}
Vtrack_p track_p 0 0
Vhold_n hold_n 0 0
Vhold_p hold_p 0 {vdd}
Rng0 track_n ng0 1k noisy=0
Rng1 track_n ng1 1k noisy=0
Rng2 track_n ng2 1k noisy=0
Rng3 track_n ng3 1k noisy=0
Rng4 hold_n ng4 1k noisy=0
Rng5 hold_n ng5 1k noisy=0
Rng6 hold_n ng6 1k noisy=0
Rng7 hold_n ng7 1k noisy=0
Rng8 hold_n ng8 1k noisy=0
Rng9 hold_n ng9 1k noisy=0
Rng10 hold_n ng10 1k noisy=0
Rng11 hold_n ng11 1k noisy=0
Rng12 hold_n ng12 1k noisy=0
Rng13 hold_n ng13 1k noisy=0
Rng14 hold_n ng14 1k noisy=0
Rng15 hold_n ng15 1k noisy=0
Rpg0 track_p pg0 1k noisy=0
Rpg1 track_p pg1 1k noisy=0
Rpg2 track_p pg2 1k noisy=0
Rpg3 track_p pg3 1k noisy=0
Rpg4 hold_p pg4 1k noisy=0
Rpg5 hold_p pg5 1k noisy=0
Rpg6 hold_p pg6 1k noisy=0
Rpg7 hold_p pg7 1k noisy=0
Rpg8 hold_p pg8 1k noisy=0
Rpg9 hold_p pg9 1k noisy=0
Rpg10 hold_p pg10 1k noisy=0
Rpg11 hold_p pg11 1k noisy=0
Rpg12 hold_p pg12 1k noisy=0
Rpg13 hold_p pg13 1k noisy=0
Rpg14 hold_p pg14 1k noisy=0
Rpg15 hold_p pg15 1k noisy=0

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

.param pin=0.90

.control
* Let a fallback transient operating point run 200 us, because the sink gate settles over about 4 us
optran 1 1 1 100n 200u 0
noise v(cell1) vpin dec 20 1e3 1e11 1

* sum contributions in quadrature
setplot noise2
let noise_mv = 1000 * onoise_total
* The array is simulated from its extraction, whose devices are renumbered, so the switches'
* share is left in noise_rest_mv with the kT/C of the cells.
let power_follower = 0
let power_follower = power_follower + onoise_total_n.xbuffer.xmfollower.nsg13_lv_nmos_idid^2
let power_follower = power_follower + onoise_total_n.xbuffer.xmfollower.nsg13_lv_nmos_flicker^2
let noise_follower_mv = 1000 * sqrt(power_follower)
let power_sink = 0
let power_sink = power_sink + onoise_total_n.xbuffer.xmsink.nsg13_lv_nmos_idid^2
let power_sink = power_sink + onoise_total_n.xbuffer.xmsink.nsg13_lv_nmos_flicker^2
let power_sink = power_sink + onoise_total_n.xbuffer.xmsink_switch.nsg13_lv_nmos_idid^2
let power_sink = power_sink + onoise_total_n.xbuffer.xmsink_switch.nsg13_lv_nmos_flicker^2
let power_sink = power_sink + onoise_total_n.xbuffer.xmhold.nsg13_lv_nmos_idid^2
let power_sink = power_sink + onoise_total_n.xbuffer.xmhold.nsg13_lv_nmos_flicker^2
let noise_sink_mv = 1000 * sqrt(power_sink)
let power_bias = 0
let part = "onoise_total_n.xbuffer.xrfilter.nr1_body thermal noise"
let power_bias = power_bias + part^2
let part = "onoise_total_n.xbuffer.xrfilter.nr1_body 1/f noise"
let power_bias = power_bias + part^2
let part = "onoise_total_n.xbuffer.xrfilter.nr1_end 1 resistance thermal noise"
let power_bias = power_bias + part^2
let part = "onoise_total_n.xbuffer.xrfilter.nr1_end 2 resistance thermal noise"
let power_bias = power_bias + part^2
let power_bias = power_bias + onoise_total_n.xbuffer.xmdiode.nsg13_lv_nmos_idid^2
let power_bias = power_bias + onoise_total_n.xbuffer.xmdiode.nsg13_lv_nmos_flicker^2
let power_bias = power_bias + onoise_total_n.xbuffer.xmdiode_switch.nsg13_lv_nmos_idid^2
let power_bias = power_bias + onoise_total_n.xbuffer.xmdiode_switch.nsg13_lv_nmos_flicker^2
let power_bias = power_bias + onoise_total_r.xbuffer.xcfilter.r1_thermal^2
let power_bias = power_bias + onoise_total_n.xbuffer.xmgate_cap.nsg13_lv_nmos_igig^2
let power_bias = power_bias + onoise_total_n.xbuffer.xmgate_cap.nsg13_lv_nmos_igs^2
let power_bias = power_bias + onoise_total_n.xbuffer.xmgate_cap.nsg13_lv_nmos_igd^2
let noise_bias_mv = 1000 * sqrt(power_bias)
let power_bias_gen = 0
let power_bias_gen = power_bias_gen + onoise_total_n.xbias.xmreference.nsg13_lv_nmos_idid^2
let power_bias_gen = power_bias_gen + onoise_total_n.xbias.xmreference.nsg13_lv_nmos_flicker^2
let power_bias_gen = power_bias_gen + onoise_total_n.xbias.xmbuffersink.nsg13_lv_nmos_idid^2
let power_bias_gen = power_bias_gen + onoise_total_n.xbias.xmbuffersink.nsg13_lv_nmos_flicker^2
let power_bias_gen = power_bias_gen + onoise_total_n.xbias.xmbufferdiode.nsg13_lv_pmos_idid^2
let power_bias_gen = power_bias_gen + onoise_total_n.xbias.xmbufferdiode.nsg13_lv_pmos_flicker^2
let power_bias_gen = power_bias_gen + onoise_total_n.xbias.xmbufferout.nsg13_lv_pmos_idid^2
let power_bias_gen = power_bias_gen + onoise_total_n.xbias.xmbufferout.nsg13_lv_pmos_flicker^2
let noise_bias_gen_mv = 1000 * sqrt(power_bias_gen)
let noise_rest_mv = 1000 * sqrt(abs(onoise_total^2 - power_follower - power_sink - power_bias - power_bias_gen))
print noise_mv noise_follower_mv noise_sink_mv noise_bias_mv noise_bias_gen_mv noise_rest_mv
.endc

.end
