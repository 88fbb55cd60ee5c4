* ============================================================================
* fixture.sp               Sources and loads around the kisteer macro
* ============================================================================

.include ../spice/kisteer.spice
.include ports.sp
