ledge-drive output compression, low mode
.include $ROOT/spice/ledge_drive.spice
* Compression sits at -19.6 dBm in at fast cold and -13.0 dBm at slow hot, so the 1 dB steps run from -23 to -10.
* The reference levels sit at -36 and -35 dBm, where the gain moves 0.007 dB a dB at fast cold, the most of the corners.
.param mode_level=0 pin_first=-36 dense_first=-23 levels=16
.param tstep=6.4p
.include $ROOT/benches/include/p1db.spi
.end
