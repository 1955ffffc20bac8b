model codes: each delay-line tap to sae through the multiplexer and output buffer, at the code that selects it

vdd vdd 0 {vdd}
vss vss 0 0

* Sixteen reads 20 ns apart, the first at code 0 and each later one a code
* higher. start is held for 8 ns, past the last tap at every corner, and the
* line has settled back before the code steps 3 ns ahead of the next read.
vstart start_src 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 7.9n 20n)
rstart start_src start 1k

* Code through the logic's 2 kOhm, counting up
vcode0 code0_src 0 pulse(0 {vdd} 22n 0.1n 0.1n 19.9n 40n)
vcode1 code1_src 0 pulse(0 {vdd} 42n 0.1n 0.1n 39.9n 80n)
vcode2 code2_src 0 pulse(0 {vdd} 82n 0.1n 0.1n 79.9n 160n)
vcode3 code3_src 0 pulse(0 {vdd} 162n 0.1n 0.1n 159.9n 320n)
rcode0 code0_src code0 2k
rcode1 code1_src code1 2k
rcode2 code2_src code2 2k
rcode3 code3_src code3 2k

* sae: the wire and the 17 latches as the charge they draw on a rising sae at
* tt, 4.3 fF each, as in the timing run
csae sae vss 30f
csae_latches sae vss 73f

iibias vdd ibias 10u
xdl start code0 code1 code2 code3 ibias sae vdd vss delay_line

* A tight truncation-error limit with no step cap: at fs_125 each tap-to-sae
* time lands within 0.5 ps of a run with a 20 ps cap, in about 60% of its time
.options trtol=0.3 klu

.control
save vdd start sae
let tap = 0
while tap < 16
  set t = $&tap
  save xdl.tap{$t}
  let tap = tap + 1
end
tran 1n 318n
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2

* Tap to sae in each read, searched from its start edge on. A measure that
* finds no edge keeps its last value, so each is set out of range first, and
* sae must be low at the start edge and rise before the next one.
let code = 0
while code < 16
  set c = $&code
  let edge = 5e-9 + 20e-9 * code
  let cycle_end = edge + 20e-9
  let sae_before = vdd_v
  let tap_at = -1
  let sae_at = -1
  meas tran sae_before find v(sae) at=$&edge
  meas tran tap_at when v(xdl.tap{$c})=$&half rise=1 td=$&edge
  meas tran sae_at when v(sae)=$&half rise=1 td=$&edge
  if sae_before ge half
    echo "model_codes: sae is not low at the start of the read at code $c"
    quit 1
  end
  if (tap_at le edge) | (tap_at ge cycle_end) | (sae_at le edge) | (sae_at ge cycle_end)
    echo "model_codes: no tap $c and sae edge in the read at code $c"
    quit 1
  end
  let value = 1e9 * (sae_at - tap_at)
  echo "t_tap_sae$c = $&value"
  let code = code + 1
end
.endc
