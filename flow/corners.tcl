# The stock metrics give only the worst slack over both corners, so each corner's own is
# recorded beside it in 6_report.json.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -max -corner $corner]
  utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -min -corner $corner]
}
