* bias_sections: a model library of five sections, ll ahead of tt on the same FET parameters

.lib ll
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_low.spice
.endl ll

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.endl tt

.lib ss
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.endl ss

.lib ss_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include continuous/parameters_fet_ss.spice
.endl ss_mm

.lib mc
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=1
.include continuous/parameters_fet_tt.spice
.endl mc
