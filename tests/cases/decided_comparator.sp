decided comparator: fixed levels on the outputs and the regenerative pair
*-------------------------------------------------------------------------------
* decided_comparator.sp          Comparator levels after a high decision
*-------------------------------------------------------------------------------
.subckt levels outp outn vss
vlatch_p  latch_p  vss  1.78
vlatch_n  latch_n  vss  0.02
rlatch_p  latch_p  vss  1meg
rlatch_n  latch_n  vss  1meg
voutp     outp     vss  1.8
voutn     outn     vss  0
.ends levels

xcomparator  outp  outn  0  levels
rload_p      outp  0     1meg
rload_n      outn  0     1meg
.end
