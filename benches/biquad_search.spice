* F0 TABLE of the codes already simulated, kept in the const plot so that every AC plot sees it
if $?f0_table_made = 0
  setplot const
  let f0_table = vector(32) * 0
  set f0_table_made
end

* SEARCH FOR $search_target HZ
* The ends come first, then bisection. A code has reached the target when f0 has passed it
* in the direction that f0 moves with the code, so the search works for either direction.
set search_low = 1
set search_high = 31
while 1
  let ends_known = (f0_table[1] gt 0) * (f0_table[31] gt 0)
  let outside = ends_known * ((f0_table[1] gt $search_target) * (f0_table[31] gt $search_target) + (f0_table[1] lt $search_target) * (f0_table[31] lt $search_target))
  let known = (f0_table[$search_low] gt 0) * (f0_table[$search_high] gt 0)
  let finished = known * (($search_high - $search_low le 1) + outside)
  if finished
    break
  end
  let probe = floor(($search_low + $search_high) / 2)
  if f0_table[$search_high] eq 0
    let probe = $search_high
  end
  if f0_table[$search_low] eq 0
    let probe = $search_low
  end
  set search_probe = $&probe
  set search_bisecting = $&known

  if f0_table[$search_probe] eq 0
    set is_code = $search_probe
    .include benches/biquad_f0.spice
    let f0_table[$is_code] = bp_f0
  end

  if $search_bisecting
    let rising = f0_table[31] gt f0_table[1]
    let reached = rising * (f0_table[$search_probe] ge $search_target) + (1 - rising) * (f0_table[$search_probe] le $search_target)
    if reached
      set search_high = $search_probe
    else
      set search_low = $search_probe
    end
  end
end

* NO CODE IN REACH
* The run stops on an error line, so that signoff voids it instead of judging another code.
if outside
  let target_mhz = $search_target / 1e6
  let first_mhz = f0_table[1] / 1e6
  let last_mhz = f0_table[31] / 1e6
  echo Error: no IS code reaches $&target_mhz MHz (f0 is $&first_mhz MHz at code 1 and $&last_mhz MHz at code 31)
  quit 1
end

* NEARER CODE IN LOG of the bracketing pair, the lower one on a tie
let nearer_high = abs(log10(f0_table[$search_high] / $search_target)) lt abs(log10(f0_table[$search_low] / $search_target))
let nearest = $search_low + nearer_high * ($search_high - $search_low)
set search_code = $&nearest
