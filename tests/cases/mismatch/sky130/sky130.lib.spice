* Sections in the form of the SKY130 combined library

.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.endl tt_mm
