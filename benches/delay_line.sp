delay line: every code in back-to-back reads, the first read at rest and after a pause, ibias 8, 10 and 12 uA

* A tighter truncation-error limit keeps the steps short on the sae edges, where the
* default put the 50% point up to 0.1 ns off. Idle stretches still take long steps.
* KLU gives the same time points and figures as the default solver in less time.
.options trtol=1 klu

Vdd vdd 0 {vdd}

* Reads: one at rest (code 0), sixteen at 50 MHz for codes 0 to 15, and after 2 us of rest
* one more at code 15. start stays high for 8 ns, past the longest tap, as the read latch
* holds it until after sae. The run ends as start falls after the last read, because
* read 17 has already taken the line back to rest from code 15.
Vstart start 0 pwl(0 0 5n 0 5.1n {vdd} 13.1n {vdd} 13.2n 0
+ 25n 0 25.1n {vdd} 33.1n {vdd} 33.2n 0 45n 0 45.1n {vdd} 53.1n {vdd} 53.2n 0
+ 65n 0 65.1n {vdd} 73.1n {vdd} 73.2n 0 85n 0 85.1n {vdd} 93.1n {vdd} 93.2n 0
+ 105n 0 105.1n {vdd} 113.1n {vdd} 113.2n 0 125n 0 125.1n {vdd} 133.1n {vdd} 133.2n 0
+ 145n 0 145.1n {vdd} 153.1n {vdd} 153.2n 0 165n 0 165.1n {vdd} 173.1n {vdd} 173.2n 0
+ 185n 0 185.1n {vdd} 193.1n {vdd} 193.2n 0 205n 0 205.1n {vdd} 213.1n {vdd} 213.2n 0
+ 225n 0 225.1n {vdd} 233.1n {vdd} 233.2n 0 245n 0 245.1n {vdd} 253.1n {vdd} 253.2n 0
+ 265n 0 265.1n {vdd} 273.1n {vdd} 273.2n 0 285n 0 285.1n {vdd} 293.1n {vdd} 293.2n 0
+ 305n 0 305.1n {vdd} 313.1n {vdd} 313.2n 0 325n 0 325.1n {vdd} 333.1n {vdd} 333.2n 0
+ 2345n 0 2345.1n {vdd} 2353.1n {vdd} 2353.2n 0)

* Code steps 5 ns ahead of each read, once sae of the read before has fallen
Vcode0 code0 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0
+ 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0
+ 200n 0 200.1n {vdd} 220n {vdd} 220.1n 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0
+ 280n 0 280.1n {vdd} 300n {vdd} 300.1n 0 320n 0 320.1n {vdd})
Vcode1 code1 0 pwl(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 140n 0 140.1n {vdd} 180n {vdd} 180.1n 0
+ 220n 0 220.1n {vdd} 260n {vdd} 260.1n 0 300n 0 300.1n {vdd})
Vcode2 code2 0 pwl(0 0 100n 0 100.1n {vdd} 180n {vdd} 180.1n 0 260n 0 260.1n {vdd})
Vcode3 code3 0 pwl(0 0 180n 0 180.1n {vdd})

* A line with its own bias, drivers and sense-enable load
.subckt bench_line start code0 code1 code2 code3 start_pin sae vdd bias=10u
Ibias vdd ibias {bias}
Rstart start start_pin 1k
Rcode0 code0 code0_pin 1k
Rcode1 code1 code1_pin 1k
Rcode2 code2 code2_pin 1k
Rcode3 code3 code3_pin 1k
Xline start_pin code0_pin code1_pin code2_pin code3_pin ibias sae vdd 0 delay_line
Csae sae 0 100f
.ends

Xlow start code0 code1 code2 code3 start_low sae_low vdd bench_line bias=8u
Xnominal start code0 code1 code2 code3 start_nominal sae_nominal vdd bench_line bias=10u
Xhigh start code0 code1 code2 code3 start_high sae_high vdd bench_line bias=12u

.control
save start_low start_nominal start_high sae_low sae_nominal sae_high vdd
foreach name low nominal high
  let tap = 0
  while tap < 16
    set t = $&tap
    save x{$name}.xline.tap{$t}
    let tap = tap + 1
  end
end
tran 1n 2353n 0 100n
let half = v(vdd)[0] / 2
let reads = 18

let steady = vector(48)
let shortest = vector(6)
let longest = vector(6)
let errors = vector(51)
let rises = vector(3)
let rest_level = 0

* A measure that finds no edge keeps the value it had, so each one below is set
* to -1 first and counted if it is still -1
let missing = 0
let line = 0
foreach name low nominal high

  * Every code, steady
  let code = 0
  while code < 16
    let n = 16 * line + code
    let read = code + 2
    let delay = -1
    meas tran delay trig v(start_{$name}) val=$&half rise=$&read targ v(sae_{$name}) val=$&half rise=$&read
    let missing = missing + (delay eq -1)
    let steady[$&n] = delay
    let code = code + 1
  end

  * First read from rest against the steady one, code 0
  let delay = -1
  meas tran delay trig v(start_{$name}) val=$&half rise=1 targ v(sae_{$name}) val=$&half rise=1
  let missing = missing + (delay eq -1)
  let n = 16 * line
  let k = 17 * line
  let errors[$&k] = 100 * abs(delay - steady[$&n]) / steady[$&n]
  let i = 2 * line
  let j = i + 1
  let shortest[$&i] = delay
  let shortest[$&j] = steady[$&n]

  * Read after the pause, code 15
  let delay = -1
  meas tran delay trig v(start_{$name}) val=$&half rise=18 targ v(sae_{$name}) val=$&half rise=18
  let missing = missing + (delay eq -1)
  let n = n + 15
  let longest[$&i] = delay
  let longest[$&j] = steady[$&n]

  * Each tap in the read after the pause against the read before it, over that code's delay
  let tap = 0
  while tap < 16
    set t = $&tap
    let before = -1
    let after = -1
    meas tran before trig v(start_{$name}) val=$&half rise=17 targ v(x{$name}.xline.tap{$t}) val=$&half rise=17
    meas tran after trig v(start_{$name}) val=$&half rise=18 targ v(x{$name}.xline.tap{$t}) val=$&half rise=18
    let missing = missing + (before eq -1) + (after eq -1)
    let n = 16 * line + tap
    let k = 17 * line + tap + 1
    let errors[$&k] = 100 * abs(after - before) / steady[$&n]
    let tap = tap + 1
  end

  * sae before each read and through the pause, while the code steps
  let level = -1
  meas tran level max v(sae_{$name}) from=0 to=4.9n
  let missing = missing + (level eq -1)
  if level gt rest_level
    let rest_level = level
  end
  let read = 1
  while read < reads
    let from = 20e-9 * read
    let to = from + 4.9e-9
    if read eq 17
      let from = 345e-9
      let to = 2344.9e-9
    end
    let level = -1
    meas tran level max v(sae_{$name}) from=$&from to=$&to
    let missing = missing + (level eq -1)
    if level gt rest_level
      let rest_level = level
    end
    let read = read + 1
  end

  * Rising sae edges
  let high = v(sae_{$name}) gt half
  let last = length(high) - 1
  let previous = last - 1
  let jumps = high[1,$&last] - high[0,$&previous]
  let rises[$&line] = mean(jumps gt 0) * length(jumps) / reads
  let line = line + 1
end
if missing gt 0
  echo "delay_line: $&missing of the measures found no edge"
  quit 1
end

* Steps between neighbouring codes of each line
let steps = vector(45)
let k = 0
let line = 0
while line < 3
  let code = 1
  while code < 16
    let n = 16 * line + code
    let m = n - 1
    let steps[$&k] = steady[$&n] - steady[$&m]
    let k = k + 1
    let code = code + 1
  end
  let line = line + 1
end

* Rising sae edges per start, the count furthest from one
let rise_worst = rises[0]
let line = 1
while line < 3
  if abs(rises[$&line] - 1) gt abs(rise_worst - 1)
    let rise_worst = rises[$&line]
  end
  let line = line + 1
end

let tap0_ns = 1e9 * vecmin(shortest)
let tap15_ns = 1e9 * vecmax(longest)
let step_min_ns = 1e9 * vecmin(steps)
let step_max_ns = 1e9 * vecmax(steps)
let first_tap_error_pct = vecmax(errors)
let sae_rest_mv = 1000 * rest_level
let sae_rises_per_start = rise_worst
echo "tap0_ns = $&tap0_ns"
echo "tap15_ns = $&tap15_ns"
echo "step_min_ns = $&step_min_ns"
echo "step_max_ns = $&step_max_ns"
echo "first_tap_error_pct = $&first_tap_error_pct"
echo "sae_rest_mv = $&sae_rest_mv"
echo "sae_rises_per_start = $&sae_rises_per_start"

* Steady delay of every code at 10 uA
let code = 0
while code < 16
  set c = $&code
  let n = code + 16
  let value = 1e9 * steady[$&n]
  echo "delay_code{$c}_ns = $&value"
  let code = code + 1
end
.endc

.end
