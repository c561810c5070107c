* line_arbiter null against input skew at the taps

.param vc=0.65 skew=0 drift=0 period=4n

Vsupply vdd 0 {vdd}
Vctl vctl 0 {vc}

* reference chain
* The clock starts high, so both taps start low and the first edges are rising ones.
Vref_clock ref_clock 0 pulse({vdd} 0 1n 50p 50p {period/2-50p} {period})
XMref_drive_n ref_drive ref_clock 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref_drive_p ref_drive ref_clock vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xref_stage1 ref_drive ref_mid vctl vdd 0 delay_stage
Xref_stage2 ref_mid ref vctl vdd 0 delay_stage
XCref ref 0 cparasitic c=20f

* feedback chain
* Its period is longer by drift, so each cycle carries the skew of the last one plus drift.
Vfb_clock fb_clock 0 pulse({vdd} 0 {1n+skew} 50p 50p {period/2-50p} {period+drift})
XMfb_drive_n fb_drive fb_clock 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfb_drive_p fb_drive fb_clock vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xfb_stage1 fb_drive fb_mid vctl vdd 0 delay_stage
Xfb_stage2 fb_mid fb vctl vdd 0 delay_stage
XCfb fb 0 cparasitic c=20f

* tap buffers, as in the line, each also loaded by a detector input and its wire
Xref_buffer ref ref_cmp vdd 0 tap_buffer
Xfb_buffer fb fb_cmp vdd 0 tap_buffer
XCref_cmp ref_cmp 0 cparasitic c=17f
XCfb_cmp fb_cmp 0 cparasitic c=17f

* arbiter, late into wire and bridge
Xarbiter ref_cmp fb_cmp late vdd 0 line_arbiter
XClate late 0 cparasitic c=10f

* Start both latches on an early decision, because the operating point leaves them balanced.
.ic v(xarbiter.hold)=0 v(xarbiter.hold_n)={vdd} v(xarbiter.out_q)=0 v(xarbiter.out_q_n)={vdd}

.save v(vdd) v(ref) v(fb) v(ref_mid) v(late) v(xarbiter.ref_grant) v(xarbiter.fb_grant)

.control
set wr_singlescale
let steps = 50
let step = 0.5e-12
let span = 12.25e-12
let period = 4e-9

* find the lock control voltage, one stage of 250 ps
echo "arbiter: searching the control voltage for 250 ps a stage"
let low = 0.45
let high = 1.0
let round = 0
while round lt 8
  let middle = (low + high) / 2
  alterparam vc = $&middle
  alterparam skew = 0
  alterparam drift = 0
  reset
  tran 10p 2.4n
  let half = v(vdd)[0] / 2
  meas tran t_mid when v(ref_mid)=$&half rise=1
  meas tran t_tap when v(ref)=$&half rise=1
  let stage = t_tap - t_mid
  if stage gt 250e-12
    let low = middle
  else
    let high = middle
  end
  let round = round + 1
end
let middle = (low + high) / 2
alterparam vc = $&middle
reset
tran 10p 2.4n
let half = v(vdd)[0] / 2
let v10 = 0.1 * v(vdd)[0]
let v90 = 0.9 * v(vdd)[0]
meas tran t_mid when v(ref_mid)=$&half rise=1
meas tran t_ref when v(ref)=$&half rise=1
meas tran t_fb when v(fb)=$&half rise=1
meas tran t_10 when v(ref)=$&v10 rise=1
meas tran t_90 when v(ref)=$&v90 rise=1
let stage_ps = (t_ref - t_mid) * 1e12
let tap_rise_ps = (t_90 - t_10) * 1e12
let chain_offset = t_fb - t_ref
echo "vctl = $&middle"
echo "stage_ps = $&stage_ps"
echo "tap_rise_ps = $&tap_rise_ps"
set vctl_found = "$&middle"
set chain_offset = "$&chain_offset"

* sweep the skew up, then down
* The source skew is offset by the chains' own skew, so the taps carry -12.25 to +12.25 ps.
foreach direction 1 -1
  let start = -($direction) * span - ($chain_offset)
  let drift = $direction * step
  alterparam vc = $vctl_found
  alterparam skew = $&start
  alterparam drift = $&drift
  reset
  let stop = 1e-9 + steps * period + 1e-9
  echo "arbiter: sweep $direction, $&steps cycles"
  tran 10p $&stop
  let half = v(vdd)[0] / 2
  let v10 = 0.1 * v(vdd)[0]
  let v90 = 0.9 * v(vdd)[0]
  let grant = (v(xarbiter.ref_grant) + v(xarbiter.fb_grant) + abs(v(xarbiter.ref_grant) - v(xarbiter.fb_grant))) / 2
  let skews = vector(steps) * 0
  let laters = vector(steps) * 0
  let decisions = vector(steps) * 0
  let unsettled = 0
  let k = 1
  while k le steps
    meas tran t_ref when v(ref)=$&half rise=$&k
    meas tran t_fb when v(fb)=$&half rise=$&k
    let next = k + 1
    meas tran t_next when v(ref)=$&half rise=$&next
    let t_first = t_next - 0.6e-9
    let t_last = t_next - 0.3e-9
    meas tran late_first find v(late) at=$&t_first
    meas tran late_last find v(late) at=$&t_last
    let skews[k - 1] = t_fb - t_ref
    let laters[k - 1] = (t_fb + t_ref + abs(t_fb - t_ref)) / 2
    let decisions[k - 1] = late_last gt half
    * check late where the logic samples it, 0.3 to 0.6 ns before tap0 rises
    if (late_first gt v10) & (late_first lt v90)
      let unsettled = unsettled + 1
    end
    if (late_last gt v10) & (late_last lt v90)
      let unsettled = unsettled + 1
    end
    if (late_first gt half) ne (late_last gt half)
      let unsettled = unsettled + 1
    end
    let k = k + 1
  end

  * count the decisions that differ from the early side
  let changes = 0
  let count = 0
  let k = 0
  while k lt steps
    if k gt 0
      if decisions[k] ne decisions[k - 1]
        let changes = changes + 1
      end
    end
    if $direction gt 0
      let count = count + (decisions[k] lt 0.5)
    else
      let count = count + (decisions[k] gt 0.5)
    end
    let k = k + 1
  end
  if (count lt 1) | (count gt steps - 1)
    echo "Error: late does not flip in sweep $direction"
  end
  let flip = count
  let before = flip - 1
  let null = (skews[before] + skews[flip]) / 2 * 1e12

  * time late to its final level from the later input, at the flip
  let t_later = laters[flip]
  if $direction gt 0
    meas tran t_settle when v(late)=$&v90 rise=1 td=$&t_later
    let early_end = decisions[0]
    let late_end = decisions[steps - 1]
  else
    meas tran t_settle when v(late)=$&v10 fall=1 td=$&t_later
    let early_end = decisions[steps - 1]
    let late_end = decisions[0]
  end
  let settle = (t_settle - t_later) * 1e12

  * time the grant from the later input, two steps either side of the flip
  let decide = 0
  let k = flip - 2
  while k le flip + 1
    let t_later = laters[k]
    meas tran t_grant when grant=$&half rise=1 td=$&t_later
    let elapsed = (t_grant - t_later) * 1e12
    if elapsed gt decide
      let decide = elapsed
    end
    let k = k + 1
  end
  echo "sweep $direction: null $&null ps, $&changes changes, $&unsettled unsettled samples"
  if $direction gt 0
    set null_up = "$&null"
    set settle_up = "$&settle"
    set decide_up = "$&decide"
    set changes_up = "$&changes"
    set unsettled_up = "$&unsettled"
    set early_up = "$&early_end"
    set late_up = "$&late_end"
  else
    set null_down = "$&null"
    set settle_down = "$&settle"
    set decide_down = "$&decide"
    set changes_down = "$&changes"
    set unsettled_down = "$&unsettled"
    set early_down = "$&early_end"
    set late_down = "$&late_end"
  end
end

* print the figures
let null_ps = ($null_up + $null_down) / 2
let null_up_ps = $null_up
let null_down_ps = $null_down
let late_early = ($early_up + $early_down) / 2
let late_late = ($late_up + $late_down) / 2
let settle_ps = ($settle_up + $settle_down + abs($settle_up - $settle_down)) / 2
let decide_ps = ($decide_up + $decide_down + abs($decide_up - $decide_down)) / 2
let changes = $changes_up + $changes_down
let unsettled = $unsettled_up + $unsettled_down
if (late_early ne 0) | (late_late ne 1)
  echo "Error: late is not 0 at the earliest skew and 1 at the latest"
end
echo "null_ps = $&null_ps"
echo "null_up_ps = $&null_up_ps"
echo "null_down_ps = $&null_down_ps"
echo "late_early = $&late_early"
echo "late_late = $&late_late"
echo "settle_ps = $&settle_ps"
echo "decide_ps = $&decide_ps"
echo "changes = $&changes"
echo "unsettled = $&unsettled"
rusage
.endc
.end
