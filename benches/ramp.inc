* Supply ramp time
* make ramp sets it for each run.
.param ramp=1u
