.include vetal_stage.spice
.subckt vetal_core c b vss
xs c b vss vetal_stage
.ends vetal_core
