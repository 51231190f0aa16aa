* urbeam train20: wake, then 12 photons at 20 MHz
* ------------------------------------------------------------------
* train20.sp  whole readout on a 20 MHz photon train
* ------------------------------------------------------------------

.include $ROOT/benches/train.sp
.param period = 50n
