* Test input for tests/test_trim_yield.py: a corner file in the kit's layout, with made-up sections
.LIB x_tt
  .param x_a = 1.0
  .include x_mod.lib
.ENDL x_tt

* typical with mismatch
.LIB x_tt_mismatch
  .param x_a = 1.0
  .include x_mismatch.lib
  .include x_mod_mismatch.lib
.ENDL x_tt_mismatch

* typical with statistical
.LIB x_tt_stat
  .param x_a_norm = 1.0
  .include x_stat.lib
  .include x_mod.lib
.ENDL x_tt_stat

.LIB y_tt
  .include "y_mod.lib"
.ENDL y_tt

.LIB y_tt_stat
  .param y_b_norm = 2.0
  .include "y_stat.lib"
  .include "y_mod.lib"
.ENDL y_tt_stat

.LIB z_tt
  .include z_mod.lib
.ENDL z_tt

.LIB z_tt_stat
  .include z_mod.lib
.ENDL z_tt_stat
