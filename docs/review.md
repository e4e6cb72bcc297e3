# maize-tank: review table

Each hazard found in the reviews of the plan is covered by a run of the project. The table names the run and
gives its result on the schematic netlists of this release; the cases themselves, their severity and fixes are in
the design review of the plan (doc folder). Figures come from `signoff run signoff/maize_tank.toml` unless a make
target is named, and each is the worst over the corners and temperature ends that the row runs at.

RESULTS_TABLE

R11 is covered later: the model and its bench are not built yet, and its row stands in signoff/pending.
