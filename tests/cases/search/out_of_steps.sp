* convex push-out cut after two steps
.param offset=3e-9
bc c 0 v={offset > 1e-10 ? 3e-10 + 2.25e-21 / (offset - 1e-10) : 1}
rcurve c 0 1k
.option noinit
.control
set num_threads=1
set norefvalue
setplot const
let guess = 2e-10
* point s0
let reference = 3e-10
let step = 2.56e-10
let low = guess - step / 2
let high = guess + step / 2
if low lt -3e-9
  let low = -3e-9
end
if high le low
  let high = low + step
end

* prove the bracket: high must meet the definition and low must not; where
* high fails, low is not tried and the bracket moves up
let high_known = 0
let low_known = 0
let shifts = 0
let proved = 0
let trials = 0
while (proved eq 0) and (shifts lt 10)
  if high_known eq 0
    alterparam offset = $&high
    reset
    tran 1e-10 1n 0 1e-10
  let trial = 1
  meas tran trial find v(c) at=0.5n
  let held = 1
  let pass = (trial lt 1.05e0*reference) and (held eq 1)
  let lost = (trial eq 1) or (held eq 0)
  let excess = (trial - reference) / (5e-2*reference)
  if excess lt 1e-3
    let excess = 1e-3
    let lost = 1
  end
  let margin = ln(excess)
    setplot const
    let high_pass = tran1.pass
    let high_margin = tran1.margin
    let high_lost = tran1.lost
    destroy all
    let high_known = 1
    let trials = trials + 1
  end
  if high_pass eq 0
    let low = high
    let low_margin = high_margin
    let low_lost = high_lost
    let low_known = 1
    let low_pass = 0
    let high = high + step
    let high_known = 0
    let step = 2 * step
    let shifts = shifts + 1
  else
    if low_known eq 0
      alterparam offset = $&low
      reset
      tran 1e-10 1n 0 1e-10
  let trial = 1
  meas tran trial find v(c) at=0.5n
  let held = 1
  let pass = (trial lt 1.05e0*reference) and (held eq 1)
  let lost = (trial eq 1) or (held eq 0)
  let excess = (trial - reference) / (5e-2*reference)
  if excess lt 1e-3
    let excess = 1e-3
    let lost = 1
  end
  let margin = ln(excess)
      setplot const
      let low_pass = tran1.pass
      let low_margin = tran1.margin
      let low_lost = tran1.lost
      destroy all
      let low_known = 1
      let trials = trials + 1
    end
    if low_pass eq 0
      let proved = 1
    else
      let high = low
      let high_margin = low_margin
      let high_lost = low_lost
      let low = low - step
      if low lt -3e-9
        let low = -3e-9
      end
      let low_known = 0
      let step = 2 * step
      let shifts = shifts + 1
    end
  end
end
echo "s0_proved = $&proved"

* a centre whose first bracket holds is accepted without closing it
let accepted = 0
if (0 eq 1) and (proved eq 1) and (shifts eq 0)
  let accepted = 1
end
echo "s0_accepted = $&accepted"

* close the bracket by secant steps on the margin, halving the margin of an
* end that survives twice (Illinois), and by halving where a margin is lost;
* an estimate within two resolutions of an end is tried one resolution from
* that end, so the last trial proves the side that has not moved
let steps = 0
let side = 0
let fh = high_margin
let fl = low_margin
while (proved eq 1) and (accepted eq 0) and (high - low gt 2.5025e-13) and (steps lt 2)
  let next = (low + high) / 2
  if (high_lost eq 0) and (low_lost eq 0) and (fh lt 0) and (fl gt 0)
    let next = high - fh * (high - low) / (fh - fl)
  end
  if high - next lt 2 * 2.5e-13
    let next = high - 2.5e-13
  else
    if next - low lt 2 * 2.5e-13
      let next = low + 2.5e-13
    end
  end
  alterparam offset = $&next
  reset
  tran 1e-10 1n 0 1e-10
  let trial = 1
  meas tran trial find v(c) at=0.5n
  let held = 1
  let pass = (trial lt 1.05e0*reference) and (held eq 1)
  let lost = (trial eq 1) or (held eq 0)
  let excess = (trial - reference) / (5e-2*reference)
  if excess lt 1e-3
    let excess = 1e-3
    let lost = 1
  end
  let margin = ln(excess)
  setplot const
  if tran1.pass eq 1
    if side eq 1
      let fl = fl / 2
    end
    let high = next
    let fh = tran1.margin
    let high_lost = tran1.lost
    let side = 1
  else
    if side eq -1
      let fh = fh / 2
    end
    let low = next
    let fl = tran1.margin
    let low_lost = tran1.lost
    let side = -1
  end
  destroy all
  let steps = steps + 1
  let trials = trials + 1
end
echo "s0_limit = $&high"
let width = high - low
echo "s0_width = $&width"
echo "s0_trials = $&trials"
if (proved eq 1) and (accepted eq 0)
  let guess = high
end

.endc
.end
