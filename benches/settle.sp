moorgainstage settling testbench at 5 MS/s
* ---------------------------------------------------------------------------
* settle.sp  settling of full-scale steps at code 32
* ---------------------------------------------------------------------------

.param period   = 200n
.param warm     = 19
.param code     = 32

.include benches/common/settle.spice
.end
