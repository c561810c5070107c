ramp buffer
.subckt ramp_buffer in out icmp en vdd vss

* buffer enable
XMenablebarp enable_n en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
XMenablebarn enable_n en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenablep enable enable_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenablen enable enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate the bias
XMbiaspassn icmp enable bias vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no DC current
XMbiaspassp icmp enable_n bias vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbiasoff bias enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds tail and load off while idle

* input pair
* XMplus is a quarter of XMminus, so out settles about 50 mV above in. The output stage
* cannot pull out below about 25 mV, and a ramp that started under that floor reached the
* comparators late by an amount that followed their load.
XMtail common bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 5 uA, half the bias_gen diode, same finger as the comparator tail
XMplus first in common common sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; one finger, weak inversion, a few fF on the ramp capacitor
XMminus second out common common sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; four fingers of XMplus, low Vsg keeps the tail saturated at the top

* mirror load
XMdiode second second vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; weak inversion, low Vgs leaves the pair its Vsd at the span bottom
XMmirror first second vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMfirstoff first enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the output stage off while idle

* kick the output stage on
* The rising enable lifts first by about 0.3 V, close to its working level. Without the kick, out
* rose to 0.3 V while the first stage charged the Miller capacitor, and cells below that flipped.
XCkick enable first cap_cmim w=11u l=11u  ; 0.18 pF, sized in the enable transient

* output stage
XMgain out first vss vss sg13_lv_nmos w=64u l=1u ng=16 as=21.76p ad=21.76p ps=128.68u pd=128.68u  ; sixteen mirror devices at 40 uA, so first sits at the diode voltage
XMload out bias vdd vdd sg13_lv_pmos w=160u l=1u ng=32 as=54.4p ad=54.4p ps=320.68u pd=320.68u  ; 40 uA, four bias_gen diodes
XMoutoff out enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the comparator ramp inputs at ground while idle

* compensate
XRzero first zero vss rppd w=0.5u l=5u b=0  ; about 2.6 kohm, above 1/gm of XMgain, so the zero lies in the left half plane
XCmiller zero out cap_cmim w=16u l=16u  ; 0.38 pF sets the loop's unity gain near 20 MHz, well below the output pole

.ends ramp_buffer
