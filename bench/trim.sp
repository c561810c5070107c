phase detector reference trim against code

* The lock level follows the corner's supply: 0.74 V at slow, 0.63 V at tt, 0.57 V at fast.
* rshunt lets the operating point converge at -40 C, where the default solver stalls on this deck.
.option method=gear reltol=1e-4 rshunt=1e12
.param vlock={vdd < 1.14 ? 0.74 : (vdd > 1.26 ? 0.57 : 0.63)}
.csparam supply={vdd}

Vsupply vdd 0 {vdd}
Vctl vctl 0 {vlock}

* one clock into a line stage for each input, through equal drivers
Vclock clock 0 pulse(0 {vdd} 0.2n 50p 50p 1.95n 4n)
XMr1n ref_b clock 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr1p ref_b clock vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMr2n ref_in ref_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr2p ref_in ref_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf1n fb_b clock 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1p fb_b clock vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf2n fb_in fb_b 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf2p fb_in fb_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xstageref ref_in ref vctl vdd 0 delay_stage
Xstagefb fb_in fb vctl vdd 0 delay_stage
XCref ref 0 cparasitic c=20f  ; tap wiring
XCfb fb 0 cparasitic c=20f

* release hold before the first edge, so the flops start cleared and the second edge is compared
Vhold hold 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)

* drive the trim lines from the loop below
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
Xdet ref fb hold trim0 trim1 trim2 trim3 trim4 trim5 up upb dn dnb vdd 0 phase_detector
XCup up 0 cparasitic c=5f
XCupb upb 0 cparasitic c=5f
XCdn dn 0 cparasitic c=5f
XCdnb dnb 0 cparasitic c=5f

.save v(ref) v(fb) v(xdet.refc) v(xdet.fbc)
.control
let relative = vector(64) * 0 + 1e6
echo "code relative_ps" > trim_codes.txt

* step the code, then time the second rising edge after a whole low phase
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = (rest - 2 * floor(rest / 2)) * supply
    let rest = floor(rest / 2)
    alter vtrim$bit dc = $&level
  end
  tran 5p 5.2n
  let half = supply / 2
  meas tran t_ref when v(ref)=$&half rise=1 td=4n
  meas tran t_refc when v(xdet.refc)=$&half rise=1 td=4n
  meas tran t_fb when v(fb)=$&half rise=1 td=4n
  meas tran t_fbc when v(xdet.fbc)=$&half rise=1 td=4n

  * keep the sentinel for a code whose edges fall outside the window, so every figure fails
  let window = 4n
  let measured = (t_ref gt window) * (t_fb gt window) * (t_refc gt t_ref) * (t_fbc gt t_fb)
  if measured
    let delay = ((t_refc - t_ref) - (t_fbc - t_fb)) * 1e12
    set value = "$&delay"
    echo "$code $value" >> trim_codes.txt
    setplot const
    let relative[$code] = $value
  else
    echo "Error: no edge measured at trim code $code"
  end
  destroy all
end

* sum up the 63 steps
let steps = relative[1,63] - relative[0,62]
let trim_low = relative[0]
let trim_high = relative[63]
let trim_mid = relative[32]
let step_mean = mean(steps)
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let range = trim_high - trim_low
echo "trim_low_ps = $&trim_low"
echo "trim_mid_ps = $&trim_mid"
echo "trim_high_ps = $&trim_high"
echo "trim_step_ps = $&step_mean"
echo "trim_step_max_ps = $&step_max"
echo "trim_step_min_ps = $&step_min"
echo "trim_range_ps = $&range"
.endc
.end
