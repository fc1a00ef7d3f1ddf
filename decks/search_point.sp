* point {{point}}: reference run with the offset relaxed
{{alter}}alterparam offset = {{relaxed}}
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{reference}}
setplot const
let reference = tran1.reference
destroy all
echo "{{point}}_reference = $&reference"

* bracket around the neighbour's limit, proved by a passing and a failing run
let step = {{step}}
let high = guess + step / 2
let low = guess - step / 2
if low lt {{floor}}
  let low = {{floor}}
  let high = low + step
end
let shifts = 0
let proved = 0
while (proved eq 0) and (shifts lt {{shifts}})
  alterparam offset = $&high
  reset
  tran {{tstep}} {{tstop}} 0 {{tmax}}
{{trial}}
  setplot const
  let high_passes = tran1.pass
  destroy all
  alterparam offset = $&low
  reset
  tran {{tstep}} {{tstop}} 0 {{tmax}}
{{trial}}
  setplot const
  let low_passes = tran1.pass
  destroy all
  if (high_passes eq 1) and (low_passes eq 0)
    let proved = 1
  else
    if high_passes eq 0
      let low = high
      let high = high + step
    else
      let high = low
      let low = low - step
      if low lt {{floor}}
        let low = {{floor}}
      end
    end
    let step = 2 * step
  end
  let shifts = shifts + 1
end
echo "{{point}}_proved = $&proved"

* close the bracket
let halvings = 0
while (proved eq 1) and (high - low gt {{resolution}}) and (halvings lt {{halvings}})
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran {{tstep}} {{tstop}} 0 {{tmax}}
{{trial}}
  setplot const
  if tran1.pass eq 1
    let high = middle
  else
    let low = middle
  end
  destroy all
  let halvings = halvings + 1
end
echo "{{point}}_limit = $&high"
let width = high - low
echo "{{point}}_width = $&width"
if proved eq 1
  let guess = high
end
