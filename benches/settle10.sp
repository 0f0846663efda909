moorgainstage settling testbench at 10 MS/s
* ---------------------------------------------------------------------------
* settle10.sp  settling of full-scale steps at twice the sample rate
* ---------------------------------------------------------------------------

.param period   = 100n
.param warm     = 19
.param code     = 32

.include benches/common/settle.spice
.end
