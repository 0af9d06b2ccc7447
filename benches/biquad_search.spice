* F0 TABLE of the codes already simulated, kept in the const plot so that every AC plot sees it
if $?f0_table_made = 0
  setplot const
  let f0_table = vector(32) * 0
  set f0_table_made
end

* SEARCH FOR $search_target HZ
* A code has reached the target when f0 has passed it in the direction that f0 moves with the
* code, so the search works for either direction. It starts at $search_start, the sizing
* record's code unless the deck names another, and at the neighbour on the side where the
* target lies if f0 rises with the code. The pair gives the direction. The search then steps
* away from the pair in steps that double until a code is on the other side of the target,
* and bisects the last step. Near the start this takes two or three codes, and from a poor
* start no more than about twice the bisection of the whole range.
if $?search_start = 0
  setplot const
  let s_start = record_code
  set search_start = $&s_start
end
set search_probe = $search_start
.include benches/biquad_probe.spice
let s_start = $search_start
let s_next = s_start - 1 + 2 * (f0_table[s_start] lt $search_target)
if s_next lt 1
  let s_next = 2
end
if s_next gt 31
  let s_next = 30
end
set search_probe = $&s_next
.include benches/biquad_probe.spice
let s_start = $search_start
let s_lo = s_start + (s_next - s_start) * (s_next lt s_start)
let s_hi = s_start + (s_next - s_start) * (s_next gt s_start)
let s_rising = f0_table[s_hi] gt f0_table[s_lo]
set search_rising = $&s_rising
let s_lo_reached = $search_rising * (f0_table[s_lo] ge $search_target) + (1 - $search_rising) * (f0_table[s_lo] le $search_target)
let s_hi_reached = $search_rising * (f0_table[s_hi] ge $search_target) + (1 - $search_rising) * (f0_table[s_hi] le $search_target)
set search_low = $&s_lo
set search_high = $&s_hi

* STEPS AWAY FROM THE PAIR
* Below the pair while both codes have reached the target, above it while neither has.
* search_missed names the end of the range that was reached without a crossing.
unset search_missed
let s_down = s_lo_reached
let s_up = 1 - s_hi_reached
set search_down = $&s_down
set search_up = $&s_up
let s_step = 1
while $search_down + $search_up
  if $search_down
    let s_probe = $search_low - s_step
    if s_probe lt 1
      let s_probe = 1
    end
  else
    let s_probe = $search_high + s_step
    if s_probe gt 31
      let s_probe = 31
    end
  end
  set search_probe = $&s_probe
  .include benches/biquad_probe.spice
  let s_reached = $search_rising * (f0_table[$search_probe] ge $search_target) + (1 - $search_rising) * (f0_table[$search_probe] le $search_target)
  if $search_down
    if s_reached
      set search_low = $search_probe
      if $search_probe eq 1
        set search_missed = 1
        break
      end
    else
      set search_high = $search_low
      set search_low = $search_probe
      break
    end
  else
    if s_reached
      set search_low = $search_high
      set search_high = $search_probe
      break
    else
      set search_high = $search_probe
      if $search_probe eq 31
        set search_missed = 31
        break
      end
    end
  end
  let s_step = 2 * s_step
end

* BISECTION of the last step, with search_low short of the target and search_high past it
if $?search_missed = 0
  while $search_high - $search_low gt 1
    let s_probe = floor(($search_low + $search_high) / 2)
    set search_probe = $&s_probe
    .include benches/biquad_probe.spice
    let s_reached = $search_rising * (f0_table[$search_probe] ge $search_target) + (1 - $search_rising) * (f0_table[$search_probe] le $search_target)
    if s_reached
      set search_high = $search_probe
    else
      set search_low = $search_probe
    end
  end
end
unset search_start

* NO CODE IN REACH
* The run stops on an error line, so that signoff voids it instead of judging another code,
* unless the deck has set search_may_miss and reads search_missed itself.
if $?search_missed
  if $?search_may_miss = 0
    let target_mhz = $search_target / 1e6
    let end_mhz = f0_table[$search_missed] / 1e6
    echo Error: no IS code reaches $&target_mhz MHz (f0 is $&end_mhz MHz at code $search_missed, the end of the range that the search reached)
    quit 1
  end
else
  * NEARER CODE IN LOG of the bracketing pair, the lower one on a tie
  let nearer_high = abs(log10(f0_table[$search_high] / $search_target)) lt abs(log10(f0_table[$search_low] / $search_target))
  let nearest = $search_low + nearer_high * ($search_high - $search_low)
  set search_code = $&nearest
end
