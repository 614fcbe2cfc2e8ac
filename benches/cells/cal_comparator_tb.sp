cal_comparator: input-referred offset by bisection at VDD/2 and the peak taps, and the trim step at each

vdd vdd 0 {vdd}

* level (fraction of vdd), differential input and trim code, changed by alter between runs
vlevel level 0 0.5
vdiff diff 0 0
vtrim trim 0 16

* inputs through the source impedance and decoupling of a ref_divider tap
binp srcp 0 v=v(vdd)*v(level)+v(diff)/2
binn srcn 0 v=v(vdd)*v(level)-v(diff)/2
rinp srcp inp 13k
rinn srcn inn 13k
cinp inp 0 0.5p
cinn inn 0 0.5p

* one strobe at 0.2 ns, 20 ps edges through a 1k source
vclk clk_src 0 pulse(0 {vdd} 0.2n 20p 20p 1n 10n)
rclk clk_src clk 1k

* trim bits, taken half a code above so rounding never drops one
btrim0 t0 0 v=v(vdd)*(floor((v(trim)+0.5)/1)-2*floor((v(trim)+0.5)/2))
btrim1 t1 0 v=v(vdd)*(floor((v(trim)+0.5)/2)-2*floor((v(trim)+0.5)/4))
btrim2 t2 0 v=v(vdd)*(floor((v(trim)+0.5)/4)-2*floor((v(trim)+0.5)/8))
btrim3 t3 0 v=v(vdd)*(floor((v(trim)+0.5)/8)-2*floor((v(trim)+0.5)/16))
btrim4 t4 0 v=v(vdd)*(floor((v(trim)+0.5)/16)-2*floor((v(trim)+0.5)/32))

xdut vdd 0 inp inn clk t0 t1 t2 t3 t4 out cal_comparator

* first stage of the synchroniser as the load
Nload_up out_b out vdd vdd pmos_rvt l=20n nfin=2 asej={7.29e-16*2} adej={7.29e-16*2} psej={5.4e-8*2} pdej={5.4e-8*2}
Nload_down out_b out 0 0 nmos_rvt l=20n nfin=2 asej={7.29e-16*2} adej={7.29e-16*2} psej={5.4e-8*2} pdej={5.4e-8*2}
cw_out out 0 {cwire*wirescale*cscale}
cw_out_b out_b 0 {cwire*wirescale*cscale}

* Bisection on diff, 9 steps from -120 to +120.1 mV (0.47 mV), one strobe a step. No step lands on
* exactly zero, where the operating point fails on some circuits. The comparator
* decides 1 when diff + offset > 0, so the offset is minus the diff where the decision flips.
.control
let lo = 0
let hi = 0
let mid = 0
let n = 0
let decision = 0
let offset_16 = 0
let offset_12 = 0
let offset_20 = 0
let step = 0

* offset at trim 16 and the trim step from codes 12 and 20, at the three tap levels
foreach level 0.5 0.82 0.18
  alter vlevel dc = $level
  foreach trim 16 12 20
    alter vtrim dc = $trim
    let lo = -0.12
    let hi = 0.1201
    let n = 0
    while n < 9
      let mid = (lo + hi) / 2
      alter vdiff dc = $&mid
      tran 5p 1.1n
      let decision = v(out)[length(time) - 1] - v(vdd)[length(time) - 1] / 2
      if decision > 0
        let hi = mid
      else
        let lo = mid
      end
      destroy
      let n = n + 1
    end
    if $trim = 16
      let offset_16 = -500 * (lo + hi)
    end
    if $trim = 12
      let offset_12 = -500 * (lo + hi)
    end
    if $trim = 20
      let offset_20 = -500 * (lo + hi)
    end
  end
  let step = (offset_12 - offset_20) / 8

  * decision time at trim 16, 4 mV past the threshold either way, from the strobe edge to the latch outputs half a supply apart
  let decide = 0
  foreach sign 1 -1
    let mid = -offset_16 / 1000 + $sign * 0.004
    alter vdiff dc = $&mid
    tran 5p 1.1n
    let split = abs(v(xdut.op) - v(xdut.on))
    let half = v(vdd)[0] / 2
    meas tran t_win when split=$&half td=0.2n
    let t_ps = (t_win - 0.21e-9) * 1e12
    if t_ps > decide
      let decide = t_ps
    end
    destroy
  end
  if $level = 0.5
    echo "offset_mid_mv = $&offset_16"
    echo "trim_step_mid_mv = $&step"
    echo "decide_mid_ps = $&decide"
  end
  if $level = 0.82
    echo "offset_high_mv = $&offset_16"
    echo "trim_step_high_mv = $&step"
    echo "decide_high_ps = $&decide"
  end
  if $level = 0.18
    echo "offset_low_mv = $&offset_16"
    echo "trim_step_low_mv = $&step"
    echo "decide_low_ps = $&decide"
  end
end

* offset at the edges of the input range
alter vtrim dc = 16
foreach level 0.85 0.15
  alter vlevel dc = $level
  let lo = -0.12
  let hi = 0.1201
  let n = 0
  while n < 9
    let mid = (lo + hi) / 2
    alter vdiff dc = $&mid
    tran 5p 1.1n
    let decision = v(out)[length(time) - 1] - v(vdd)[length(time) - 1] / 2
    if decision > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy
    let n = n + 1
  end
  let offset_16 = -500 * (lo + hi)
  if $level = 0.85
    echo "offset_top_mv = $&offset_16"
  end
  if $level = 0.15
    echo "offset_bottom_mv = $&offset_16"
  end
end
.endc

.end
