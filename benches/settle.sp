moorgainstage settling testbench at 5 MS/s
* ---------------------------------------------------------------------------
* settle.sp  settling of full-scale steps at five trim codes
* ---------------------------------------------------------------------------

.param period   = 200n
.param code     = 32
.param allcodes = 1

.include benches/common/settle.spice
.end
