* kisteer rise_eco: economy-mode envelope edges

* ============================================================================
* rise_eco.sp              Envelope rise time and delay, economy mode
* ============================================================================

.param economy=1
.include fixture.sp
.include edges.sp
