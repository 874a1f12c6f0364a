* ==============================================================================
* core_filter.sp      filter bench on the core alone
* ==============================================================================

* The core's own configuration lists no other cell, so the cells around it
* come from their netlists here.
.include build/cells/bias.spice
.include build/cells/ota.spice
.include build/cells/dac.spice
.include build/cells/comparator.spice
.include benches/filter.sp
