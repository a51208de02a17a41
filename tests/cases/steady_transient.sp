steady transient: an RC low-pass driven by a pulse
*-------------------------------------------------------------------------------
* steady_transient.sp              Transient that runs to its stop time
*-------------------------------------------------------------------------------
vin  in   0  pulse(0 1 1n 100p 100p 5n 10n)
r1   in   out  1k
c1   out  0    1p
.end
