# The stock report takes the worst slack over both corners, so each corner's is added to the metrics.
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts "Corner $corner: worst setup slack $setup, worst hold slack $hold"
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
}
