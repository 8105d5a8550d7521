ledge-drive output compression, high mode
.include $ROOT/spice/ledge_drive.spice
* Compression sits at -15.2 dBm in at fast cold and -10.8 dBm at slow hot, so the 1 dB steps run from -18 to -8.
.param mode_level=1 pin_first=-26 dense_first=-18 levels=13
.include $ROOT/benches/include/p1db.spi
.end
