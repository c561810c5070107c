* delay line range
.option method=gear reltol=1e-3
.param vset=0.6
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

* force control voltage with the detector held
Vset setpoint 0 {min(vset, vdd)}
Rset setpoint vctl 200
Vhold hold 0 {vdd}
Vrst rst 0 0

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

.save v(tap0) v(tap16) v(vdd) v(vctl)

.control
let levels = vector(9)
let delays = vector(9)
let index = 0

* step the control voltage from maximum to minimum delay
foreach level 0 0.5 0.6 0.65 0.7 0.75 0.8 0.9 1.4
  alterparam vset = $level
  reset
  tran 20p 24n
  let half = v(vdd)[0]/2
  let levels[index] = v(vctl)[length(v(vctl))-1]
  meas tran linedelay trig v(tap0) val=$&half rise=2 targ v(tap16) val=$&half rise=2
  let delays[index] = linedelay
  echo "step $level V: $&linedelay s"
  let index = index + 1
end

* report range and lock point
let delay_max_ns = delays[0]*1e9
let delay_min_ns = delays[8]*1e9
print delay_min_ns delay_max_ns
let vctl_lock_v = -1
let gain_ns_per_v = 0
let index = 1
while index < 9
  if delays[index] < 4e-9
    if delays[index-1] >= 4e-9
      let vctl_lock_v = levels[index-1] + (levels[index]-levels[index-1])*(delays[index-1]-4e-9)/(delays[index-1]-delays[index])
      let gain_ns_per_v = (delays[index]-delays[index-1])/(levels[index]-levels[index-1])*1e9
    end
  end
  let index = index + 1
end
print vctl_lock_v gain_ns_per_v
rusage totcputime
.endc
.end
