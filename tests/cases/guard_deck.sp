guard.test: a deck template
* ---- supplies ----
.include $ROOT/benches/whole_rig.inc
VDD VDD 0 {vdd}
.end
