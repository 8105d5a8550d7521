ledge-drive S-parameters, high mode
.include $ROOT/spice/ledge_drive.spice
.param mode_level=1
.include $ROOT/benches/include/sp.spi
.end
