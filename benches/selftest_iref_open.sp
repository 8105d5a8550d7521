ledge-drive self-test with iref open
.include $ROOT/spice/ledge_drive.spice
.param iref_on=0 clk_on=1
.include $ROOT/benches/include/selftest.spi
.end
