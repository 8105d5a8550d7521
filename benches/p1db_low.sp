ledge-drive output compression, low mode
.include $ROOT/spice/ledge_drive.spice
* Compression sits at -20.4 dBm in at fast cold and -12.8 dBm at slow hot, so the 1 dB steps run from -23 to -10.
.param mode_level=0 pin_first=-32 dense_first=-23 levels=16
.include $ROOT/benches/include/p1db.spi
.end
