results test: a deck that instantiates the core through its wrapper (written for results.test)
xcore vdd 0 tankp tankn vctrl iref nbias en enb pre preb vco_osc
.end
