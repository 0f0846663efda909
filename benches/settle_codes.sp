moorgainstage settling testbench at the outer trim codes
* ---------------------------------------------------------------------------
* settle_codes.sp  settling of full-scale steps away from mid code
* ---------------------------------------------------------------------------

* A code far from the die's answer leaves a large offset in the open-loop
* reset of p1, so each of the codes 0, 24, 40 and 63 is run on its own. The
* code is set by the sign-off row.
.param period = 200n
.param warm   = 19

.include benches/common/settle.spice
.end
