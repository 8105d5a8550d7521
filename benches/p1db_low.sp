ledge-drive output compression, low mode
.include $ROOT/spice/ledge_drive.spice
.param mode_level=0 pin_first=-34 levels=25
.include $ROOT/benches/include/p1db.spi
.end
