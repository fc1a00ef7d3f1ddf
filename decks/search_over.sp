* point {{point}}: one trial at {{at}}, the greatest limit of the starts
* searched before; where this start meets the definition there, it demands
* no more and the point is accepted, else it is searched upward from there
{{alter}}{{reference}}
alterparam offset = {{at}}
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{trial}}
setplot const
let over_pass = tran1.pass
destroy all
if over_pass eq 1
  echo "{{point}}_proved = 1"
  echo "{{point}}_accepted = 1"
  echo "{{point}}_limit = {{at}}"
  echo "{{point}}_width = 0"
  echo "{{point}}_trials = 1"
else
{{search}}
end
