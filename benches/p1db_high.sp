ledge-drive output compression, high mode
.include $ROOT/spice/ledge_drive.spice
.param mode_level=1 pin_first=-26 levels=21
.include $ROOT/benches/include/p1db.spi
.end
