* kisteer rise_fast: fast-mode envelope edges

* ============================================================================
* rise_fast.sp             Envelope rise time and delay, fast mode
* ============================================================================

.param economy=0
.include fixture.sp
.include edges.sp
