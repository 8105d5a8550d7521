ledge-drive output compression, high mode
.include $ROOT/spice/ledge_drive.spice
* Compression sits at -14.4 dBm in at fast cold and -11.5 dBm at slow hot, so the 1 dB steps run from -18 to -8.
* The reference levels sit at -30 and -29 dBm, where the gain moves 0.006 dB a dB at fast cold, the most of the corners.
.param mode_level=1 pin_first=-30 dense_first=-18 levels=13
.param tstep=12.8p
.include $ROOT/benches/include/p1db.spi
.end
