* ============================================================================
* model_fixture.sp         Sources and loads around the kisteer model
* ============================================================================

.include ../model/kisteer.spice
.include ports.sp
