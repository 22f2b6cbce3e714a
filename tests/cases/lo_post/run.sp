* lo post script case: schedule only
.param t_power      = 5n
.param t_en         = 10n
.param t_search_end = 540n
.param vsearch      = 0.50
.param vtune_slew   = 5e7
.param t_settle     = 10n
.param t_window     = 20n
.param t_high_start = {t_search_end + (vsearch - 0.1)/vtune_slew + t_settle}
.param t_high_end   = {t_high_start + t_window}
.param t_low_start  = {t_high_end + 0.9/vtune_slew + t_settle}
.param t_low_end    = {t_low_start + t_window}
.end
