# benches that do not hold the core, for the results tests (written for results.test)
[[bench]]
name = "wake"
deck = "tests/cases/results_plain_deck.sp"

[[bench]]
name    = "tune"
command = "tclsh benches/none.tcl"
cell    = ["vco_bias"]
