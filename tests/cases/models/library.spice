* library.spice: corner library of made-up devices for the model include tests
.lib typical
.param switch_a=0
.param switch_b=1
.include "parameters.spice"
.include unused.spice
.include device.spice
.include sub/base.spice
.endl typical

.lib stray
.param switch_a=0
.option scale=1.0u
.endl stray

.lib missing
.include "absent.spice"
.endl missing
