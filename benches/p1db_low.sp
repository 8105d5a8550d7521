ledge-drive output compression, low mode
.include $ROOT/spice/ledge_drive.spice
.param mode_level=0 pin_first=-32 levels=21
.include $ROOT/benches/include/p1db.spi
.end
