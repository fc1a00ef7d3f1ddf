* reference {{point}}: the relaxed run
{{alter}}alterparam offset = {{relaxed}}
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{reference}}
setplot const
let reference = tran1.reference
destroy all
echo "{{point}}_reference = $&reference"
