* LOWEST CODE WHOSE F0 REACHES $search_target, into reach_code, 0 when no code does
* It follows a search for another target, whose code $search_code and direction $search_rising
* it uses. Where f0 falls with the code, only code 1 can be the answer.
if $search_rising eq 0
  set search_probe = 1
  .include benches/biquad_probe.spice
  set reach_code = 0
  set search_missed = 1
  if f0_table[1] ge $search_target
    set reach_code = 1
  end
else
  * Where it rises, the search starts from the other target's code scaled by the ratio of the
  * targets, because f0 moves nearly in proportion to the code. The answer is the upper code
  * of the bracketing pair, or code 1 when every code has reached the target.
  setplot const
  let r_guess = floor($search_code * $search_target / f0_table[$search_code] + 0.5)
  if r_guess lt 1
    let r_guess = 1
  end
  if r_guess gt 31
    let r_guess = 31
  end
  set search_start = $&r_guess
  set search_may_miss
  .include benches/biquad_search.spice
  unset search_may_miss
  set reach_code = 0
  if $?search_missed
    if $search_missed eq 1
      set reach_code = 1
    end
  else
    set reach_code = $search_high
  end
end
