NOVIF trim capacitor bank
.csparam supply = {vdd}

* Hold sum at vcm as an ideal virtual ground
vtop top 0 dc {vdd/2} ac 1
vsum sum 0 {vdd/2}
xtrim top sum 0 t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b novif_trim

* Drive the trim pins through 1 kOhm
vdrive5 drive5 0 0
vdrive4 drive4 0 0
vdrive3 drive3 0 0
vdrive2 drive2 0 0
vdrive1 drive1 0 0
vdrive0 drive0 0 0
rdrive5 drive5 t5 1k
rdrive4 drive4 t4 1k
rdrive3 drive3 t3 1k
rdrive2 drive2 t2 1k
rdrive1 drive1 t1 1k
rdrive0 drive0 t0 1k

* Drive the inverted pins that gate the off-plate ties
vdrive5b drive5b 0 {vdd}
vdrive4b drive4b 0 {vdd}
vdrive3b drive3b 0 {vdd}
vdrive2b drive2b 0 {vdd}
vdrive1b drive1b 0 {vdd}
vdrive0b drive0b 0 {vdd}
rdrive5b drive5b t5b 1k
rdrive4b drive4b t4b 1k
rdrive3b drive3b t3b 1k
rdrive2b drive2b t2b 1k
rdrive1b drive1b t1b 1k
rdrive0b drive0b t0b 1k

.control
let frequency0 = 5e6
let omega = 2*pi*frequency0
let current_re = 0*vector(64)
let current_im = 0*vector(64)
let failures = 0

* Sweep the 64 codes
* Every ac run opens a new plot, so results and the loop counter are written
* to the const plot explicitly.
let code = 0
while code < 64
  echo "bank: code $&code"
  alter vdrive5 dc = supply*(floor(code/32) % 2)
  alter vdrive5b dc = supply*(1 - (floor(code/32) % 2))
  alter vdrive4 dc = supply*(floor(code/16) % 2)
  alter vdrive4b dc = supply*(1 - (floor(code/16) % 2))
  alter vdrive3 dc = supply*(floor(code/8) % 2)
  alter vdrive3b dc = supply*(1 - (floor(code/8) % 2))
  alter vdrive2 dc = supply*(floor(code/4) % 2)
  alter vdrive2b dc = supply*(1 - (floor(code/4) % 2))
  alter vdrive1 dc = supply*(floor(code/2) % 2)
  alter vdrive1b dc = supply*(1 - (floor(code/2) % 2))
  alter vdrive0 dc = supply*(code % 2)
  alter vdrive0b dc = supply*(1 - (code % 2))
  set before = "$curplot"
  ac lin 1 $&frequency0 $&frequency0

  * Keep the point only if the analysis made a new plot
  strcmp same "$curplot" "$before"
  if $same = 0
    let const.failures = const.failures + 1
  else
    let const.current_re[const.code] = real(i(vsum))
    let const.current_im[const.code] = imag(i(vsum))
  end
  let const.code = const.code + 1
end
setplot const

* Extract capacitance per code
let cap = current_im/omega
let valid = 1
if failures > 0
  echo "bank: $&failures of 64 AC points failed, no figures"
  let valid = 0
else
  if vecmin(cap) <= 0
    echo "bank: non-positive capacitance, no figures"
    let valid = 0
  end
end

* Measure w0*Ron*C of each bit against code 0, the range bit at code 32
if valid = 1
  let ratios = vector(6)
  let phase_valid = 1
  let bit = 0
  while bit < 6
    let index = 2^bit
    let delta_re = current_re[index] - current_re[0]
    let delta_im = current_im[index] - current_im[0]
    if delta_im > 0
      let ratios[bit] = delta_re/delta_im
      let ratio = ratios[bit]
      echo "bank: bit $&bit w0*Ron*C $&ratio"
    else
      let phase_valid = 0
    end
    let bit = bit + 1
  end
end

* Order the capacitance by trim units, as the trim search counts them
* Units 0 to 15 are codes 0 to 15, and units 16 to 47 are codes 32 to 63 with the range bit on.
if valid = 1
  let ordered = vector(48)
  let units = 0
  while units < 48
    if units < 16
      let ordered[units] = cap[units]
    else
      let ordered[units] = cap[units + 16]
    end
    let units = units + 1
  end
end

* Print the figures
if valid = 1
  let c0 = ordered[0]
  let c63 = ordered[47]
  let cmid = (c0 + c63)/2
  let span = 100*(c63 - c0)/(c63 + c0)
  let steps = abs(ordered[1,47] - ordered[0,46])
  let step = 100*vecmax(steps)/cmid
  let twins = abs(cap[16,31] - cap[32,47])
  let twin_pct = 100*vecmax(twins)/cmid
  let c0_pf = c0*1e12
  let c63_pf = c63*1e12
  let cmid_pf = cmid*1e12
  echo "span_pct = $&span"
  echo "step_pct = $&step"
  echo "twin_pct = $&twin_pct"
  if phase_valid = 0
    echo "bank: a bit added no capacitance, wrc_mrad not measured"
  else
    let wrc_mrad = 1000*vecmax(ratios)
    echo "wrc_mrad = $&wrc_mrad"
  end
  echo "cmid_pf = $&cmid_pf"
  echo "c0_pf = $&c0_pf"
  echo "c63_pf = $&c63_pf"
end
.endc
.end
