lofsartwin switch_sfdr
*-------------------------------------------------------------------------------
* switch_sfdr.sp                     Sampling switch SFDR and device stress
*-------------------------------------------------------------------------------

.include $ROOT/benches/switch_front.spice

*-------------------------------------------------------------------------------
* Control
*-------------------------------------------------------------------------------
* Each SFDR record holds frames 0 to 17, and its held difference is read
* 6.5 ns after track falls, at 50 ns + k * 200 ns on the 0.5 ns grid. Two
* frames charge the boot capacitors first. The step run takes six frames at
* alternate full-scale levels. Frames 2 and 3 each meet a full-scale step
* between windows with the previous sample still on the top plates. Frames 4
* and 5 take steps at the start and in the middle of the window, as the other
* channel's step between its samples would, so each switch sees a rising and
* a falling input at both places while it tracks. The stress sine record
* holds frames 0 to 65 and puts each track edge at another phase of the sine.

.control

*-------------------------------------------------------------------------------
* SFDR records
*-------------------------------------------------------------------------------
* 16 samples of 3 cycles, once at the deck's tolerances and once at tighter
* ones that leave about a tenth of its error. The SFDR comes from the tighter
* record, and the difference between the two is its floor. The tighter
* tolerances hold for the step run too, because at the deck's own its steps
* inside a window read up to 13 mV low.

set record_names = ( bench tight )
set record_plots = ( )
foreach pass 1 2
  set setting = $record_names[$pass]
  if $pass eq 2
    option reltol=3e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-15
  end
  tran 0.5n 3.66u 0 1n
  let last = time[length(time) - 1]
  if last < 3.65u
    echo "switch_sfdr: $setting SFDR record stopped at $&last s"
    quit 1
  end
  let supply_error = abs(v(vdd)[0] - v(vss)[0] - @vvdd[dc])
  if supply_error > 10m
    echo "switch_sfdr: false operating point in the $setting SFDR record, supply off by $&supply_error V"
    quit 1
  end

  * held samples, frames 2 to 17
  let held_all = v(top_p) - v(top_n)
  linearize held_all
  let held = vector(16)
  let k = 0
  while k < 16
    let index = 100 + 400 * (k + 2)
    let held[k] = held_all[index]
    let k = k + 1
  end
  set record_plots = ( $record_plots $curplot )
end
setplot new
let sample = vector(16)
let held = {$record_plots[1]}.held
let held_tight = {$record_plots[2]}.held
setscale sample
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata switch_sfdr_samples.txt held held_tight
.endc

.include $ROOT/benches/switch_stress.spice
.end
