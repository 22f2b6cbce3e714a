* lo post script case: schedule only
.param t_en         = 5n
.param t_search_end = 860n
.param t_ramp       = 2n
.param t_high_end   = 900n
.param t_low_end    = 940n
.param vsearch = 0.50
.end
