* centre walk, for the control blocks of the centre and drift benches
* From code 0, the walk steps one code at a time toward AVDD/2 and stops at the first code past
* it, because every operating point after a code change needs gmin stepping; most samples cross
* within one code of 0. It leaves the interpolated crossing, in codes, in vector crossing.
* Each code is set by alterparam and reset. A reset drops a temperature set by an option
* command, so the walk sets it again from variable celsius where the deck has one.
alterparam code=0
reset
if $?celsius
  option temp=$celsius
end
op
let half = v(avdd) / 2
let level = v(vout)
set half = $&half
set level = $&level
set code = 0
set step = 1
if $level > $half
  set step = -1
end
set found = 0
while $found = 0
  let next = $code + $step
  set code = $&next
  if abs($code) > 10
    echo no crossing of AVDD/2 between codes -10 and +10
    quit 1
  end
  alterparam code=$code
  reset
  if $?celsius
    option temp=$celsius
  end
  op
  if (v(vout) - $half) * ($level - $half) <= 0
    set found = 1
  else
    let level = v(vout)
    set level = $&level
  end
end
let crossing = $code - $step + $step * ($half - $level) / (v(vout) - $level)
