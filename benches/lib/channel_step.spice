* ============================================================================
* channel_step.spice     time-step setting of the whole-channel transients
* ============================================================================
* With reltol=1e-4 ngspice bounds each charge's truncation error by reltol
* times the larger of the charge and chgtol. The logic's gates hold a few fC,
* so at the default chgtol every clock edge took picosecond steps. With a
* floor of 1 pC the bound equals the default one at 0.1 pC and is tighter
* above it, so the capacitors and large devices of the signal path are
* integrated at least as finely as by default.
.option chgtol=1e-12
