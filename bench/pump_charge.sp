charge pump net charge per cycle at zero phase error

* vctl is held by a source, whose current is the pump's output
.option method=gear reltol=1e-4 rshunt=1e12
.param vc=0.7

Vsupply vdd 0 {vdd}

* one clock into both detector inputs through equal drivers
Vclock clock 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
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

* detector leaves hold at 2 ns, so the compared edges start at 9 ns
Vhold hold 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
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
Vctl vctl 0 {vc}

.save v(vdd) i(vctl) v(up) v(upb) v(dn) v(dnb) v(ref)
.control
set wr_singlescale
foreach level 0.5 0.6 0.7 0.8 0.9
  alterparam vc=$level
  reset
  tran 2p 25n
  let half = vdd[0] / 2
  * cycle 6: reference edge near 21 ns; the window opens 0.5 ns early
  meas tran t_up_off when v(upb)=$&half rise=1 td=20.5n
  meas tran t_dn_off when v(dnb)=$&half rise=1 td=20.5n
  meas tran t_up_on when v(upb)=$&half fall=1 td=20.5n
  meas tran t_dn_on when v(dnb)=$&half fall=1 td=20.5n
  * the later switch to open ends the overlap
  let t_open = (t_up_off + t_dn_off) / 2 + abs(t_up_off - t_dn_off) / 2
  meas tran q_overlap integ i(vctl) from=20.5n to=$&t_open
  meas tran q_after integ i(vctl) from=$&t_open to=24.5n
  let tag = $level * 10
  let overlap_fc = q_overlap * 1e15
  let after_fc = q_after * 1e15
  let net_fc = overlap_fc + after_fc
  let up_ps = (t_up_off - t_up_on) * 1e12
  let dn_ps = (t_dn_off - t_dn_on) * 1e12
  echo "q_overlap_fc_$&tag = $&overlap_fc"
  echo "q_after_fc_$&tag = $&after_fc"
  echo "q_net_fc_$&tag = $&net_fc"
  echo "up_pulse_ps_$&tag = $&up_ps"
  echo "dn_pulse_ps_$&tag = $&dn_ps"
  wrdata pump_charge_$&tag i(vctl) v(upb) v(dnb)
end
.endc
.end
