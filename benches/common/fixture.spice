* ---------------------------------------------------------------------------
* fixture.spice  the macro in its sources and loads
* ---------------------------------------------------------------------------

.include benches/common/sources.spice

XDUT   vdd 0 vinp vinn voutp voutn clk ibias trim5 trim4 trim3 trim2 trim1 trim0 moorgainstage
