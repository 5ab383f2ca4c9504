* ----------------------------------------------------------------------------
* drivers_bank.sp : the drivers bench on the drawn driver, latch and RC lines
* ----------------------------------------------------------------------------
* benches/drivers.sp, with three fixed gmin steps in place of dynamic gmin
* stepping: at ss_cold every point of the replica sweeps needs one, and on the
* RC-extracted bank the fixed steps reach the same solution in about 130
* Newton iterations a point against 175 (every printed figure the same, the
* sweeps 84 % of the run before; doc/notes.md section 21).
.options gminsteps=3
.include drivers.sp
