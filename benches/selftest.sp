ledge-drive self-test of a good part
.include $ROOT/spice/ledge_drive.spice
.param iref_on=1 clk_on=1
.include $ROOT/benches/include/selftest.spi
.include $ROOT/benches/include/selftest_steps.spi
.end
