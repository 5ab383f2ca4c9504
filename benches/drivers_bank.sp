* ----------------------------------------------------------------------------
* drivers_bank.sp : the drivers bench on the drawn driver, latch and RC lines
* ----------------------------------------------------------------------------
* benches/drivers.sp, with three fixed gmin steps in place of dynamic gmin
* stepping: at ss_cold every operating point of the threshold search needs
* one, and on the RC-extracted bank the fixed steps reach the same solution
* sooner (186 s against 224 s, two runs side by side, every printed figure
* the same; doc/notes.md section 21).
.options gminsteps=3
.include drivers.sp
