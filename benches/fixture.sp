* ----------------------------------------------------------------------------
* fixture.sp  Top cell and bench parts of the chain benches
* ----------------------------------------------------------------------------
.include ../circuit/pipnirsfront.sp
.include parts.sp
