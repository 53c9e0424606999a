tnr_divider trim steps over all 32 codes

vsupply supply 0 1.8
rsupply supply vout 10
vreference reference 0 {vref}

xdivider vout fb 0 trim0 trim1 trim2 trim3 trim4 tap tnr_divider

* gate loads of both ota inputs
cgate fb 0 0.3p

vtrim0 drive0 0 0
vtrim1 drive1 0 0
vtrim2 drive2 0 0
vtrim3 drive3 0 0
vtrim4 drive4 0 0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k

.control
let high = 1.8
let output = vector(32)
let failures = 0
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  let l0 = high*b0
  let l1 = high*b1
  let l2 = high*b2
  let l3 = high*b3
  let l4 = high*b4
  alter vtrim0 dc = $&l0
  alter vtrim1 dc = $&l1
  alter vtrim2 dc = $&l2
  alter vtrim3 dc = $&l3
  alter vtrim4 dc = $&l4

  * hold vout where the loop would put it, so each switch sees its own gate drive
  let level = 1.8
  let pass = 0
  while pass < 2
    alter vsupply dc = $&level
    op
    let trimmed = abs(v(trim0)-l0) + abs(v(trim1)-l1) + abs(v(trim2)-l2) + abs(v(trim3)-l3) + abs(v(trim4)-l4)
    let held = abs(v(vout)-level)
    let ratio = v(fb)/v(vout)
    if trimmed > 1e-3 | held > 1e-3 | ratio < 0.6 | ratio > 0.72
      echo "error: code $&code pass $&pass gave an implausible operating point"
      let failures = failures + 1
    end
    let level = v(vout)*v(reference)/v(fb)
    let pass = pass + 1
  end
  let output[$&code] = level
  let code = code + 1
end

let step = output[1] - output[0]
let step_error_mv = abs(step - 3.75e-3)*1e3
let code = 1
while code < 31
  let step = output[code+1] - output[code]
  let error = abs(step - 3.75e-3)*1e3
  if error > step_error_mv
    let step_error_mv = error
  end
  let code = code + 1
end
let range_low_mv = (output[0] - 1.8)*1e3
let range_high_mv = (output[31] - 1.8)*1e3
let code16_mv = (output[16] - 1.8)*1e3
let divider_current_ua = -i(vsupply)*1e6

print output
if failures > 0
  echo "error: $&failures operating points failed their checks"
  quit 1
end
print step_error_mv
print range_low_mv
print range_high_mv
print code16_mv
print divider_current_ua
.endc
.end
