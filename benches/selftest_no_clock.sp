ledge-drive self-test with clk stopped
.include $ROOT/spice/ledge_drive.spice
.param iref_on=1 clk_on=0
.include $ROOT/benches/include/selftest.spi
.end
