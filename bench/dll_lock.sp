* delay-locked line from reset
.option method=gear reltol=1e-3
.include $ROOT/spice/dll.sp

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* drive reference clock
Vref ref 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rref ref refin 50
XMip1 refb refin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMin1 refb refin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMip2 clk refb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMin2 clk refb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset, then run free
Vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
Vhold hold 0 0
.ic v(vctl)={vdd}

Xdll clk rst hold tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctl vdd vss dll

* load every tap like three strobe gates
XCt0 tap0 vss cparasitic c=12f
XCt1 tap1 vss cparasitic c=12f
XCt2 tap2 vss cparasitic c=12f
XCt3 tap3 vss cparasitic c=12f
XCt4 tap4 vss cparasitic c=12f
XCt5 tap5 vss cparasitic c=12f
XCt6 tap6 vss cparasitic c=12f
XCt7 tap7 vss cparasitic c=12f
XCt8 tap8 vss cparasitic c=12f
XCt9 tap9 vss cparasitic c=12f
XCt10 tap10 vss cparasitic c=12f
XCt11 tap11 vss cparasitic c=12f
XCt12 tap12 vss cparasitic c=12f
XCt13 tap13 vss cparasitic c=12f
XCt14 tap14 vss cparasitic c=12f
XCt15 tap15 vss cparasitic c=12f
XCt16 tap16 vss cparasitic c=12f

.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(vctl) v(vdd) i(Vdd)

.control
tran 20p 330n
rusage totcputime

* report supply power over the last 20 cycles
meas tran supply_current avg i(Vdd) from=250n to=330n
let power_mw = -supply_current*v(vdd)[0]*1e3
print power_mw
wrdata dll_taps.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(vctl)
shell python3 $ROOT/scripts/dll_measure.py dll_taps.txt --reset-time 10.05e-9
.endc
.end
