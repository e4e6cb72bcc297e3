results test: a deck that includes a project file without the core (written for results.test)
.include $ROOT/spice/fixtures.spice
.end
