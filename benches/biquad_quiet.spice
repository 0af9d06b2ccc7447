* LOW-PASS SWING WITHOUT INPUT, case $quiet_name at IS code $quiet_code
* A power-up ramps the supply from 0 V to vdd in 1 us, with the code static from the start and no
* initial condition. Where quiet_from is set, the code steps from it at 2 us instead, with the
* supply flat, from the operating point. Where quiet_dip is set, the supply also falls to that
* level at 20 us for 5 us, with edges of 100 ns, and the event is the end of the dip. Every
* output is held at the block's own vcm. The swing is the peak-to-peak of i(vlp) from 50 us to
* 61 us after the event, printed as pp_NAME_ua and kept in quiet_pp_ua, with the largest of the
* run in quiet_worst_ua.
setplot const
if $?quiet_dip
  alter @vdd[pwl] = [ 0 0 1e-6 $&vdd_level 20e-6 $&vdd_level 20.1e-6 $quiet_dip 25.1e-6 $quiet_dip 25.2e-6 $&vdd_level 1 $&vdd_level ]
  alter @vcode[pwl] = [ 0 $quiet_code 1 $quiet_code ]
  let quiet_event = 25.2e-6
else
if $?quiet_from
  alter @vdd[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
  alter @vcode[pwl] = [ 0 $quiet_from 2e-6 $quiet_from 2.001e-6 $quiet_code 1 $quiet_code ]
  let quiet_event = 2e-6
else
  alter @vdd[pwl] = [ 0 0 1e-6 $&vdd_level 1 $&vdd_level ]
  alter @vcode[pwl] = [ 0 $quiet_code 1 $quiet_code ]
  let quiet_event = 1e-6
end
end
let quiet_start = quiet_event + 50e-6
let quiet_stop = quiet_event + 61e-6

* The outputs are held at the block's own vcm for these runs, and at the record's level again after.
foreach output vlp vbp vhp vbr vap
  alter $output dc = $&block_vcm_level
end

* Trapezoidal integration rings on the source currents where the time step changes, which would
* read as a swing. Only i(vlp) is saved, because an oscillating run takes many steps, and noinit
* keeps the initial solution of every node out of the log.
option method=gear
option noinit
save i(vlp)
tran 20n $&quiet_stop 0 20n
set quiet_plot = $curplot
let quiet_end = time[length(time) - 1]
meas tran quiet_max max i(vlp) from=$&quiet_start to=$&quiet_stop
meas tran quiet_min min i(vlp) from=$&quiet_start to=$&quiet_stop
let quiet_swing = (quiet_max - quiet_min) * 1e6

foreach output vlp vbp vhp vbr vap
  alter $output dc = $&held_level
end

* RESULT in the const plot, and the transient dropped
setplot const
if $?quiet_worst_made = 0
  let quiet_worst_ua = 0
  set quiet_worst_made
end
* A transient that ngspice aborted ends before the window, and its swing is no figure: the case
* prints none, and quiet_broken keeps the benches from printing a worst or a figure that needs it.
let quiet_short = {$quiet_plot}.quiet_end lt quiet_stop - 1e-9
if quiet_short
  echo note: case $quiet_name ended before its window and pp_{$quiet_name}_ua is not printed
  set quiet_broken
else
  let quiet_pp_ua = {$quiet_plot}.quiet_swing
  let pp_{$quiet_name}_ua = quiet_pp_ua
  print pp_{$quiet_name}_ua
  if quiet_pp_ua gt quiet_worst_ua
    let quiet_worst_ua = quiet_pp_ua
  end
end
destroy $quiet_plot
delete all
unset quiet_from
unset quiet_dip
