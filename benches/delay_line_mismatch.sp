delay line under mismatch: every code once in a row at 10 uA

* Tighter truncation-error limit than the nominal bench, because one line has no other
* edges to keep the steps short. At tt every step between codes comes within 5 ps of a
* run with 10 ps steps, where trtol=1 left them up to 40 ps off. At ss_cold (sample 1)
* they come within 15 ps.
.options trtol=0.5
.options klu

Vdd vdd 0 {vdd}

* Reads every 25 ns for codes 0 to 15
* start stays high for 8 ns, past the longest tap. The code steps 5 ns ahead of each
* read, 11.8 ns after start fell, so the falling edge has left every tap before the
* multiplexer moves to a longer one.
Vstart start 0 pulse(0 {vdd} 5n 0.1n 0.1n 8n 25n)
Vcode0 code0 0 pulse(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
Vcode1 code1 0 pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
Vcode2 code2 0 pulse(0 {vdd} 100n 0.1n 0.1n 99.9n 200n)
Vcode3 code3 0 pulse(0 {vdd} 200n 0.1n 0.1n 199.9n 400n)

* Line, bias and drivers
Ibias vdd ibias 10u
Rstart start start_pin 1k
Rcode0 code0 code0_pin 1k
Rcode1 code1 code1_pin 1k
Rcode2 code2 code2_pin 1k
Rcode3 code3 code3_pin 1k
Xline start_pin code0_pin code1_pin code2_pin code3_pin ibias sae vdd 0 delay_line

* 17 sense latches on sae
Csae sae 0 100f

.control
save start_pin sae vdd
tran 1n 390n 0 100n
let half = v(vdd)[0] / 2

* One sae edge a read
let high = v(sae) gt half
let last = length(high) - 1
let previous = last - 1
let jumps = high[1,$&last] - high[0,$&previous]
let rises = mean(jumps gt 0) * length(jumps)
if abs(rises - 16) gt 0.5
  echo "delay_line_mismatch: sae rose $&rises times in 16 reads"
  quit 1
end

* Delay of every code. A measure that finds no edge keeps the value it had, so
* each is set to -1 first.
let delays = vector(16)
let code = 0
while code < 16
  let read = code + 1
  let delay = -1
  meas tran delay trig v(start_pin) val=$&half rise=$&read targ v(sae) val=$&half rise=$&read
  if delay eq -1
    echo "delay_line_mismatch: no sae edge at code $&code"
    quit 1
  end
  let delays[$&code] = delay
  let code = code + 1
end

* Steps between neighbouring codes
let steps = delays[1,15] - delays[0,14]

let tap0_ns = 1e9 * delays[0]
let tap15_ns = 1e9 * delays[15]
let step_min_ns = 1e9 * vecmin(steps)
let step_max_ns = 1e9 * vecmax(steps)
echo "tap0_ns = $&tap0_ns"
echo "tap15_ns = $&tap15_ns"
echo "step_min_ns = $&step_min_ns"
echo "step_max_ns = $&step_max_ns"
.endc

.end
