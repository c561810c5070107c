charge pump hold leakage

* The lock level follows the corner's supply: 0.74 V at slow, 0.63 V at tt, 0.57 V at fast.
.option method=gear reltol=1e-4
.param vlock={vdd < 1.14 ? 0.74 : (vdd > 1.26 ? 0.57 : 0.63)}

Vsupply vdd 0 {vdd}

* pump four cycles at zero phase error, then gate the clock low at 23 ns
Vclock clock 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0
+ 9n 0 9.05n {vdd} 11n {vdd} 11.05n 0 13n 0 13.05n {vdd} 15n {vdd} 15.05n 0
+ 17n 0 17.05n {vdd} 19n {vdd} 19.05n 0 21n 0 21.05n {vdd} 23n {vdd} 23.05n 0)
XMr1n ref_b clock 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr1p ref_b clock vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMr2n ref ref_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr2p ref ref_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf1n fb_b clock 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1p fb_b clock vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf2n fb fb_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2p fb fb_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCref ref 0 cparasitic c=25f
XCfb fb 0 cparasitic c=25f

* hold detector in reset before 2 ns and from 23.5 ns
Vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 23.5n 0 23.55n {vdd})
Vreset rst 0 0

* trim at mid-code
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Xdetector ref fb hold trim0 trim1 trim2 trim3 trim4 trim5 up upb dn dnb vdd 0 phase_detector
XCup up 0 cparasitic c=5f
XCupb upb 0 cparasitic c=5f
XCdn dn 0 cparasitic c=5f
XCdnb dnb 0 cparasitic c=5f
Xpump up upb dn dnb rst hold vctl vdd 0 charge_pump
XCwire vctl 0 cparasitic c=40f  ; control line as in the line

* load vctl with the line, its input low
Vtap0 tap0 0 0
Xstage1 tap0 tap1 vctl vdd 0 delay_stage
Xstage2 tap1 tap2 vctl vdd 0 delay_stage
Xstage3 tap2 tap3 vctl vdd 0 delay_stage
Xstage4 tap3 tap4 vctl vdd 0 delay_stage
Xstage5 tap4 tap5 vctl vdd 0 delay_stage
Xstage6 tap5 tap6 vctl vdd 0 delay_stage
Xstage7 tap6 tap7 vctl vdd 0 delay_stage
Xstage8 tap7 tap8 vctl vdd 0 delay_stage
Xstage9 tap8 tap9 vctl vdd 0 delay_stage
Xstage10 tap9 tap10 vctl vdd 0 delay_stage
Xstage11 tap10 tap11 vctl vdd 0 delay_stage
Xstage12 tap11 tap12 vctl vdd 0 delay_stage
Xstage13 tap12 tap13 vctl vdd 0 delay_stage
Xstage14 tap13 tap14 vctl vdd 0 delay_stage
Xstage15 tap14 tap15 vctl vdd 0 delay_stage
Xstage16 tap15 tap16 vctl vdd 0 delay_stage

.ic v(vctl)={vlock}

* PSP gives each terminal's current as ide and ige, into the terminal for NMOS and out of it for PMOS.
.save v(vctl) v(upb) v(dn) @n.xpump.xmreset.nsg13_lv_pmos[ide] @n.xpump.xmupsource.nsg13_lv_pmos[ide]
+ @n.xpump.xmdnsource.nsg13_lv_nmos[ide] @n.xpump.xmreplica.nsg13_lv_nmos[ige] @c.xpump.xcloop.c1[i]
+ @n.xstage1.xms1.nsg13_lv_nmos[ige] @n.xstage1.xms2.nsg13_lv_nmos[ige]
.control
set wr_singlescale
tran 2n 8.2255u
rusage time

* hold from 2 ns after the gate, as the line bench does
let t_start = 25.5n
let t_end = 8.2255u
meas tran vctl_start find v(vctl) at=$&t_start
meas tran vctl_end find v(vctl) at=$&t_end
let change_mv = (vctl_end - vctl_start) * 1000
let delay_ps = change_mv * 13
echo "hold_change_mv = $&change_mv"
echo "hold_delay_ps = $&delay_ps"
echo "vctl_start_v = $&vctl_start"

* split currents into vctl, averaged over the hold
let i_reset = @n.xpump.xmreset.nsg13_lv_pmos[ide]
let i_up = @n.xpump.xmupsource.nsg13_lv_pmos[ide]
let i_down = -@n.xpump.xmdnsource.nsg13_lv_nmos[ide]
* scale the first stage, since every stage holds the same state
let i_gates = -@n.xpump.xmreplica.nsg13_lv_nmos[ige] - 16 * (@n.xstage1.xms1.nsg13_lv_nmos[ige] + @n.xstage1.xms2.nsg13_lv_nmos[ige])
let i_cap = @c.xpump.xcloop.c1[i]
meas tran reset_avg avg i_reset from=$&t_start to=$&t_end
meas tran up_avg avg i_up from=$&t_start to=$&t_end
meas tran down_avg avg i_down from=$&t_start to=$&t_end
meas tran gates_avg avg i_gates from=$&t_start to=$&t_end
meas tran cap_avg avg i_cap from=$&t_start to=$&t_end
meas tran reset_end find i_reset at=$&t_end
meas tran up_end find i_up at=$&t_end
meas tran down_end find i_down at=$&t_end
let reset_na = reset_avg * 1e9
let up_na = up_avg * 1e9
let down_na = down_avg * 1e9
let gates_na = gates_avg * 1e9
let cap_na = cap_avg * 1e9
let net_na = reset_na + up_na + down_na + gates_na
echo "i_reset_na = $&reset_na"
echo "i_up_na = $&up_na"
echo "i_down_na = $&down_na"
echo "i_gates_na = $&gates_na"
echo "i_net_na = $&net_na"
echo "i_cap_na = $&cap_na"
let reset_end_na = reset_end * 1e9
let up_end_na = up_end * 1e9
let down_end_na = down_end * 1e9
echo "i_reset_end_na = $&reset_end_na"
echo "i_up_end_na = $&up_end_na"
echo "i_down_end_na = $&down_end_na"
wrdata pump_hold v(vctl) i_reset i_up i_down i_cap
.endc
.end
