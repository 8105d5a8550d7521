ledge-drive S-parameters, low mode
.include $ROOT/spice/ledge_drive.spice
.param mode_level=0
.include $ROOT/benches/include/sp.spi
.end
