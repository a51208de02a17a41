lofsartwin switch_stress
*-------------------------------------------------------------------------------
* switch_stress.sp                   Sampling switch device stress alone
*-------------------------------------------------------------------------------
* The circuit and runs of switch_sfdr without its SFDR records, for corners
* that hold the stress row alone.

.include $ROOT/benches/switch_front.spice
.include $ROOT/benches/switch_stress.spice
.end
